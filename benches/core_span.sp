* core_span: trip points of the core alone at code 1 and code 63, its bias lines from bench references
.include core_harness.sp
.include core_references.sp

vdd VDD 0 {vdd}
vdd33 VDD33 0 {vdd33}

* Each trip is the sense difference where DET crosses half the supply, on a ramp at the
* 0.21 mV/ns of the full ramp around where the code trips. Every measure has a name of its own,
* so a DET that never rises leaves its figure undefined and the run fails.
.control

* code 1, difference from -20 to 40 mV
alterparam c0=1
alterparam ramp_low=-0.121
alterparam ramp_high=0.242
alterparam ramp_time=0.285u
reset
tran 0.5n 0.285u
let half = v(vdd)[0]/2
meas tran ir1 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id1 find v(SENSE_D) when v(DET)=$&half rise=1
let trip_code1_mv = 1000*(ir1-id1)
echo "trip_code1_mv = $&trip_code1_mv"

* code 63, difference from 60 to 260 mV
alterparam c1=1
alterparam c2=1
alterparam c3=1
alterparam c4=1
alterparam c5=1
alterparam ramp_low=0.363
alterparam ramp_high=1.574
alterparam ramp_time=0.95u
reset
tran 0.5n 0.95u
let half = v(vdd)[0]/2
meas tran ir63 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id63 find v(SENSE_D) when v(DET)=$&half rise=1
let trip_code63_mv = 1000*(ir63-id63)
echo "trip_code63_mv = $&trip_code63_mv"
.endc
.end
