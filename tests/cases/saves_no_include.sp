Goolark saves case: a measure include that does not exist
.control
save v(xpa.d)
tran 5p 10n
.endc
.include measure_none.inc
.end
