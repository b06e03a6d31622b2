* Low-pass L-match to the 50 ohm port, with a 1.8 GHz trap

.subckt pa_match IN RFOUT VSS
* Lm 2 nH series arm
XLM IN RFOUT ind_q10 l=2n
* Cm 0.5 pF: the trap looks like 5.2 pF at 900 MHz and carries most of the shunt arm
XCM RFOUT VSS cap_cmim w=18.2u l=18.2u
* trap, 2 nH with 3.9 pF, series resonant at 1.8 GHz
XLT RFOUT NT ind_q10 l=2n
XCT NT VSS cap_cmim w=50.9u l=50.9u
.ends pa_match
