* comparator trip point and threshold codes, on the core with its bias
.include core_harness.sp

vdd VDD 0 {vdd}
vdd33 VDD33 0 {vdd33}
xb PB33 NB PB12 VDD VDD33 0 bias

.control

* code 2
alterparam c0=0
alterparam c1=1
alterparam c2=0
alterparam c3=0
reset
tran 0.5n 1.2u
let half = v(vdd)[0]/2
meas tran ir2 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id2 find v(SENSE_D) when v(DET)=$&half rise=1
meas tran or2 find v(xcore.outr) when v(DET)=$&half rise=1
meas tran od2 find v(xcore.outd) when v(DET)=$&half rise=1
let trip_code2_mv = 1000*(ir2-id2)
let outr_trip_code2 = or2
let outd_trip_code2 = od2
echo "trip_code2_mv = $&trip_code2_mv"
echo "outr_trip_code2 = $&outr_trip_code2"
echo "outd_trip_code2 = $&outd_trip_code2"

* code 4
alterparam c0=0
alterparam c1=0
alterparam c2=1
alterparam c3=0
reset
tran 0.5n 1.2u
let half = v(vdd)[0]/2
meas tran ir4 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id4 find v(SENSE_D) when v(DET)=$&half rise=1
meas tran or4 find v(xcore.outr) when v(DET)=$&half rise=1
meas tran od4 find v(xcore.outd) when v(DET)=$&half rise=1
let trip_mv = 1000*(ir4-id4)
let outr_trip_code4 = or4
let outd_trip_code4 = od4
echo "trip_mv = $&trip_mv"
echo "outr_trip_code4 = $&outr_trip_code4"
echo "outd_trip_code4 = $&outd_trip_code4"

* code 10
alterparam c0=0
alterparam c1=1
alterparam c2=0
alterparam c3=1
reset
tran 0.5n 1.2u
let half = v(vdd)[0]/2
meas tran ir10 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id10 find v(SENSE_D) when v(DET)=$&half rise=1
meas tran or10 find v(xcore.outr) when v(DET)=$&half rise=1
meas tran od10 find v(xcore.outd) when v(DET)=$&half rise=1
let trip_code10_mv = 1000*(ir10-id10)
let outr_trip_code10 = or10
let outd_trip_code10 = od10
echo "trip_code10_mv = $&trip_code10_mv"
echo "outr_trip_code10 = $&outr_trip_code10"
echo "outd_trip_code10 = $&outd_trip_code10"

* code 1
alterparam c0=1
alterparam c1=0
alterparam c2=0
alterparam c3=0
reset
tran 0.5n 1.2u
let half = v(vdd)[0]/2
meas tran ir1 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id1 find v(SENSE_D) when v(DET)=$&half rise=1
let trip_code1_mv = 1000*(ir1-id1)
echo "trip_code1_mv = $&trip_code1_mv"

* code 15
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
reset
tran 0.5n 1.2u
let half = v(vdd)[0]/2
meas tran ir15 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id15 find v(SENSE_D) when v(DET)=$&half rise=1
let trip_code15_mv = 1000*(ir15-id15)
echo "trip_code15_mv = $&trip_code15_mv"
.endc
.end
