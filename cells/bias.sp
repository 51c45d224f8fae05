* constant-gm bias for the comparator
.subckt bias PB33 NB PB12 VDD VDD33 VSS

* beta multiplier core, 4:1 pmos
xmp1 PB33 PB33 VDD33 VDD33 sg13_hv_pmos w=4u l=1.5u $ about 20 uA, same unit as the comp_in tail
xmp2 NG PB33 SR VDD33 sg13_hv_pmos w=4u l=1.5u m=4 $ 4x density step sets gm = 1/RB
xrb VDD33 SR VSS rppd w=1u l=52u $ about 14 kOhm, sets 20 uA
xmn1 PB33 NG VSS VSS sg13_hv_nmos w=4u l=2u $ long for a 1:1 mirror
xmn2 NG NG VSS VSS sg13_hv_nmos w=4u l=2u $ long for a 1:1 mirror

* lv nmos reference for the threshold units
xmp3 NB PB33 VDD33 VDD33 sg13_hv_pmos w=4.9u l=1.5u $ threshold unit reference, about 10 mV a unit (four codes) at tt
xmnb1 NB NB VSS VSS sg13_lv_nmos w=2u l=4u $ two threshold units
xmnb2 NB NB VSS VSS sg13_lv_nmos w=2u l=4u

* lv pmos reference for comp_out
xmnc PB12 NB VSS VSS sg13_lv_nmos w=2u l=4u m=3 $ 1.5 times the NB current, for comp_out speed on the extracted core
xmpb PB12 PB12 VDD VDD sg13_lv_pmos w=4u l=0.5u $ unit of the comp_out tail

* start-up
* While NG is low, the weak pull-up holds ST high and xms1 pulls PB33 down, so the
* core cannot rest at zero current. Once NG rises, xms3 pulls ST to ground and xms1 is off.
xms2 ST VSS VDD33 VDD33 sg13_hv_pmos w=0.4u l=20u $ about 2 uA pull-up
xms3 ST NG VSS VSS sg13_hv_nmos w=2u l=0.45u $ overrides the pull-up
xms1 PB33 ST VSS VSS sg13_hv_nmos w=0.5u l=1u $ kick, weak enough to release cleanly

* decoupling
xcp PB33 VDD33 cap_cmim w=10u l=10u $ 150 fF, holds the tail gate through gate edges
xcn NB VSS cap_cmim w=10u l=10u
.ends
