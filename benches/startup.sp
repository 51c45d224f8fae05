* bias start-up from both supplies ramping
vdd VDD 0 pwl(0 0 0.1u 0 1.1u {vdd})
vdd33 VDD33 0 pwl(0 0 0.1u 0 1.1u {vdd33})
xb PB33 NB PB12 VDD VDD33 0 bias

* comparator as the bias load, code 4
vin VDDI 0 0
vh33 VH33 VDD33 0
vh12 VH12 VDD 0
xsr INR 0 sense_res
xsd IND 0 sense_res
xi INR IND OUTR OUTD 0 0 VDD 0 PB33 NB VDD VH33 0 comp_in
xo OUTR OUTD DET PB12 VH12 0 comp_out

* sample mirrors on the bias lines
xp PS PB33 VDD33 VDD33 sg13_hv_pmos w=4u l=1.5u
vps PS 0 1.5
xn NS NB 0 0 sg13_lv_nmos w=2u l=4u
vns VDD NS 0
xq QS PB12 VDD VDD sg13_lv_pmos w=4u l=0.5u
vqs QS 0 0.5

.control
tran 1n 5u
let last = length(time) - 1
let v33 = v(VDD33)[last]
let v33_90 = 0.9*v33
meas tran t90 when v(VDD33)=$&v33_90 rise=1
let e1 = abs(i(vh33)/i(vh33)[last] - 1)
let e2 = abs(i(vh12)/i(vh12)[last] - 1)
let e3 = abs(i(vps)/i(vps)[last] - 1)
let e4 = abs(i(vns)/i(vns)[last] - 1)
let e5 = abs(i(vqs)/i(vqs)[last] - 1)
meas tran s1 when e1=0.05 cross=last
meas tran s2 when e2=0.05 cross=last
meas tran s3 when e3=0.05 cross=last
meas tran s4 when e4=0.05 cross=last
meas tran s5 when e5=0.05 cross=last
let settle = max(vecmax(s1), vecmax(s2))
let settle = max(settle, max(s3, max(s4, s5)))
let settle_ns = 1e9*(settle - t90)
echo "settle_ns = $&settle_ns"
.endc
.end
