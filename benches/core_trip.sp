* core_trip: trip points of the core alone, its bias lines from bench references
.include core_harness.sp

vdd VDD 0 {vdd}
vdd33 VDD33 0 {vdd33}

* bias references, each one unit of the device that it biases, at the bias block's currents
ipb33 PB33 0 20u
xpb33 PB33 PB33 VDD33 VDD33 sg13_hv_pmos w=4u l=1.5u
inb VDD NB 24.5u
xnb1 NB NB 0 0 sg13_lv_nmos w=2u l=4u
xnb2 NB NB 0 0 sg13_lv_nmos w=2u l=4u
ipb12 PB12 0 36.75u
xpb12 PB12 PB12 VDD VDD sg13_lv_pmos w=4u l=0.5u
cpb33 PB33 VDD33 1p
cnb NB 0 1p
cpb12 PB12 VDD 1p

* Each code's trip is the sense difference where DET crosses half the supply. Every measure
* has a name of its own, so a code whose DET never rises leaves its figure undefined and the
* run fails rather than reporting an older value.
.control

* code 4
reset
tran 0.5n 1.2u
let half = v(vdd)[0]/2
meas tran ir4 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id4 find v(SENSE_D) when v(DET)=$&half rise=1
let trip_mv = 1000*(ir4-id4)
echo "trip_mv = $&trip_mv"

* code 1
alterparam c0=1
alterparam c2=0
reset
tran 0.5n 1.2u
let half = v(vdd)[0]/2
meas tran ir1 find v(SENSE_R) when v(DET)=$&half rise=1
meas tran id1 find v(SENSE_D) when v(DET)=$&half rise=1
let trip_code1_mv = 1000*(ir1-id1)
echo "trip_code1_mv = $&trip_code1_mv"

* code 15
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
