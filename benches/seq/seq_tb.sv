// Self-checking bench of pa_seq inside the PA model, with random bursts, gaps and resets
`timescale 1ns / 1ps

module seq_tb #(
  parameter int SETTLE_EDGES = 1
);

  `include "seq_common.svh"

  localparam realtime MID_LOW_NS = 1.5 * HALF_NS;
  localparam realtime EDGE_SLACK_NS = 0.1;
  localparam realtime PULSE_SLACK_NS = 0.002;
  localparam realtime WAKE_STEP_NS = 0.05;
  localparam int CALIBRATION_EDGES = 20;

  logic EN = 1'b0;
  logic BIAS_EN;
  logic DRV_EN;
  real POUT_MW;
  real POUT_DBM;
  real DE_PCT;

  pa_model #(.SETTLE_EDGES(SETTLE_EDGES)) dut (
    .CLK(CLK), .EN(EN), .RST_N(RST_N), .VDDPA_V(VDDPA_V), .TEMP_C(TEMP_C),
    .BIAS_EN(BIAS_EN), .DRV_EN(DRV_EN), .POUT_MW(POUT_MW), .POUT_DBM(POUT_DBM), .DE_PCT(DE_PCT)
  );

  // Run settings
  int seed = 1;
  int bursts_asked = 400;
  integer stimulus_seed;
  integer reset_seed;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("bursts=%d", bursts_asked));
    stimulus_seed = seed;
    reset_seed = seed * 7919 + 17;
  end

  function automatic int stimulus_range(int low, int high);
    return low + int'($unsigned($random(stimulus_seed)) % (high - low + 1));
  endfunction

  function automatic int reset_range(int low, int high);
    return low + int'($unsigned($random(reset_seed)) % (high - low + 1));
  endfunction

  // Failure count
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string name, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns %s: %s", $realtime, name, message);
    end
  endtask

  // Checks run from the second reset edge on, once every register must be known
  bit armed = 1'b0;
  bit calibrated = 1'b0;
  real settled_dbm = 0.0;

  function automatic bit counter_busy();
    if (SETTLE_EDGES < 2) return 1'b0;
    return |dut.seq.settle_count;
  endfunction

  // BIAS_EN
  always @(EN, RST_N, BIAS_EN) begin
    #(SETTLE_NS);
    if (armed)
      check(BIAS_EN === (EN & RST_N), "bias_en",
            $sformatf("BIAS_EN is %b with EN %b and RST_N %b", BIAS_EN, EN, RST_N));
  end

  // DRV_EN against BIAS_EN sampled at each rising CLK edge. With the clock
  // gate closed no flip-flop is clocked, but then BIAS_EN and DRV_EN are both
  // low already, so counting CLK edges gives the same reference. Between the
  // settling edge and the second low edge the expected value holds, so a gap of
  // one edge keeps DRV_EN set, as the RTL does.
  int high_edges = 0;
  int low_edges = 0;
  logic expected_drv = 1'bx;
  logic bias_at_edge;
  realtime last_clk_rise = -1.0;

  function automatic string drv_message(input bit bias);
    if ($isunknown(DRV_EN))
      return $sformatf("DRV_EN is %b", DRV_EN);
    if (bias && DRV_EN === 1'b0)
      return $sformatf("DRV_EN not set on edge %0d with BIAS_EN high (SETTLE_EDGES %0d)",
                       high_edges, SETTLE_EDGES);
    if (bias)
      return $sformatf("DRV_EN set on edge %0d with BIAS_EN high, before the settling edge %0d",
                       high_edges, SETTLE_EDGES);
    if (DRV_EN === 1'b0)
      return $sformatf("DRV_EN cleared by edge %0d with BIAS_EN low, the soft stop cut short", low_edges);
    return $sformatf("DRV_EN still set on edge %0d with BIAS_EN low", low_edges);
  endfunction

  always @(posedge CLK) begin
    last_clk_rise = $realtime;
    bias_at_edge = BIAS_EN;
    if (BIAS_EN === 1'b1) begin
      high_edges++;
      low_edges = 0;
    end else begin
      low_edges++;
      high_edges = 0;
    end
    if (BIAS_EN === 1'b1 && high_edges >= SETTLE_EDGES)
      expected_drv = 1'b1;
    else if (BIAS_EN !== 1'b1 && low_edges >= 2)
      expected_drv = 1'b0;

    #(SAMPLE_NS);
    if (!armed && low_edges >= 2 && RST_N === 1'b0)
      armed = 1'b1;
    if (armed) begin
      check(!$isunknown(BIAS_EN) && !$isunknown(DRV_EN), "unknown",
            $sformatf("BIAS_EN %b, DRV_EN %b", BIAS_EN, DRV_EN));
      if (bias_at_edge === 1'b1)
        check(DRV_EN === expected_drv, "drv_on", drv_message(1'b1));
      else
        check(DRV_EN === expected_drv, "drv_stop", drv_message(1'b0));
    end
  end

  // DRV_EN moves only with a clock edge, and rises only with BIAS_EN high
  always @(DRV_EN) begin
    if (armed) begin
      check($realtime - last_clk_rise <= EDGE_SLACK_NS, "drv_sync",
            $sformatf("DRV_EN went %b %0.3f ns after the last rising CLK edge",
                      DRV_EN, $realtime - last_clk_rise));
      if (DRV_EN === 1'b1)
        check(bias_at_edge === 1'b1 && BIAS_EN === 1'b1, "drv_bias", "DRV_EN rose with BIAS_EN low");
    end
  end

  // Gated clock
  realtime gclk_rise = -1.0;
  realtime gclk_fall = -1.0;
  logic gclk_was = 1'bx;

  always @(dut.seq.gclk) begin
    if (armed) begin
      check(!$isunknown(dut.seq.gclk), "gclk_unknown", "gclk is unknown");
      if (gclk_was === 1'b0 && dut.seq.gclk === 1'b1) begin
        check(EN === 1'b1 || DRV_EN === 1'b1 || counter_busy(), "pdown_gclk",
              "gclk rose with EN, DRV_EN and the settle counter all low");
        check($realtime - gclk_fall >= HALF_NS - PULSE_SLACK_NS, "gclk_pulse",
              $sformatf("gclk low for %0.3f ns", $realtime - gclk_fall));
      end
      if (gclk_was === 1'b1 && dut.seq.gclk === 1'b0 && gclk_rise >= 0.0)
        check($realtime - gclk_rise >= HALF_NS - PULSE_SLACK_NS, "gclk_pulse",
              $sformatf("gclk high for %0.3f ns", $realtime - gclk_rise));
    end
    if (dut.seq.gclk === 1'b1) gclk_rise = $realtime;
    if (dut.seq.gclk === 1'b0) gclk_fall = $realtime;
    gclk_was = dut.seq.gclk;
  end

  // Wake-up: Pout within 1 dB of the settled power 60 ns after BIAS_EN rises,
  // for every rise that BIAS_EN holds that long. A rise by RST_N's release is
  // not aligned to CLK, so it is checked against the same limit.
  realtime bias_rise = -1.0;
  int wake_checks = 0;
  realtime wake_max_ns = 0.0;

  always @(posedge BIAS_EN) begin
    bias_rise = $realtime;
    if (armed && calibrated)
      fork
        wake_check($realtime);
      join_none
  end

  task automatic wake_check(input realtime start);
    realtime entered = -1.0;
    while ($realtime < start + WAKE_NS) begin
      #(WAKE_STEP_NS);
      if (bias_rise != start || BIAS_EN !== 1'b1) return;
      if (POUT_DBM >= settled_dbm - WAKE_DB && POUT_DBM <= settled_dbm + WAKE_DB) begin
        if (entered < 0.0) entered = $realtime;
      end else begin
        entered = -1.0;
      end
    end
    wake_checks++;
    check(entered >= 0.0, "wake",
          $sformatf("Pout %0.2f dBm %0.1f ns after BIAS_EN rose, settled %0.2f dBm",
                    POUT_DBM, WAKE_NS, settled_dbm));
    if (entered >= 0.0 && entered - start > wake_max_ns) wake_max_ns = entered - start;
  endtask

  // Flip-flops clocked in power-down. We write the opposite of bias_was_low's
  // power-down value and expect it to survive two CLK edges, because any clock
  // edge would load it back from ~BIAS_EN. The probe takes three CLK edges.
  int probes = 0;
  logic probe_value;
  logic probe_held;

  task automatic probe_power_down();
    bit idle;
    idle = EN === 1'b0 && DRV_EN === 1'b0 && !counter_busy() && !$isunknown(dut.seq.bias_was_low);
    if (idle) begin
      probe_held = dut.seq.bias_was_low;
      probe_value = ~probe_held;
      force dut.seq.bias_was_low = probe_value;
      #(SETTLE_NS) release dut.seq.bias_was_low;
    end
    repeat (2) @(posedge CLK);
    #(MID_LOW_NS);
    if (idle) begin
      probes++;
      check(dut.seq.bias_was_low === probe_value, "pdown_clocked",
            "a flip-flop was clocked in power-down (bias_was_low reloaded)");
      force dut.seq.bias_was_low = probe_held;
      #(SETTLE_NS) release dut.seq.bias_was_low;
    end
  endtask

  // Stimulus
  task automatic launch(input logic level);
    @(posedge CLK);
    #(stimulus_range(1000, 5000) * 1.0e-3);
    EN = level;
  endtask

  // Burst lengths in CLK edges with EN high. Zero is a pulse inside one CLK
  // high phase, which the launch window allows.
  function automatic int burst_edges();
    int pick = stimulus_range(0, 99);
    if (pick < 5) return 0;
    if (pick < 25) return stimulus_range(1, SETTLE_EDGES + 1);
    if (pick < 50) return stimulus_range(SETTLE_EDGES + 2, 5);
    return stimulus_range(6, 30);
  endfunction

  // Gap lengths in CLK edges with EN low; 1 is shorter than the stop
  function automatic int gap_edges();
    int pick = stimulus_range(0, 99);
    if (pick < 25) return stimulus_range(1, 2);
    if (pick < 50) return stimulus_range(3, 5);
    return stimulus_range(6, 20);
  endfunction

  int bursts = 0;
  int en_stops = 0;
  int reset_stops = 0;
  int resets = 0;
  int resets_mid_burst = 0;
  bit stimulus_done = 1'b0;

  always @(negedge BIAS_EN)
    if (armed && DRV_EN === 1'b1) begin
      if (RST_N === 1'b0) reset_stops++;
      else en_stops++;
    end

  initial begin : stimulus
    int edges;
    realtime pulse_ns;

    // power-up reset with the clock running
    repeat (3) @(posedge CLK);
    #(2.0) RST_N = 1'b1;
    repeat (2) @(posedge CLK);

    // calibration burst for the settled power, with no reset pulses yet
    launch(1'b1);
    repeat (CALIBRATION_EDGES - 1) @(posedge CLK);
    #(MID_LOW_NS);
    settled_dbm = POUT_DBM;
    check(POUT_MW > 0.0, "settled", $sformatf("no output in a %0d-edge burst", CALIBRATION_EDGES));
    calibrated = 1'b1;
    launch(1'b0);
    repeat (4) @(posedge CLK);

    repeat (bursts_asked) begin
      edges = burst_edges();
      bursts++;
      if (edges == 0) begin
        @(posedge CLK);
        pulse_ns = stimulus_range(1000, 4000) * 1.0e-3;
        #(pulse_ns) EN = 1'b1;
        #(stimulus_range(200, 5000 - int'(pulse_ns * 1.0e3)) * 1.0e-3) EN = 1'b0;
      end else begin
        launch(1'b1);
        repeat (edges - 1) @(posedge CLK);
        launch(1'b0);
      end

      edges = gap_edges();
      if (edges >= 6) begin
        repeat (3) @(posedge CLK);
        #(MID_LOW_NS);
        probe_power_down();
        repeat (edges - 6) @(posedge CLK);
      end else begin
        repeat (edges - 1) @(posedge CLK);
      end
    end

    stimulus_done = 1'b1;
    repeat (6) @(posedge CLK);
    #(MID_LOW_NS);
    check(DRV_EN === 1'b0, "final", "DRV_EN still set after the last burst");
    $display("SUMMARY bench=seq_tb settle_edges=%0d seed=%0d bursts=%0d en_stops=%0d reset_stops=%0d resets=%0d resets_mid_burst=%0d wake_checks=%0d probes=%0d wake_ns_max=%0.2f settled_dbm=%0.2f checks=%0d failures=%0d",
             SETTLE_EDGES, seed, bursts, en_stops, reset_stops, resets, resets_mid_burst,
             wake_checks, probes, wake_max_ns, settled_dbm, checks, failures);
    $finish;
  end

  // RST_N pulses at random times, kept 1 ns clear of the rising CLK edges
  // because an RTL edge and an input change at the same instant are a race.
  task automatic reset_offset();
    #(reset_range(1000, int'((PERIOD_NS - 1.0) * 1.0e3)) * 1.0e-3);
  endtask

  initial begin : reset_pulses
    realtime fall_ns;
    wait (calibrated);
    @(negedge EN);
    while (!stimulus_done) begin
      repeat (reset_range(10, 80)) @(posedge CLK);
      if (stimulus_done) break;
      if (reset_range(0, 2) == 0) begin
        fall_ns = reset_range(1000, 16000) * 1.0e-3;
        #(fall_ns);
        RST_N = 1'b0;
        #(reset_range(100, int'((PERIOD_NS - 1.0 - fall_ns) * 1.0e3)) * 1.0e-3);
      end else begin
        reset_offset();
        RST_N = 1'b0;
        repeat (reset_range(1, 8)) @(posedge CLK);
        reset_offset();
      end
      RST_N = 1'b1;
    end
  end

  always @(negedge RST_N)
    if (armed) begin
      resets++;
      if (EN === 1'b1 && DRV_EN === 1'b1) resets_mid_burst++;
    end

endmodule
