// Reset test of pa_seq inside the PA model, from power-up with unknown registers
`timescale 1ns / 1ps

// Every run powers up inside a reset, with EN low or high, and the clock
// running, stopped low or stopped high until well after the reset. The reset is
// either short (no clock edge inside) or four clock periods long. After it, EN
// rises (or stays high) with the clock still stopped, then the clock runs and
// a burst of eight edges must follow in sequence.
//
// Icarus clocks a flip-flop on gclk going from x to 1, and gclk is x while the
// clock gate's inputs are, so a run left unknown can clear through edges that
// a chip never sees. The same cases therefore also start from every concrete
// power-up state of the flip-flops, deposited inside the reset, and these runs
// must clear with real edges alone. The bias latch is cleared by the reset
// itself.
module seq_reset_tb #(
  parameter int SETTLE_EDGES = 1
);

  `include "seq_common.svh"

  localparam realtime POWER_UP_NS = 0.001;
  localparam realtime DEPOSIT_NS = 1.0;
  localparam realtime SHORT_RESET_NS = 1.5;
  localparam realtime LONG_RESET_NS = HALF_NS + 3.0 * PERIOD_NS + 3.0;
  localparam realtime EN_RISE_NS = HALF_NS + 4.0 * PERIOD_NS + 2.0;
  localparam realtime START_HIGH_NS = HALF_NS + 6.0 * PERIOD_NS + 1.5;
  localparam realtime START_LOW_NS = 7.0 * PERIOD_NS + 1.5;
  localparam realtime FIRST_EDGE_NS = HALF_NS + 7.0 * PERIOD_NS;
  localparam int BURST_EDGES = 8;
  localparam realtime EN_FALL_NS = FIRST_EDGE_NS + BURST_EDGES * PERIOD_NS + 2.0;
  localparam realtime END_NS = EN_FALL_NS + 4.0 * PERIOD_NS + HALF_NS;

  localparam int STATES = 8;
  localparam int STARTS = STATES + 1;
  localparam int RUNS = STARTS * 2 * 3 * 2;

  function automatic string clock_name(int mode);
    return mode == 0 ? "running" : mode == 1 ? "stopped_low" : "stopped_high";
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

  // Shared stimulus
  // RST_N is unknown for the first picosecond, as the supply comes up, so that
  // its fall to low is an event that every process sees.
  logic reset_short = 1'bx;
  logic reset_long = 1'bx;
  logic en_burst = 1'b0;
  logic en_held = 1'b1;
  bit started_low = 1'b0;
  bit started_high = 1'b0;
  bit done = 1'b0;
  int bursts = 0;
  int x_edges = 0;

  initial begin
    #(POWER_UP_NS);
    reset_short = 1'b0;
    reset_long = 1'b0;
    #(SHORT_RESET_NS - POWER_UP_NS) reset_short = 1'b1;
    #(LONG_RESET_NS - SHORT_RESET_NS) reset_long = 1'b1;
    #(EN_RISE_NS - LONG_RESET_NS) en_burst = 1'b1;
    #(START_HIGH_NS - EN_RISE_NS) started_high = 1'b1;
    #(START_LOW_NS - START_HIGH_NS) started_low = 1'b1;
    #(EN_FALL_NS - START_LOW_NS);
    en_burst = 1'b0;
    en_held = 1'b0;
    #(END_NS - EN_FALL_NS);
    done = 1'b1;
    #(SETTLE_NS);
    $display("SUMMARY bench=seq_reset_tb settle_edges=%0d bursts=%0d runs=%0d states=%0d x_edges=%0d checks=%0d failures=%0d",
             SETTLE_EDGES, bursts, RUNS, STATES, x_edges, checks, failures);
    $finish;
  end

  for (genvar index = 0; index < RUNS; index++) begin : run
    localparam int START = index % STARTS;
    localparam bit UNKNOWN = START == STATES;
    localparam logic [2:0] STATE = 3'(START);
    localparam logic EN_IN_RESET = 1'((index / STARTS) % 2);
    localparam int CLOCK_MODE = (index / (2 * STARTS)) % 3;
    localparam bit LONG = (index / (6 * STARTS)) % 2;

    logic run_clk;
    logic run_rst_n;
    logic EN;
    logic BIAS_EN;
    logic DRV_EN;
    real POUT_MW;
    real POUT_DBM;
    real DE_PCT;
    string name;
    string length;

    assign run_rst_n = LONG ? reset_long : reset_short;
    assign EN = EN_IN_RESET ? en_held : en_burst;
    assign run_clk = CLOCK_MODE == 0 ? CLK
                   : CLOCK_MODE == 1 ? (started_low ? CLK : 1'b0)
                   : (started_high ? CLK : 1'b1);

    pa_model #(.SETTLE_EDGES(SETTLE_EDGES)) dut (
      .CLK(run_clk), .EN(EN), .RST_N(run_rst_n), .VDDPA_V(VDDPA_V), .TEMP_C(TEMP_C),
      .BIAS_EN(BIAS_EN), .DRV_EN(DRV_EN), .POUT_MW(POUT_MW), .POUT_DBM(POUT_DBM), .DE_PCT(DE_PCT)
    );

    // Power-up state
    initial begin
      length = LONG ? "long" : "short";
      if (UNKNOWN) begin
        name = $sformatf("unknown/EN%0d/%s/%s", EN_IN_RESET, clock_name(CLOCK_MODE), length);
      end else begin
        name = $sformatf("DRV_EN%0d/stop_edge%0d/stopped%0d/EN%0d/%s/%s", STATE[0], STATE[1], STATE[2],
                         EN_IN_RESET, clock_name(CLOCK_MODE), length);
        force dut.seq.DRV_EN = STATE[0];
        force dut.seq.stop_edge = STATE[1];
        force dut.seq.stopped = STATE[2];
        #(DEPOSIT_NS);
        release dut.seq.DRV_EN;
        release dut.seq.stop_edge;
        release dut.seq.stopped;
        #(SETTLE_NS);
        // Icarus 13 gives wrong answers for $isunknown of a concatenation, so each is asked alone
        check(!$isunknown(dut.seq.DRV_EN) && !$isunknown(dut.seq.stop_edge)
              && !$isunknown(dut.seq.stopped) && !$isunknown(dut.seq.gclk),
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

    // BIAS_EN: low in reset, never rising over DRV_EN, and known throughout
    // where the power-up state is. From an unknown state it may stay unknown
    // while EN and RST_N are high until the clock has cleared the registers.
    realtime bias_rise = -1.0e9;
    realtime bias_fall = -1.0e9;
    int bias_edges = 0;
    bit clock_at_rise = 1'b0;

    always @(EN, run_rst_n, BIAS_EN, DRV_EN) begin
      #(SETTLE_NS);
      if (!UNKNOWN && $realtime > POWER_UP_NS)
        check(!$isunknown(BIAS_EN), name, "bias_unknown", "BIAS_EN is unknown");
      if (run_rst_n === 1'b0)
        check(BIAS_EN === 1'b0, name, "bias_reset", "BIAS_EN is high with RST_N low");
      if (EN === 1'b0)
        check(BIAS_EN === 1'b0, name, "bias_en", "BIAS_EN is high with EN low");
    end

    always @(posedge BIAS_EN)
      if (BIAS_EN === 1'b1) begin
        bias_rise = $realtime;
        bias_edges = 0;
        clock_at_rise = CLOCK_MODE == 0 || (CLOCK_MODE == 1 ? started_low : started_high);
        check(DRV_EN === 1'b0, name, "bias_over_drive", $sformatf("BIAS_EN rose with DRV_EN %b", DRV_EN));
      end

    always @(negedge BIAS_EN) bias_fall = $realtime;

    // DRV_EN: moves only on a rising clock edge, rises only after the settling
    // edges with the bias on, and falls only a full period after a bias that
    // was on went off
    int edges = 0;
    realtime last_edge = -1.0e9;
    logic drive_was = 1'bx;

    always @(posedge run_clk) begin
      edges++;
      bias_edges++;
      last_edge = $realtime;
    end

    always @(DRV_EN) begin
      if (!$isunknown(drive_was) && !$isunknown(DRV_EN)) begin
        check($realtime == last_edge, name, "drv_sync",
              $sformatf("DRV_EN went %b %0.3f ns after the last rising clock edge", DRV_EN, $realtime - last_edge));
        if (DRV_EN === 1'b1)
          check(BIAS_EN === 1'b1 && bias_edges >= SETTLE_EDGES, name, "drv_bias",
                $sformatf("DRV_EN rose on edge %0d after BIAS_EN (BIAS_EN %b)", bias_edges, BIAS_EN));
        else if (bias_rise >= 0.0)
          check($realtime - bias_fall >= PERIOD_NS - EDGE_SLACK_NS && bias_rise < bias_fall, name, "soft_stop",
                $sformatf("DRV_EN fell %0.3f ns after BIAS_EN", $realtime - bias_fall));
      end
      drive_was = DRV_EN;
    end

    // Outputs and gclk known from the second rising clock edge on
    int known_edge = -1;

    always @(posedge run_clk) begin
      #(SAMPLE_NS);
      if (known_edge < 0 && !$isunknown(DRV_EN)) known_edge = edges;
      if (edges >= 2) begin
        check(!$isunknown(BIAS_EN) && !$isunknown(DRV_EN) && !$isunknown(dut.seq.gclk), name, "unknown",
              $sformatf("BIAS_EN %b, DRV_EN %b, gclk %b on clock edge %0d", BIAS_EN, DRV_EN, dut.seq.gclk, edges));
      end
      if (DRV_EN !== 1'b1)
        check(POUT_MW == 0.0, name, "pout_off", $sformatf("Pout %g mW with DRV_EN %b", POUT_MW, DRV_EN));
    end

    always @(POUT_MW)
      check(POUT_MW == POUT_MW && POUT_MW < 1.0e30, name, "pout_unknown", $sformatf("POUT_MW is %g", POUT_MW));

    // The burst: Pout 60 ns after BIAS_EN rose against the end of the burst,
    // where the clock ran from that rise on
    real wake_dbm;
    bit woke = 1'b0;

    always @(posedge BIAS_EN)
      if (BIAS_EN === 1'b1) begin
        #(WAKE_NS);
        wake_dbm = POUT_DBM;
        woke = BIAS_EN === 1'b1;
      end

    always @(negedge EN) begin
      check(BIAS_EN === 1'b1 && DRV_EN === 1'b1 && POUT_MW > 0.0, name, "burst",
            $sformatf("the burst after reset did not run (BIAS_EN %b, DRV_EN %b, Pout %g mW)",
                      BIAS_EN, DRV_EN, POUT_MW));
      if (clock_at_rise)
        check(woke && wake_dbm >= POUT_DBM - WAKE_DB && wake_dbm <= POUT_DBM + WAKE_DB, name, "wake",
              $sformatf("Pout %0.2f dBm %0.1f ns after BIAS_EN rose, %0.2f dBm at the end of the burst",
                        wake_dbm, WAKE_NS, POUT_DBM));
      bursts++;
    end

    // The stop after the burst, and the end
    always @(posedge done) begin
      check(BIAS_EN === 1'b0 && DRV_EN === 1'b0, name, "final",
            $sformatf("BIAS_EN %b, DRV_EN %b after the burst", BIAS_EN, DRV_EN));
      if (UNKNOWN) begin
        x_edges += gclk_x_edges;
        $display("NOTE %s: DRV_EN known from clock edge %0d, after %0d gclk edges out of x and %0d from 0",
                 name, known_edge, gclk_x_edges, gclk_real_edges);
      end
    end
  end

endmodule
