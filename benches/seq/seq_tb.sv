// Self-checking bench of pa_seq inside the PA model: bursts, gaps, glitches, resets and a stopped clock
`timescale 1ns / 1ps

module seq_tb #(
  parameter int SETTLE_EDGES = 1
);

  `include "seq_common.svh"

  localparam realtime MID_LOW_NS = 1.5 * HALF_NS;
  localparam realtime PULSE_SLACK_NS = 0.002;
  localparam realtime WAKE_STEP_NS = 0.05;
  localparam realtime LAUNCH_EARLIEST_NS = 1.0;
  localparam realtime LAUNCH_LATEST_NS = 5.0;
  localparam realtime MARGIN_NS = 0.3;
  localparam realtime GLITCH_MIN_NS = 0.2;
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

  initial begin
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("bursts=%d", bursts_asked));
    stimulus_seed = seed;
  end

  function automatic int pick(int low, int high);
    return low + int'($unsigned($random(stimulus_seed)) % (high - low + 1));
  endfunction

  function automatic realtime pick_ns(realtime low, realtime high);
    return pick(int'(low * 1.0e3), int'(high * 1.0e3)) * 1.0e-3;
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

  // Reference
  // The rule as the PA needs it, kept apart from the RTL's registers. EN or
  // RST_N low turns the bias off at once and starts the stop, which ends on the
  // second rising CLK edge after the bias went off, with DRV_EN low from that
  // edge. The bias comes on only while the sequencer is idle: at once when EN
  // and RST_N are both high, or on the edge that ends the stop if they are high
  // by then. DRV_EN comes on at the SETTLE_EDGES-th rising edge after the bias.
  // Power-up counts as the stop of a burst whose DRV_EN is unknown.
  typedef enum {IDLE, SETTLING, ON, STOPPING} phase_t;

  phase_t phase = STOPPING;
  int phase_edges = 0;
  logic expect_bias = 1'b0;
  logic expect_drive = 1'bx;
  realtime last_clk_rise = -1.0e9;

  function automatic bit enabled();
    return EN === 1'b1 && RST_N === 1'b1;
  endfunction

  function automatic void bias_on();
    expect_bias = 1'b1;
    phase = SETTLING;
    phase_edges = 0;
  endfunction

  always @(EN, RST_N)
    if (!enabled() && expect_bias === 1'b1) begin
      expect_bias = 1'b0;
      phase = STOPPING;
      phase_edges = 0;
    end else if (enabled() && phase == IDLE) begin
      bias_on();
    end

  always @(posedge CLK) begin
    last_clk_rise = $realtime;
    spawn_gate_check($realtime, phase != IDLE);
    phase_edges++;
    if (phase == SETTLING && phase_edges >= SETTLE_EDGES) begin
      expect_drive = 1'b1;
      phase = ON;
    end else if (phase == STOPPING && phase_edges >= 2) begin
      expect_drive = 1'b0;
      phase = IDLE;
      if (enabled()) bias_on();
    end
  end

  // Outputs against the reference, after every input or output event
  bit armed = 1'b0;

  initial #(SETTLE_NS) armed = 1'b1;

  task automatic compare();
    if (!armed) return;
    check(BIAS_EN === expect_bias, "bias_en",
          $sformatf("BIAS_EN is %b, expected %b (%s, EN %b, RST_N %b, clock %0s)", BIAS_EN, expect_bias,
                    phase.name(), EN, RST_N, clock_on ? "running" : "stopped"));
    if (expect_drive !== 1'bx)
      check(DRV_EN === expect_drive, "drv_en",
            $sformatf("DRV_EN is %b, expected %b (%s after %0d edges)", DRV_EN, expect_drive,
                      phase.name(), phase_edges));
  endtask

  always @(EN, RST_N, CLK, BIAS_EN, DRV_EN)
    fork
      begin
        #(SETTLE_NS);
        compare();
      end
    join_none

  // Order and timing of the outputs, whatever the reference says
  realtime bias_rise = -1.0e9;
  realtime bias_fall = -1.0e9;
  bit bias_rise_launched = 1'b0;
  realtime settle_min_ns = 1.0e9;
  realtime stop_min_ns = 1.0e9;

  always @(posedge BIAS_EN) begin
    bias_rise = $realtime;
    bias_rise_launched = clock_on && $realtime - last_clk_rise <= LAUNCH_LATEST_NS + EDGE_SLACK_NS;
    if (armed)
      check(DRV_EN === 1'b0, "bias_over_drive", $sformatf("BIAS_EN rose with DRV_EN %b", DRV_EN));
  end

  always @(negedge BIAS_EN) bias_fall = $realtime;

  task automatic drive_change(input logic from, input logic to, input realtime at);
    #(SETTLE_NS);
    if (!armed || $isunknown(from) || $isunknown(to)) return;
    check(at >= last_clk_rise && at - last_clk_rise <= EDGE_SLACK_NS, "drv_sync",
          $sformatf("DRV_EN went %b %0.3f ns after the last rising CLK edge", to, at - last_clk_rise));
    if (to === 1'b1) begin
      check(BIAS_EN === 1'b1 && bias_rise < at, "drv_bias", "DRV_EN rose with BIAS_EN low");
      if (bias_rise_launched) begin
        check(at - bias_rise >= SETTLE_EDGES * PERIOD_NS - LAUNCH_LATEST_NS - EDGE_SLACK_NS, "settle",
              $sformatf("DRV_EN rose %0.3f ns after BIAS_EN", at - bias_rise));
        if (at - bias_rise < settle_min_ns) settle_min_ns = at - bias_rise;
      end
    end else begin
      check(at - bias_fall >= PERIOD_NS - EDGE_SLACK_NS && (bias_rise < bias_fall || bias_rise >= at),
            "soft_stop", $sformatf("DRV_EN fell %0.3f ns after BIAS_EN", at - bias_fall));
      if (at - bias_fall < stop_min_ns) stop_min_ns = at - bias_fall;
    end
  endtask

  logic drive_was = 1'bx;

  task automatic spawn_drive_change(input logic from, input logic to, input realtime at);
    fork
      drive_change(from, to, at);
    join_none
  endtask

  always @(DRV_EN) begin
    spawn_drive_change(drive_was, DRV_EN, $realtime);
    drive_was = DRV_EN;
  end

  // Pout is a number throughout, and zero while DRV_EN is low
  always @(POUT_MW)
    if (armed) check(POUT_MW == POUT_MW && POUT_MW < 1.0e30, "pout_unknown", $sformatf("POUT_MW is %g", POUT_MW));

  always @(posedge CLK) begin
    #(SAMPLE_NS);
    if (armed && DRV_EN !== 1'b1)
      check(POUT_MW == 0.0, "pout_off", $sformatf("Pout %g mW with DRV_EN %b", POUT_MW, DRV_EN));
  end

  // Gated clock
  // Every rising edge of gclk must be one of CLK, and CLK must pass exactly
  // while the reference is not idle. Only EN or RST_N moving outside the
  // launch window may shorten a low phase of gclk, by pulling it low early.
  realtime gclk_rise = -1.0e9;
  realtime gclk_fall = -1.0e9;
  realtime async_change = -1.0e9;
  logic gclk_was = 1'bx;

  task automatic spawn_gclk_rose(input realtime at);
    fork
      gclk_rose(at);
    join_none
  endtask

  task automatic gclk_rose(input realtime at);
    #(SETTLE_NS);
    check(at == last_clk_rise, "gclk_edge", "gclk rose without a rising CLK edge");
  endtask

  always @(dut.seq.gclk) begin
    if (armed && expect_drive !== 1'bx) begin
      check(!$isunknown(dut.seq.gclk), "gclk_unknown", "gclk is unknown");
      if (gclk_was === 1'b0 && dut.seq.gclk === 1'b1) begin
        spawn_gclk_rose($realtime);
        if ($realtime - async_change > PERIOD_NS)
          check($realtime - gclk_fall >= HALF_NS - PULSE_SLACK_NS, "gclk_pulse",
                $sformatf("gclk low for %0.3f ns", $realtime - gclk_fall));
      end
      if (gclk_was === 1'b1 && dut.seq.gclk === 1'b0)
        check($realtime - gclk_rise >= HALF_NS - PULSE_SLACK_NS, "gclk_pulse",
              $sformatf("gclk high for %0.3f ns", $realtime - gclk_rise));
    end
    if (dut.seq.gclk === 1'b1) gclk_rise = $realtime;
    if (dut.seq.gclk === 1'b0) gclk_fall = $realtime;
    gclk_was = dut.seq.gclk;
  end

  // Checks run as their own processes. Icarus evaluates the arguments of a
  // call under fork when the new process starts, after the caller has moved
  // on, so each is forked from a task whose arguments are already fixed.
  task automatic spawn_gate_check(input realtime at, input bit active);
    fork
      gate_check(at, active);
    join_none
  endtask

  task automatic gate_check(input realtime at, input bit active);
    #(SETTLE_NS);
    if (!armed || expect_drive === 1'bx) return;
    if (active)
      check(gclk_rise == at, "gclk_stalled", "CLK rose with the sequencer active and gclk did not");
    else
      check(gclk_rise != at, "pdown_gclk", "gclk rose with the sequencer idle");
  endtask

  // Flip-flops clocked in power-down. In idle stop_edge is high and every
  // clock edge would load it high again, so we clear it and expect it to stay
  // clear over two CLK edges. The probe takes three CLK edges.
  int probes = 0;

  task automatic probe_power_down();
    bit idle;
    idle = phase == IDLE && dut.seq.stop_edge === 1'b1;
    if (idle) begin
      force dut.seq.stop_edge = 1'b0;
      #(SETTLE_NS) release dut.seq.stop_edge;
    end
    repeat (2) @(posedge CLK);
    #(MID_LOW_NS);
    if (idle) begin
      probes++;
      check(dut.seq.stop_edge === 1'b0, "pdown_clocked", "a flip-flop was clocked in power-down (stop_edge reloaded)");
      force dut.seq.stop_edge = 1'b1;
      #(SETTLE_NS) release dut.seq.stop_edge;
    end
  endtask

  // Wake-up: Pout within 1 dB of the settled power 60 ns after BIAS_EN rises,
  // for every rise that BIAS_EN holds that long with the clock running
  bit calibrated = 1'b0;
  real settled_dbm = 0.0;
  int wake_checks = 0;
  realtime wake_max_ns = 0.0;

  // Time at which Pout entered the 1 dB band for good, or -1 if it is not in
  // the band at the end. Gives up (-2) if EN or RST_N falls, the clock stops,
  // or, for a wake-up, BIAS_EN rises again.
  task automatic band_entry(input realtime start, input realtime window, input bit from_bias,
                            output realtime entered);
    entered = -1.0;
    while ($realtime < start + window) begin
      #(WAKE_STEP_NS);
      if (!clock_on || !enabled() || (from_bias && (bias_rise != start || BIAS_EN !== 1'b1))) begin
        entered = -2.0;
        return;
      end
      if (POUT_DBM >= settled_dbm - WAKE_DB && POUT_DBM <= settled_dbm + WAKE_DB) begin
        if (entered < 0.0) entered = $realtime;
      end else begin
        entered = -1.0;
      end
    end
  endtask

  task automatic wake_check(input realtime start);
    realtime entered;
    band_entry(start, WAKE_NS, 1'b1, entered);
    if (entered == -2.0) return;
    wake_checks++;
    check(entered >= 0.0, "wake",
          $sformatf("Pout %0.2f dBm %0.1f ns after BIAS_EN rose, settled %0.2f dBm", POUT_DBM, WAKE_NS, settled_dbm));
    if (entered >= 0.0 && entered - start > wake_max_ns) wake_max_ns = entered - start;
  endtask

  task automatic spawn_wake_check(input realtime start);
    fork
      wake_check(start);
    join_none
  endtask

  always @(posedge BIAS_EN)
    if (armed && calibrated) spawn_wake_check($realtime);

  // Restart: EN back high while the stop still runs. The bias waits for the
  // end of the stop, so Pout must be back within the stop, the settling edges
  // and the wake-up limit.
  int restarts = 0;
  realtime restart_max_ns = 0.0;

  task automatic restart_check(input realtime start);
    realtime entered;
    band_entry(start, (2 + SETTLE_EDGES) * PERIOD_NS + WAKE_NS, 1'b0, entered);
    if (entered == -2.0) return;
    restarts++;
    check(entered >= 0.0, "restart", $sformatf("Pout %0.2f dBm after EN's return, settled %0.2f dBm",
                                              POUT_DBM, settled_dbm));
    if (entered >= 0.0 && entered - start > restart_max_ns) restart_max_ns = entered - start;
  endtask

  task automatic spawn_restart_check(input realtime start);
    fork
      restart_check(start);
    join_none
  endtask

  always @(EN, RST_N)
    if (armed && calibrated && enabled() && phase == STOPPING) spawn_restart_check($realtime);

  // Stimulus
  int bursts = 0;
  int gaps_short[1:3] = '{0, 0, 0};
  int glitches = 0;
  int short_resets = 0;
  int long_resets = 0;
  int stopped_resets = 0;
  int clock_stops = 0;

  task automatic launch(input logic level);
    @(posedge CLK);
    #(pick_ns(LAUNCH_EARLIEST_NS, LAUNCH_LATEST_NS));
    EN = level;
  endtask

  task automatic launch_at(input logic level, input realtime offset);
    @(posedge CLK);
    #(offset);
    EN = level;
  endtask

  // Burst of EN high across the given number of rising edges, and the gap
  // after it up to the edge before the next launch
  task automatic burst(input int edges_on);
    bursts++;
    launch(1'b1);
    repeat (edges_on - 1) @(posedge CLK);
    launch(1'b0);
  endtask

  task automatic gap(input int edges_off);
    if (edges_off >= 1 && edges_off <= 3) gaps_short[edges_off]++;
    repeat (edges_off - 1) @(posedge CLK);
  endtask

  // A pulse on EN or RST_N that holds no clock edge. It starts just after a
  // rising edge plus offset and ends at least MARGIN_NS before the next.
  task automatic glitch_en(input realtime offset, input realtime width);
    @(posedge CLK);
    #(offset);
    async_change = $realtime;
    EN = ~EN;
    #(width);
    EN = ~EN;
    async_change = $realtime;
    glitches++;
  endtask

  task automatic glitch_reset(input realtime offset, input realtime width);
    @(posedge CLK);
    #(offset);
    async_change = $realtime;
    RST_N = 1'b0;
    #(width);
    RST_N = 1'b1;
    async_change = $realtime;
    short_resets++;
  endtask

  task automatic random_glitch(input bit reset);
    realtime offset = pick_ns(MARGIN_NS, PERIOD_NS - 2.0 * MARGIN_NS - GLITCH_MIN_NS);
    realtime width = pick_ns(GLITCH_MIN_NS, PERIOD_NS - MARGIN_NS - offset);
    if (reset) glitch_reset(offset, width);
    else glitch_en(offset, width);
  endtask

  // RST_N low across edges rising edges, moved at random times clear of them
  task automatic long_reset(input int edges);
    @(posedge CLK);
    #(pick_ns(MARGIN_NS, PERIOD_NS - MARGIN_NS));
    async_change = $realtime;
    RST_N = 1'b0;
    repeat (edges) @(posedge CLK);
    #(pick_ns(MARGIN_NS, PERIOD_NS - MARGIN_NS));
    RST_N = 1'b1;
    async_change = $realtime;
    long_resets++;
  endtask

  // Clock stopped at a level for some half periods. During the stop RST_N
  // pulses once if asked, and EN toggles en_moves times, each at a random time
  // between ticks.
  task automatic stop_clock(input bit high, input bit reset, input int en_moves);
    int ticks = pick(2 + en_moves, 8);
    int reset_tick = reset ? pick(0, ticks - 1) : -1;
    realtime offset;
    if (high) @(posedge CLK);
    else @(negedge CLK);
    clock_on = 1'b0;
    clock_stops++;
    for (int index = 0; index < ticks; index++) begin
      @(tick);
      offset = pick_ns(MARGIN_NS, HALF_NS - 2.0 * MARGIN_NS - GLITCH_MIN_NS);
      #(offset);
      async_change = $realtime;
      if (index == reset_tick) begin
        RST_N = 1'b0;
        #(pick_ns(GLITCH_MIN_NS, HALF_NS - MARGIN_NS - offset));
        RST_N = 1'b1;
        stopped_resets++;
      end else if (en_moves > 0 && (pick(0, 1) == 0 || ticks - index <= en_moves + (reset_tick > index))) begin
        EN = ~EN;
        en_moves--;
      end
    end
    @(tick);
    #(pick_ns(MARGIN_NS, HALF_NS - MARGIN_NS));
    async_change = $realtime;
    clock_on = 1'b1;
  endtask

  // Burst lengths in CLK edges with EN high. Zero is a pulse inside one CLK
  // high phase, which the launch window allows.
  function automatic int burst_edges();
    int choice = pick(0, 99);
    if (choice < 5) return 0;
    if (choice < 25) return pick(1, SETTLE_EDGES + 1);
    if (choice < 50) return pick(SETTLE_EDGES + 2, 5);
    return pick(6, 30);
  endfunction

  // Gap lengths in CLK edges with EN low, one to three edges being shorter
  // than the stop and the restart
  function automatic int gap_edges();
    int choice = pick(0, 99);
    if (choice < 30) return pick(1, 3);
    if (choice < 50) return pick(4, 5);
    return pick(6, 20);
  endfunction

  task automatic zero_edge_pulse();
    realtime pulse_ns;
    bursts++;
    @(posedge CLK);
    pulse_ns = pick_ns(LAUNCH_EARLIEST_NS, LAUNCH_LATEST_NS - GLITCH_MIN_NS);
    #(pulse_ns) EN = 1'b1;
    #(pick_ns(GLITCH_MIN_NS, LAUNCH_LATEST_NS - pulse_ns)) EN = 1'b0;
  endtask

  // One period's disturbance inside a burst (EN high) or a gap (EN low),
  // or nothing
  task automatic disturb(input bit in_burst);
    int choice = pick(0, 99);
    if (choice < 6) random_glitch(1'b0);
    else if (choice < 10) random_glitch(1'b1);
    else if (choice < 12) long_reset(pick(1, 8));
    else if (choice < 14) stop_clock(pick(0, 1), pick(0, 1), in_burst ? 2 : pick(0, 2));
    else @(posedge CLK);
  endtask

  // Directed cases
  task automatic directed();
    realtime offsets[3] = '{1.0, 3.0, 5.0};

    // gaps of one, two and three edges mid-burst, at the ends of the launch window
    for (int edges_off = 1; edges_off <= 3; edges_off++)
      foreach (offsets[fall])
        foreach (offsets[rise]) begin
          bursts++;
          launch_at(1'b1, offsets[rise]);
          repeat (9) @(posedge CLK);
          launch_at(1'b0, offsets[fall]);
          gaps_short[edges_off]++;
          repeat (edges_off - 1) @(posedge CLK);
          launch_at(1'b1, offsets[rise]);
          repeat (9) @(posedge CLK);
          launch(1'b0);
          repeat (6) @(posedge CLK);
        end

    // EN low glitches mid-burst, in the high and the low CLK phase
    foreach (offsets[index]) begin
      burst(10);
      repeat (3) @(posedge CLK);
      launch(1'b1);
      repeat (4) @(posedge CLK);
      glitch_en(offsets[index], 0.3);
      glitch_en(HALF_NS + offsets[index], 2.0 + index);
      repeat (4) @(posedge CLK);
      launch(1'b0);
      repeat (6) @(posedge CLK);
    end

    // glitches while the bias settles: EN low before the first edge
    launch_at(1'b1, 1.0);
    #(2.0) EN = 1'b0;
    #(0.5) EN = 1'b1;
    async_change = $realtime;
    glitches++;
    repeat (4) @(posedge CLK);
    launch(1'b0);
    repeat (6) @(posedge CLK);
    launch_at(1'b1, 2.0);
    #(HALF_NS) EN = 1'b0;
    #(7.0) EN = 1'b1;
    async_change = $realtime;
    glitches++;
    repeat (4) @(posedge CLK);
    launch(1'b0);
    repeat (6) @(posedge CLK);

    // EN high glitches in idle and during the stop
    glitch_en(3.0, 1.0);
    glitch_en(HALF_NS + 2.0, 0.3);
    repeat (4) @(posedge CLK);
    burst(10);
    glitch_en(6.0, 2.0);
    repeat (6) @(posedge CLK);

    // short resets with no edge inside, in a burst, while settling, during the stop and idle
    burst(10);
    repeat (2) @(posedge CLK);
    launch(1'b1);
    repeat (5) @(posedge CLK);
    glitch_reset(HALF_NS + 1.0, 0.3);
    repeat (5) @(posedge CLK);
    launch(1'b0);
    repeat (6) @(posedge CLK);
    launch_at(1'b1, 1.0);
    #(3.0) RST_N = 1'b0;
    #(1.0) RST_N = 1'b1;
    async_change = $realtime;
    short_resets++;
    repeat (5) @(posedge CLK);
    launch(1'b0);
    glitch_reset(8.0, 5.0);
    repeat (4) @(posedge CLK);
    glitch_reset(4.0, 12.0);
    repeat (4) @(posedge CLK);

    // resets with the clock stopped low and high, in a burst and idle
    for (int high = 0; high < 2; high++) begin
      burst(8);
      repeat (4) @(posedge CLK);
      launch(1'b1);
      repeat (6) @(posedge CLK);
      stop_clock(high, 1'b1, 0);
      repeat (6) @(posedge CLK);
      launch(1'b0);
      repeat (6) @(posedge CLK);
      stop_clock(high, 1'b1, 1);
      repeat (6) @(posedge CLK);
      launch(1'b0);
      repeat (6) @(posedge CLK);
    end

    // clock stopped mid-burst: EN falls and returns while it is stopped
    for (int high = 0; high < 2; high++) begin
      launch(1'b1);
      repeat (6) @(posedge CLK);
      stop_clock(high, 1'b0, 2);
      if (EN !== 1'b1) launch(1'b1);
      repeat (6) @(posedge CLK);
      launch(1'b0);
      repeat (6) @(posedge CLK);
    end
  endtask

  initial begin : stimulus
    int edges;

    // power-up reset with the clock running
    repeat (3) @(posedge CLK);
    #(2.0) RST_N = 1'b1;
    repeat (2) @(posedge CLK);

    // calibration burst for the settled power
    launch(1'b1);
    repeat (CALIBRATION_EDGES - 1) @(posedge CLK);
    #(MID_LOW_NS);
    settled_dbm = POUT_DBM;
    check(POUT_MW > 0.0, "settled", $sformatf("no output in a %0d-edge burst", CALIBRATION_EDGES));
    calibrated = 1'b1;
    launch(1'b0);
    repeat (4) @(posedge CLK);

    directed();

    // random bursts and gaps, each period possibly disturbed
    repeat (bursts_asked) begin
      edges = burst_edges();
      if (edges == 0) begin
        zero_edge_pulse();
      end else begin
        bursts++;
        launch(1'b1);
        repeat (edges - 1) disturb(1'b1);
        if (EN !== 1'b1) launch(1'b1);
        launch(1'b0);
      end

      edges = gap_edges();
      if (edges >= 1 && edges <= 3) gaps_short[edges]++;
      if (edges >= 6) begin
        repeat (3) @(posedge CLK);
        #(MID_LOW_NS);
        probe_power_down();
        repeat (edges - 6) disturb(1'b0);
      end else begin
        repeat (edges - 1) disturb(1'b0);
      end
      if (EN !== 1'b0) launch(1'b0);
    end

    repeat (6) @(posedge CLK);
    #(MID_LOW_NS);
    check(DRV_EN === 1'b0 && BIAS_EN === 1'b0, "final", "the PA is still on after the last burst");
    $display("SUMMARY bench=seq_tb settle_edges=%0d seed=%0d bursts=%0d one_edge_gaps=%0d two_edge_gaps=%0d three_edge_gaps=%0d glitches=%0d short_resets=%0d long_resets=%0d stopped_resets=%0d clock_stops=%0d restarts=%0d wake_checks=%0d probes=%0d wake_ns_max=%0.2f restart_ns_max=%0.2f settle_ns_min=%0.2f stop_ns_min=%0.2f settled_dbm=%0.2f checks=%0d failures=%0d",
             SETTLE_EDGES, seed, bursts, gaps_short[1], gaps_short[2], gaps_short[3], glitches,
             short_resets, long_resets, stopped_resets, clock_stops, restarts, wake_checks, probes,
             wake_max_ns, restart_max_ns, settle_min_ns, stop_min_ns, settled_dbm, checks, failures);
    $finish;
  end

endmodule
