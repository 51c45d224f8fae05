* comparator trip point at the 40 mV code, on the core with its bias
.include core_harness.sp

vdd VDD 0 {vdd}
vdd33 VDD33 0 {vdd33}
xb PB33 NB PB12 VDD VDD33 0 bias

* Code 15 trips nearest 40 mV at tt on the extracted core. The ramp runs the difference from
* 0 to 100 mV at the 0.21 mV/ns of the full ramp, and each measure has a name of its own, so a
* DET that never rises leaves its figure undefined and the run fails.
.control
alterparam c0=1
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam ramp_low=0
alterparam ramp_high=0.605
alterparam ramp_time=0.475u
reset
tran 0.5n 0.475u
let half = v(vdd)[0]/2
meas tran ir15 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id15 find v(SENSE_D) when v(DET)=$&half rise=1
meas tran or15 find v(xcore.outr) when v(DET)=$&half rise=1
meas tran od15 find v(xcore.outd) when v(DET)=$&half rise=1
let trip_mv = 1000*(ir15-id15)
let outr_trip_code15 = or15
let outd_trip_code15 = od15
echo "trip_mv = $&trip_mv"
echo "outr_trip_code15 = $&outr_trip_code15"
echo "outd_trip_code15 = $&outd_trip_code15"
.endc
.end
