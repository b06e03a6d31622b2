Goolark saves case: the stress measure reads the core's ground, which this deck does not save
.control
save v(xpa.d) v(xpa.g)
tran 5p 10n
.endc
.include ../../benches/measure_stress.inc
.end
