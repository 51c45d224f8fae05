* comparator output stage, lv pmos pair with mirrored current comparison
.subckt comp_out OUTR OUTD DET PB12 VDD VSS

* tail
xmt CS PB12 VDD VDD sg13_lv_pmos w=4u l=0.5u m=10 $ 10 bias units, about 230 uA, slews Z faster

* pair, wells tied to the common source to lower vth at 1.08 V
xmr B OUTR CS CS sg13_lv_pmos w=12u l=0.3u ng=4 $ near weak inversion, high gm
xmd A OUTD CS CS sg13_lv_pmos w=12u l=0.3u ng=4 $ near weak inversion, high gm

* diode loads
xnb B B VSS VSS sg13_lv_nmos w=3u l=0.35u $ area against speed at the diode poles
xna A A VSS VSS sg13_lv_nmos w=3u l=0.35u

* current comparison at Z, pull-up from the OUTR side, pull-down from the OUTD side
xnc C B VSS VSS sg13_lv_nmos w=3u l=0.35u $ 1:1 with xnb
xpc C C VDD VDD sg13_lv_pmos w=6u l=0.35u $ 1:1 with xpz
xpz Z C VDD VDD sg13_lv_pmos w=6u l=0.35u
xnz Z A VSS VSS sg13_lv_nmos w=3u l=0.35u $ 1:1 with xna

* Y stage, pull-up at a quarter of the C branch
* Z rests near ground, and its climb towards balance is most of the delay at small overdrive.
* The weak pull-up lets Y switch early on that climb, and bias trims out the 5 mV offset it adds.
xpy Y Z VDD VDD sg13_lv_pmos w=1.5u l=0.35u $ quarter of xpc, trips early on the Z ramp
xny Y B VSS VSS sg13_lv_nmos w=1.5u l=0.35u $ half of xnb

* output inverter
xn3 DET Y VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives a nor2_1 and a buf_1 input
xp3 DET Y VDD VDD sg13_lv_pmos w=2u l=0.13u $ rising edge matters
.ends
