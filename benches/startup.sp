* bias start-up from both supplies ramping, with the core as its load
.include ../cells/core.sp

vdd VDD 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdd33 VDD33 0 pwl(0 0 0.1u 0 1.1u {vdd33})
xb PB33 NB PB12 VDD VDD33 0 bias

* core as the bias load, threshold code 15, trim code 7, gate driver low
vtail VTAIL VDD33 0
vout VOUT VDD 0
xcore 0 SENSE_D SENSE_R SENSE_D VDD33 0 VDD33 0 VDD33 0 0 VDD33 VDD VDD VDD VDD 0 0 DET PB33 NB PB12 VOUT VTAIL 0 core

* sample mirrors on the bias lines
xp PS PB33 VDD33 VDD33 sg13_hv_pmos w=4u l=1.5u
vpb33 PS 0 1.5
xn NS NB 0 0 sg13_lv_nmos w=2u l=4u
vnb VDD NS 0
xq QS PB12 VDD VDD sg13_lv_pmos w=4u l=0.5u
vpb12 QS 0 0.5

.control
tran 1n 5u
let last = length(time) - 1
let level = 0.9*v(VDD33)[last]
meas tran t90 when v(VDD33)=$&level rise=1

* last entry into the 5 % band of each current
let error_tail = abs(i(vtail)/i(vtail)[last] - 1)
let error_out = abs(i(vout)/i(vout)[last] - 1)
let error_pb33 = abs(i(vpb33)/i(vpb33)[last] - 1)
let error_nb = abs(i(vnb)/i(vnb)[last] - 1)
let error_pb12 = abs(i(vpb12)/i(vpb12)[last] - 1)
meas tran settle_tail when error_tail=0.05 cross=last
meas tran settle_out when error_out=0.05 cross=last
meas tran settle_pb33 when error_pb33=0.05 cross=last
meas tran settle_nb when error_nb=0.05 cross=last
meas tran settle_pb12 when error_pb12=0.05 cross=last
let settle = max(settle_tail, max(settle_out, max(settle_pb33, max(settle_nb, settle_pb12))))
let settle_ns = 1e9*(settle - t90)
echo "settle_ns = $&settle_ns"
.endc
.end
