* cascode bias of the level shifters and the quench path
.subckt shift_bias BIAS BIASQ VDD33 VSS
xrtop VDD33 BIAS VSS rppd w=0.5u l=363u             $ one string for all shifters, about 10 uA
xrmid BIAS BIASQ VSS rppd w=0.5u l=20u              $ BIASQ at 0.42 VDD33, for the lifted cascodes
xrbot BIASQ VSS VSS rppd w=0.5u l=277u              $ BIAS at 0.45 VDD33 keeps the lv drains under 1.32 V
.ends
