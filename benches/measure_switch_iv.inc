* Switch current at the class-E budget's drain voltages
.control
let id_a = -i(vd)
meas dc id_100mv find id_a at=0.1
meas dc id_200mv find id_a at=0.2
let id_100mv_ma = 1e3*id_100mv
let id_200mv_ma = 1e3*id_200mv
let ron_ohm = 0.1/id_100mv
print id_100mv_ma id_200mv_ma ron_ohm
.endc
