* cascode bias of the level shifters and the quench path
.subckt shift_bias BIAS BIASQ VDD33 VSS

* shifter cascodes, 0.45 VDD33
xrtop VDD33 BIAS VSS rppd w=0.5u l=582u             $ about 6 uA, BIAS settles within 30 ns of the supply ramp
xrbot BIAS VSS VSS rppd w=0.5u l=476u               $ 0.45 VDD33 keeps the lv drains under 1.32 V

* quench cascodes, 0.42 VDD33, a string of their own
* The lifted cascode gates rest at BIASQ through 200 kOhm with 0.6 pF between them, which
* would hold a shared string off its level for hundreds of ns after power-up and move the
* gate edge by up to 80 ps over the first gates at ss_hot.
xrtopq VDD33 BIASQ VSS rppd w=0.5u l=1052u          $ about 3.5 uA
xrbotq BIASQ VSS VSS rppd w=0.5u l=761u             $ 0.42 VDD33, the lv drains' lift stays under 1.32 V
.ends
