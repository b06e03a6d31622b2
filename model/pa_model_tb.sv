// Model bench: the transistor bench's sources and timing around pa_model
`timescale 1ns / 1ps
`include "pa_model_typical.svh"

module pa_model_tb #(
  parameter real VDDPA_V       = 0.9,
  parameter real R_LOAD_OHM    = 15.0,
  parameter real TEMP_C        = 27.0,
  parameter real V_REF_V       = 0.9,
  parameter real T_REF_C       = 27.0,
  parameter real K_POUT        = `PA_K_POUT,
  parameter real N_POUT        = `PA_N_POUT,
  parameter real TC_POUT_PER_C = `PA_TC_POUT_PER_C,
  parameter real DE_REF_PCT    = `PA_DE_REF_PCT,
  parameter real N_DE          = `PA_N_DE,
  parameter real TC_DE_PER_C   = `PA_TC_DE_PER_C,
  parameter real T_RISE_NS     = `PA_T_RISE_NS,
  parameter real TAU_RISE_NS   = `PA_TAU_RISE_NS,
  parameter real T_FADE_NS     = `PA_T_FADE_NS,
  parameter real TAU_FADE_NS   = `PA_TAU_FADE_NS,
  parameter real STEP_1_V      = 0.05,   // supply levels after the held-out one
  parameter real STEP_2_V      = -0.05,
  parameter real STEP_3_V      = -0.1,
  parameter real T_OFF_NS      = -1.0,   // EN falling, none if negative
  parameter real SWEEP_FROM_V  = 0.80,   // settled curves of the model's equations
  parameter real SWEEP_TO_V    = 1.00,
  parameter int  SWEEP_POINTS  = 0
);

  localparam real CLOCK_NS = 1.0e3 / 48.0;
  localparam real TONE_NS = 1.0e3 / 900.0;
  localparam real EDGE_NS = 0.125;            // mid-point of the 250 ps source ramps
  localparam real T_RST_NS = 30.0 + EDGE_NS;
  localparam real T_EN_NS = 1.0 + 2.0 * CLOCK_NS + 1.0 + EDGE_NS;
  localparam real T_LEVEL_NS = 93.0;          // end of the held-out level
  localparam real T_STEP_NS = 20.0;

  logic clk = 1'b0;
  logic en = 1'b0;
  logic rst_n = 1'b0;
  real vddpa = VDDPA_V;
  real temp = TEMP_C;
  logic bias_en, drv_en;
  real pout_mw, pout_dbm, de_pct;

  pa_model #(
    .R_LOAD_OHM(R_LOAD_OHM), .V_REF_V(V_REF_V), .T_REF_C(T_REF_C),
    .K_POUT(K_POUT), .N_POUT(N_POUT), .TC_POUT_PER_C(TC_POUT_PER_C),
    .DE_REF_PCT(DE_REF_PCT), .N_DE(N_DE), .TC_DE_PER_C(TC_DE_PER_C),
    .T_RISE_NS(T_RISE_NS), .TAU_RISE_NS(TAU_RISE_NS),
    .T_FADE_NS(T_FADE_NS), .TAU_FADE_NS(TAU_FADE_NS)
  ) dut (
    .CLK(clk), .EN(en), .RST_N(rst_n), .VDDPA_V(vddpa), .TEMP_C(temp),
    .BIAS_EN(bias_en), .DRV_EN(drv_en),
    .POUT_MW(pout_mw), .POUT_DBM(pout_dbm), .DE_PCT(de_pct)
  );

  // Sources
  initial begin
    #(1.0 + EDGE_NS);
    forever begin
      clk = 1'b1;
      #(CLOCK_NS / 2.0);
      clk = 1'b0;
      #(CLOCK_NS / 2.0);
    end
  end

  initial begin
    #(T_RST_NS) rst_n = 1'b1;
  end

  initial begin
    #(T_LEVEL_NS) vddpa = VDDPA_V + STEP_1_V;
    #(T_STEP_NS) vddpa = VDDPA_V + STEP_2_V;
    #(T_STEP_NS) vddpa = VDDPA_V + STEP_3_V;
  end

  initial begin
    #(T_EN_NS) en = 1'b1;
    if (T_OFF_NS > 0.0) begin
      #(T_OFF_NS + EDGE_NS - T_EN_NS) en = 1'b0;
    end
  end

  // Average power over one carrier period from now
  task automatic period_dbm(output real dbm);
    real sum;
    int samples;
    sum = 0.0;
    samples = 0;
    repeat (100) begin
      sum += pout_mw;
      samples++;
      #(TONE_NS / 100.0);
    end
    dbm = 10.0 * $log10(sum / samples + 1.0e-9);
  endtask

  // Wake-up from EN to 1 dB below the settled power
  realtime wake_at = -1.0;
  always @(pout_mw) begin
    if (wake_at < 0.0 && $realtime > T_EN_NS && $realtime < T_LEVEL_NS &&
        pout_mw >= 0.7943 * dut.settled_mw(VDDPA_V, TEMP_C))
      wake_at = $realtime;
  end

  // Average power over the last five periods before the given time
  task automatic level_dbm(input real until_ns, output real level);
    real dbm;
    real sum;
    #(until_ns - 5.0 * TONE_NS - $realtime);
    sum = 0.0;
    for (int period = 0; period < 5; period++) begin
      period_dbm(dbm);
      sum += 10.0 ** (dbm / 10.0) / 5.0;
    end
    level = 10.0 * $log10(sum);
  endtask

  // Figures
  real dbm;
  real settled_dbm;
  real supply;
  initial begin
    for (int point = 0; point < SWEEP_POINTS; point++) begin
      supply = SWEEP_FROM_V + (SWEEP_TO_V - SWEEP_FROM_V) * point / (SWEEP_POINTS - 1);
      $display("curve_%0d = %.4f %.4f %.4f", point, supply,
               10.0 * $log10(dut.settled_mw(supply, TEMP_C)), dut.settled_de(supply, TEMP_C));
    end

    @(posedge drv_en);
    for (int period = 0; period < 20; period++) begin
      period_dbm(dbm);
      $display("wake_dbm_%0d = %.4f", period, dbm);
    end

    // the transistor bench's windows, the last five periods of each level
    level_dbm(T_LEVEL_NS, settled_dbm);
    $display("pout_dbm = %.4f", settled_dbm);
    $display("de_pct = %.4f", de_pct);
    $display("wake_ns = %.3f", wake_at - T_EN_NS);
    for (int level = 1; level < 4; level++) begin
      level_dbm(T_LEVEL_NS + level * T_STEP_NS, dbm);
      $display("pout_dbm_%0d = %.4f", level, dbm);
    end

    if (T_OFF_NS > 0.0) begin
      @(negedge bias_en);
      for (int period = 0; period < 36; period++) begin
        period_dbm(dbm);
        $display("stop_dbm_%0d = %.4f", period, dbm);
      end
    end
    $finish;
  end

endmodule
