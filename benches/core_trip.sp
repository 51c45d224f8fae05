* core_trip: trip points of the core alone, its bias lines from bench references
.include ../cells/core.sp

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

* sense nodes, differential ramp about 0 V behind 1 kOhm
.param c0=0 c1=0 c2=1 c3=0
vpr SR 0 pwl(0 -0.33 1.2u 1.2)
vpd SD 0 pwl(0 0.33 1.2u -1.2)
rsr SR SENSE_R 1k
rsd SD SENSE_D 1k

* trim code 7 on static lines, gate driver low, DANODE on SENSE_D as through the dummy's MN
vtrim0 T0 0 {vdd33}
vtrim0b T0B 0 0
vtrim1 T1 0 {vdd33}
vtrim1b T1B 0 0
vtrim2 T2 0 {vdd33}
vtrim2b T2B 0 0
vtrim3 T3 0 0
vtrim3b T3B 0 {vdd33}

* threshold code and the core
vt0 TH0 0 {c0*vdd}
vt1 TH1 0 {c1*vdd}
vt2 TH2 0 {c2*vdd}
vt3 TH3 0 {c3*vdd}
xcore 0 SENSE_D SENSE_R SENSE_D T0 T0B T1 T1B T2 T2B T3 T3B TH0 TH1 TH2 TH3 DET PB33 NB PB12 VDD VDD33 0 core

* DET load
xflag FLAG DET FLAGB VDD 0 sg13g2_nor2_1
vflagb FLAGB 0 0
xbuf DETB DET VDD 0 sg13g2_buf_1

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
