* core_trip: trip point of the core alone at the 40 mV code, its bias lines from bench references
.include core_harness.sp
.include core_references.sp

vdd VDD 0 {vdd}
vdd33 VDD33 0 {vdd33}

* The trip is the sense difference where DET crosses half the supply, on a ramp from 0 to
* 100 mV at 0.21 mV/ns. A DET that never rises leaves the measures undefined and fails the run.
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
let trip_mv = 1000*(ir15-id15)
echo "trip_mv = $&trip_mv"
.endc
.end
