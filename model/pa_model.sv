// Real-number model of the Goolark PA: output power and drain efficiency
// against VDDPA and temperature, keyed by the sequencer's own RTL. The settled
// power is the ideal class-E power 0.577 VDDPA^2 / R scaled by an efficiency
// term, fitted from transistor runs as a power law in VDDPA and a linear term
// in temperature. The output amplitude rises as a delayed exponential once
// DRV_EN is set and fades as one once BIAS_EN falls.
`timescale 1ns / 1ps
`include "pa_model_typical.svh"

module pa_model #(
  parameter int  SETTLE_EDGES  = 1,

  // Settled output power
  // The defaults are the typical fit of make model (pa_model_typical.svh), with
  // the temperature terms from its runs at -40, 27 and 85 C. A negative
  // T_RISE_NS means that the first carrier periods after DRV_EN already give
  // about a third of the settled amplitude.
  parameter real R_LOAD_OHM    = 15.0,                // class-E load at the drain
  parameter real V_REF_V       = 0.9,                 // supply of the fit's reference point
  parameter real T_REF_C       = 27.0,                // temperature of the fit's reference point
  parameter real K_POUT        = `PA_K_POUT,          // Pout over 0.577 V^2/R at V_REF_V, T_REF_C
  parameter real N_POUT        = `PA_N_POUT,          // Pout grows as VDDPA^N_POUT
  parameter real TC_POUT_PER_C = `PA_TC_POUT_PER_C,   // relative change of K_POUT per kelvin

  // Drain efficiency
  parameter real DE_REF_PCT    = `PA_DE_REF_PCT,      // at V_REF_V, T_REF_C
  parameter real N_DE          = `PA_N_DE,            // efficiency grows as VDDPA^N_DE
  parameter real TC_DE_PER_C   = `PA_TC_DE_PER_C,     // relative change of DE_REF_PCT per kelvin

  // Envelope
  parameter real T_RISE_NS     = `PA_T_RISE_NS,       // start of the rise after DRV_EN is set
  parameter real TAU_RISE_NS   = `PA_TAU_RISE_NS,     // amplitude time constant at wake-up
  parameter real T_FADE_NS     = `PA_T_FADE_NS,       // BIAS_EN fall to the start of the fade
  parameter real TAU_FADE_NS   = `PA_TAU_FADE_NS,     // amplitude time constant at the stop
  parameter real STEP_NS       = 0.05                 // evaluation step
) (
  input  logic CLK,
  input  logic EN,
  input  logic RST_N,
  input  real  VDDPA_V,
  input  real  TEMP_C,
  output logic BIAS_EN,
  output logic DRV_EN,
  output real  POUT_MW,
  output real  POUT_DBM,
  output real  DE_PCT
);

  localparam real CLASS_E = 0.577;
  localparam real FLOOR_MW = 1.0e-9;

  pa_seq #(.SETTLE_EDGES(SETTLE_EDGES)) seq (
    .CLK(CLK), .EN(EN), .RST_N(RST_N), .BIAS_EN(BIAS_EN), .DRV_EN(DRV_EN)
  );

  // Settled power and efficiency
  function automatic real settled_mw(real vdd, real temp);
    real k;
    if (vdd <= 0.0) return 0.0;
    k = K_POUT * (1.0 + TC_POUT_PER_C * (temp - T_REF_C)) * (vdd / V_REF_V) ** (N_POUT - 2.0);
    return 1.0e3 * k * CLASS_E * vdd * vdd / R_LOAD_OHM;
  endfunction

  function automatic real settled_de(real vdd, real temp);
    if (vdd <= 0.0) return 0.0;
    return DE_REF_PCT * (1.0 + TC_DE_PER_C * (temp - T_REF_C)) * (vdd / V_REF_V) ** N_DE;
  endfunction

  // Envelope edges
  // The fade starts from the amplitude reached when BIAS_EN fell, so a stop
  // during wake-up fades from where the rise had got to.
  realtime drive_on_ns = -1.0;
  realtime bias_off_ns = -1.0;
  real amplitude_at_off = 0.0;

  always @(posedge DRV_EN) drive_on_ns = $realtime;

  always @(negedge BIAS_EN) begin
    bias_off_ns = $realtime;
    amplitude_at_off = rise(bias_off_ns);
  end

  function automatic real rise(realtime now);
    real t;
    if (drive_on_ns < 0.0) return 0.0;
    t = now - drive_on_ns - T_RISE_NS;
    return (t <= 0.0) ? 0.0 : 1.0 - $exp(-t / TAU_RISE_NS);
  endfunction

  function automatic real amplitude(realtime now);
    real t;
    if (DRV_EN !== 1'b1) return 0.0;
    if (BIAS_EN === 1'b1) return rise(now);
    t = now - bias_off_ns - T_FADE_NS;
    return (t <= 0.0) ? amplitude_at_off : amplitude_at_off * $exp(-t / TAU_FADE_NS);
  endfunction

  // Output
  real a;
  initial begin
    POUT_MW = 0.0;
    POUT_DBM = 10.0 * $log10(FLOOR_MW);
    DE_PCT = 0.0;
    forever begin
      #(STEP_NS);
      a = amplitude($realtime);
      POUT_MW = a * a * settled_mw(VDDPA_V, TEMP_C);
      POUT_DBM = 10.0 * $log10(POUT_MW + FLOOR_MW);
      DE_PCT = (a > 0.0) ? settled_de(VDDPA_V, TEMP_C) : 0.0;
    end
  end

endmodule
