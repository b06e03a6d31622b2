// Reset test of pa_seq inside the PA model, from power-up with unknown registers
`timescale 1ns / 1ps

// Icarus clocks a flip-flop on gclk going from x to 1, and gclk is x while
// DRV_EN is, so a run left unknown can clear through edges that a chip never
// sees. We therefore also start one run from every concrete power-up state of
// the flip-flops (with EN low and high during reset), deposited before the
// first edge, and these runs must clear with real edges alone.
module seq_reset_tb #(
  parameter int SETTLE_EDGES = 1
);

  `include "seq_common.svh"

  localparam realtime DEPOSIT_NS = 1.0;
  localparam int RESET_EDGES = 4;
  localparam int BURST_EDGES = 8;

  localparam int COUNT_WIDTH = (SETTLE_EDGES > 2) ? $clog2(SETTLE_EDGES) : 1;
  localparam int STATE_BITS = 3 + COUNT_WIDTH;
  localparam int STATES = 1 << STATE_BITS;
  localparam int UNKNOWN_RUNS = 2;
  localparam int RUNS = UNKNOWN_RUNS + STATES;

  logic en_burst = 1'b0;
  logic en_reset_phase = 1'b1;

  int seed = 1;
  integer stimulus_seed;

  initial begin
    void'($value$plusargs("seed=%d", seed));
    stimulus_seed = seed;
  end

  function automatic int stimulus_range(int low, int high);
    return low + int'($unsigned($random(stimulus_seed)) % (high - low + 1));
  endfunction

  // Failure count
  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string run, input string name, input string message);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %0.3f ns %s %s: %s", $realtime, name, run, message);
    end
  endtask

  // Phases: DRV_EN may be unknown until the second rising CLK edge of reset
  int reset_edges = 0;
  bit registers_due = 1'b0;
  bit in_reset = 1'b1;
  bit done = 1'b0;
  int bursts = 0;
  int x_edges = 0;

  always @(posedge CLK) begin
    if (RST_N === 1'b0) reset_edges++;
    if (reset_edges == 2) begin
      #(SAMPLE_NS / 2.0);
      registers_due = 1'b1;
    end
  end

  for (genvar index = 0; index < RUNS; index++) begin : run
    localparam bit UNKNOWN = index < UNKNOWN_RUNS;
    localparam logic [STATE_BITS-1:0] STATE = UNKNOWN ? STATE_BITS'(index) : STATE_BITS'(index - UNKNOWN_RUNS);
    localparam logic EN_IN_RESET = UNKNOWN ? 1'(index) : STATE[STATE_BITS-1];

    logic EN;
    logic BIAS_EN;
    logic DRV_EN;
    real POUT_MW;
    real POUT_DBM;
    real DE_PCT;
    string name;

    assign EN = en_reset_phase ? EN_IN_RESET : en_burst;

    pa_model #(.SETTLE_EDGES(SETTLE_EDGES)) dut (
      .CLK(CLK), .EN(EN), .RST_N(RST_N), .VDDPA_V(VDDPA_V), .TEMP_C(TEMP_C),
      .BIAS_EN(BIAS_EN), .DRV_EN(DRV_EN), .POUT_MW(POUT_MW), .POUT_DBM(POUT_DBM), .DE_PCT(DE_PCT)
    );

    // Power-up state
    initial begin
      if (UNKNOWN) begin
        name = $sformatf("unknown/EN%0d", EN_IN_RESET);
      end else begin
        name = $sformatf("state%0d/EN%0d/DRV_EN%0d/bias_was_low%0d/count%0d", index - UNKNOWN_RUNS,
                         EN_IN_RESET, STATE[0], STATE[1], STATE[2 +: COUNT_WIDTH]);
        force dut.seq.DRV_EN = STATE[0];
        force dut.seq.bias_was_low = STATE[1];
        force dut.seq.settle_count = STATE[2 +: COUNT_WIDTH];
        #(DEPOSIT_NS);
        release dut.seq.DRV_EN;
        release dut.seq.bias_was_low;
        release dut.seq.settle_count;
        #(SETTLE_NS);
        check($bits(dut.seq.settle_count) == COUNT_WIDTH, name, "counter",
              $sformatf("settle counter has %0d bits, the test deposits %0d",
                        $bits(dut.seq.settle_count), COUNT_WIDTH));
        // Icarus 13 gives wrong answers for $isunknown of a concatenation, so each is asked alone
        check(!$isunknown(dut.seq.DRV_EN) && !$isunknown(dut.seq.bias_was_low)
              && !$isunknown(dut.seq.settle_count) && !$isunknown(dut.seq.gclk),
              name, "deposit", "a flip-flop or gclk is unknown after the deposit");
      end
    end

    // gclk edges out of x clock the flip-flops in Icarus only
    logic gclk_was = 1'bx;
    int gclk_x_edges = 0;
    int gclk_real_edges = 0;

    always @(dut.seq.gclk) begin
      if (dut.seq.gclk === 1'b1 && gclk_was === 1'bx) begin
        gclk_x_edges++;
        if (!UNKNOWN && $realtime > DEPOSIT_NS)
          check(1'b0, name, "x_edge", "gclk rose out of x after the deposit");
      end
      if (dut.seq.gclk === 1'b1 && gclk_was === 1'b0) gclk_real_edges++;
      gclk_was = dut.seq.gclk;
    end

    // BIAS_EN from the moment RST_N is low
    always @(EN, RST_N, BIAS_EN) begin
      #(SETTLE_NS);
      check(BIAS_EN === (EN & RST_N), name, "bias_en",
            $sformatf("BIAS_EN is %b with EN %b and RST_N %b", BIAS_EN, EN, RST_N));
    end

    // Pout is a number throughout, and zero while DRV_EN is low
    always @(POUT_MW)
      check(POUT_MW == POUT_MW && POUT_MW < 1.0e30, name, "pout_unknown", $sformatf("POUT_MW is %g", POUT_MW));

    // DRV_EN against BIAS_EN sampled at each rising CLK edge
    int high_edges = 0;
    int low_edges = 0;
    logic expected_drv = 1'bx;
    logic bias_at_edge;
    int cleared_edge = -1;

    always @(posedge CLK) begin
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
      if (cleared_edge < 0 && DRV_EN === 1'b0) cleared_edge = reset_edges;
      if (registers_due) begin
        check(!$isunknown(BIAS_EN) && !$isunknown(DRV_EN), name, "unknown",
              $sformatf("BIAS_EN %b, DRV_EN %b", BIAS_EN, DRV_EN));
        check(DRV_EN === expected_drv, name, bias_at_edge === 1'b1 ? "drv_on" : "drv_stop",
              $sformatf("DRV_EN is %b, expected %b, BIAS_EN %0s for %0d edges", DRV_EN, expected_drv,
                        bias_at_edge === 1'b1 ? "high" : "low",
                        bias_at_edge === 1'b1 ? high_edges : low_edges));
        if (DRV_EN !== 1'b1)
          check(POUT_MW == 0.0, name, "pout_off", $sformatf("Pout %g mW with DRV_EN %b", POUT_MW, DRV_EN));
      end
    end

    // Burst after reset: Pout 60 ns after EN against the end of the burst
    real wake_dbm;
    bit woke = 1'b0;

    always @(posedge BIAS_EN)
      if (!in_reset) begin
        #(WAKE_NS);
        wake_dbm = POUT_DBM;
        woke = 1'b1;
      end

    always @(negedge en_burst) begin
      check(woke && BIAS_EN === 1'b1, name, "burst", "the burst after reset did not run");
      check(POUT_MW > 0.0, name, "burst", "no output at the end of the burst");
      check(woke && wake_dbm >= POUT_DBM - WAKE_DB && wake_dbm <= POUT_DBM + WAKE_DB, name, "wake",
            $sformatf("Pout %0.2f dBm %0.1f ns after EN, %0.2f dBm at the end of the burst",
                      wake_dbm, WAKE_NS, POUT_DBM));
      bursts++;
    end

    // Unknown runs say how their DRV_EN cleared
    always @(posedge done)
      if (UNKNOWN) begin
        x_edges += gclk_x_edges;
        $display("NOTE %s: DRV_EN known from reset edge %0d, after %0d gclk edges out of x and %0d from 0",
                 name, cleared_edge, gclk_x_edges, gclk_real_edges);
      end
  end

  // Stimulus
  task automatic launch_delay();
    #(stimulus_range(1000, 5000) * 1.0e-3);
  endtask

  initial begin : stimulus
    repeat (RESET_EDGES - 1) @(posedge CLK);
    launch_delay();
    en_reset_phase = 1'b0;
    @(posedge CLK);
    #(stimulus_range(1000, int'((PERIOD_NS - 1.0) * 1.0e3)) * 1.0e-3);
    RST_N = 1'b1;
    in_reset = 1'b0;
    repeat (2) @(posedge CLK);

    @(posedge CLK);
    launch_delay();
    en_burst = 1'b1;
    repeat (BURST_EDGES - 1) @(posedge CLK);
    @(posedge CLK);
    launch_delay();
    en_burst = 1'b0;
    repeat (4) @(posedge CLK);
    #(HALF_NS);

    done = 1'b1;
    #(SETTLE_NS);
    $display("SUMMARY bench=seq_reset_tb settle_edges=%0d seed=%0d bursts=%0d states=%0d unknown_runs=%0d x_edges=%0d checks=%0d failures=%0d",
             SETTLE_EDGES, seed, bursts, STATES, UNKNOWN_RUNS, x_edges, checks, failures);
    $finish;
  end

endmodule
