// Typical fit of make model (doc/runs/model.md, commit 0b7fd29): the model's defaults
`ifndef PA_MODEL_TYPICAL
`define PA_MODEL_TYPICAL

`define PA_K_POUT        0.6473
`define PA_N_POUT        1.927
`define PA_TC_POUT_PER_C -1.002e-3
`define PA_DE_REF_PCT    59.66
`define PA_N_DE          -0.060
`define PA_TC_DE_PER_C   -4.81e-4
`define PA_T_RISE_NS     -2.08
`define PA_TAU_RISE_NS   5.40
`define PA_T_FADE_NS     15.5
`define PA_TAU_FADE_NS   4.70

`endif
