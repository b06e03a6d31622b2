* Lumped inductor for the off-chip and top-metal coils
.subckt ind_q10 a b l=1n rdc=1m
L1 a mid {l}
* Q of 10 at 900 MHz as a parallel loss
R1 a mid {10*2*3.14159265*900e6*l}
R2 mid b {rdc}
.ends ind_q10
