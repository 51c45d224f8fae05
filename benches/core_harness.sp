* core harness for the trip-point benches: sense ramps, static trim and threshold lines, DET load
* The deck supplies VDD, VDD33 and the bias lines PB33, NB and PB12.
.include ../cells/core.sp

* sense nodes, differential ramp about 0 V behind 1 kOhm
* Each side's 90 Ohm sense resistor takes 0.0826 of its source, so the default ramp runs the
* difference from -55 to +198 mV at 0.21 mV/ns. vshift steps SENSE_R down between codes of a
* stepped run and rests at 0 otherwise.
.param c0=0 c1=0 c2=0 c3=0 c4=0 c5=0
.param ramp_low=-0.33 ramp_high=1.2 ramp_time=1.2u
vpr SR0 0 pwl(0 {ramp_low} {ramp_time} {ramp_high})
vshift SR SR0 0
vpd SD 0 pwl(0 {-ramp_low} {ramp_time} {-ramp_high})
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
vt4 TH4 0 {c4*vdd}
vt5 TH5 0 {c5*vdd}
xcore 0 SENSE_D SENSE_R SENSE_D T0 T0B T1 T1B T2 T2B T3 T3B TH0 TH1 TH2 TH3 TH4 TH5 DET PB33 NB PB12 VDD VDD33 0 core

* DET load, and half the supply for the decks' stop conditions
xflag FLAG DET FLAGB VDD 0 sg13g2_nor2_1
vflagb FLAGB 0 0
xbuf DETB DET VDD 0 sg13g2_buf_1
vhalf HALF 0 {vdd/2}
