Goolark saves case: a deck with no save line
.control
tran 5p 10n
.endc
.include ../../benches/measure_stress.inc
.end
