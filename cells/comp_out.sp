* comparator output stage, lv pmos pair with mirrored current comparison
.subckt comp_out OUTR OUTD DET PB12 VDD VSS

* tail
xmt CS PB12 VDD VDD sg13_lv_pmos w=4u l=0.5u m=10 $ 10 bias units, about 290 uA at tt, in triode at ss_hot

* pair, wells tied to the common source to lower vth at 1.08 V
xmr B OUTR CS CS sg13_lv_pmos w=12u l=0.3u ng=4 $ near weak inversion, high gm
xmd A OUTD CS CS sg13_lv_pmos w=12u l=0.3u ng=4 $ near weak inversion, high gm

* diode loads
xnb B B VSS VSS sg13_lv_nmos w=3u l=0.25u $ short for the diode poles, long enough that Z's offset stays small
xna A A VSS VSS sg13_lv_nmos w=3u l=0.25u

* current comparison at Z, pull-up from the OUTR side, pull-down from the OUTD side
* The mirrors are short because their gate and drain capacitance, not their current, set how fast Z
* moves: with 6/0.35 um pmos the pole at C alone was near 200 ps at ss_hot.
xnc C B VSS VSS sg13_lv_nmos w=3u l=0.25u $ 1:1 with xnb
xpc C C VDD VDD sg13_lv_pmos w=2.5u l=0.15u $ small gates keep C fast, 0.15 um for matching
xpz Z C VDD VDD sg13_lv_pmos w=2.5u l=0.15u $ 1:1 with xpc
xnz Z A VSS VSS sg13_lv_nmos w=3u l=0.25u $ 1:1 with xna

* Y stage
* Y switches while Z is still below balance, so Z never has to climb all the way. The pull-up is
* 7/8 of xpc against a full copy of the B current, which trips early on the Z ramp, and the
* threshold's pedestal takes up the offset this adds.
xpy Y Z VDD VDD sg13_lv_pmos w=2.2u l=0.15u $ 7/8 of xpc
xny Y B VSS VSS sg13_lv_nmos w=3u l=0.25u $ 1:1 with xnb, about 120 uA at tt to drive Y

* output inverter
xn3 DET Y VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives the flag's NOR input and a buffer
xp3 DET Y VDD VDD sg13_lv_pmos w=2u l=0.13u $ rising edge matters
.ends
