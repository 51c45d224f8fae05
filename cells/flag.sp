* detection flag and quench set
.subckt flag DET ARM PHOTON Q VDD VSS

* DET input, the gate load of one nor2_2 input
xdetp detb DET VDD VDD sg13_lv_pmos w=1.3u l=0.13u      $ trips low, so detb leads DET's half swing
xdetn detb DET VSS VSS sg13_lv_nmos w=2.4u l=0.13u      $ as xdetp

* quench set, DET while ARM is low
* Q drives the lv pull-downs and the cascode lift capacitors of the quench latch and of both
* quench cells, about 0.4 pF, so it comes from a three-stage taper. ARM enters through its
* own inverter at the second stage, which keeps the kicks of the timed edges off the ARM line.
xset0p set0 detb VDD VDD sg13_lv_pmos w=6u l=0.13u      $ set0 rise is the timed edge
xset0n set0 detb VSS VSS sg13_lv_nmos w=4u l=0.13u      $ short set0 overshoot as DET falls
xarmp armb ARM VDD VDD sg13_lv_pmos w=2u l=0.13u
xarmn armb ARM VSS VSS sg13_lv_nmos w=1u l=0.13u
xset1n1 set1 set0 s1m VSS sg13_lv_nmos w=12u l=0.13u ng=2 $ set1 fall is the timed edge
xset1n2 s1m armb VSS VSS sg13_lv_nmos w=12u l=0.13u ng=2  $ series pair
xset1p1 set1 set0 VDD VDD sg13_lv_pmos w=6u l=0.13u     $ set1 back up quickly as DET falls, so its kick below ground is short
xset1p2 set1 armb VDD VDD sg13_lv_pmos w=0.5u l=0.13u   $ small, set1's edges kick armb through it
xset2p Q set1 VDD VDD sg13_lv_pmos w=36u l=0.13u ng=4   $ Q rise is the timed edge
xset2n Q set1 VSS VSS sg13_lv_nmos w=8u l=0.13u ng=2

* PHOTON latch, reset-dominant, set from Q
* Each latch node carries a small capacitor, which keeps the kick of the other NOR's input
* edges within a few tens of mV of the rail and lets it die out well within 200 ps.
xset qb Q state VDD VSS sg13g2_nor2_1
xreset state ARM qb VDD VSS sg13g2_nor2_1
xcqb qb VSS cap_cmim w=2u l=2u
xcstate state VSS cap_cmim w=2u l=2u
xout PHOTON state VDD VSS sg13g2_buf_1
.ends
