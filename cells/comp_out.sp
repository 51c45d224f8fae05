* comparator output stage, lv pmos pair with mirrored current comparison
.subckt comp_out OUTR OUTD DET PB12 VDD VSS

* tail
xmt CS PB12 VDD VDD sg13_lv_pmos w=4u l=0.5u m=8 $ 8 bias units, about 160 uA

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

* half-scale replica of the C branch, so Y switches where Z balances at every corner
xpy Y Z VDD VDD sg13_lv_pmos w=3u l=0.35u $ half of xpc
xny Y B VSS VSS sg13_lv_nmos w=1.5u l=0.35u $ half of xnb

* output inverter
xn3 DET Y VSS VSS sg13_lv_nmos w=1u l=0.13u $ drives a nor2_1 and a buf_1 input
xp3 DET Y VDD VDD sg13_lv_pmos w=2u l=0.13u $ rising edge matters
.ends
