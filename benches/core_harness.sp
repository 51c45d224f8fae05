* core harness for the trip-point benches: sense ramps, static trim and threshold lines, DET load
* The deck supplies VDD, VDD33 and the bias lines PB33, NB and PB12.
.include ../cells/core.sp

* sense nodes, differential ramp about 0 V behind 1 kOhm
.param c0=0 c1=0 c2=1 c3=0
vpr SR 0 pwl(0 -0.33 1.2u 1.2)
vpd SD 0 pwl(0 0.33 1.2u -1.2)
rsr SR SENSE_R 1k
rsd SD SENSE_D 1k

* trim code 7 on static lines, gate driver low
* DANODE is tied to SENSE_D, as through the dummy's quench MN while it conducts.
vtrim0 T0 0 {vdd33}
vtrim0b T0B 0 0
vtrim1 T1 0 {vdd33}
vtrim1b T1B 0 0
vtrim2 T2 0 {vdd33}
vtrim2b T2B 0 0
vtrim3 T3 0 0
vtrim3b T3B 0 {vdd33}

* threshold code and comparator
vt0 TH0 0 {c0*vdd}
vt1 TH1 0 {c1*vdd}
vt2 TH2 0 {c2*vdd}
vt3 TH3 0 {c3*vdd}
xcore 0 SENSE_D SENSE_R SENSE_D T0 T0B T1 T1B T2 T2B T3 T3B TH0 TH1 TH2 TH3 DET PB33 NB PB12 VDD VDD33 0 core

* DET load
xflag FLAG DET FLAGB VDD 0 sg13g2_nor2_1
vflagb FLAGB 0 0
xbuf DETB DET VDD 0 sg13g2_buf_1
