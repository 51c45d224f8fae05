* dummy anode capacitor with 4-bit binary trim
* Every unit hangs on DANODE for good; a code bit moves its units' lower plates between
* GDRV (driven) and VSS, so DANODE sees the same total capacitance at every code.
.subckt trim_cap GDRV DANODE T0 T0B T1 T1B T2 T2B T3 T3B VDD33 VSS

* base, 24 units of 4.71 fF (113.0 fF), each its own instance so that every unit draws its
* own mismatch, as the drawn units do. With 24 the best codes of a SPAD at -12 % and +12 %
* lie in 2 to 13 at the four corners (spread bench), two codes in hand at either end; with
* 25 the slew-limited gate edge put them in 0 to 12.
xb0 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb1 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb2 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb3 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb4 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb5 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb6 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb7 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb8 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb9 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb10 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb11 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb12 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb13 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb14 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb15 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb16 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb17 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb18 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb19 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb20 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb21 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb22 DANODE GDRV cap_cmim w=1.72u l=1.72u
xb23 DANODE GDRV cap_cmim w=1.72u l=1.72u

* fixed load, evens the two anodes' totals; 6 units (28.3 fF). The units taken from the base
* sit here, so DANODE's total is what it was with 26 and 4.
xf0 DANODE VSS cap_cmim w=1.72u l=1.72u
xf1 DANODE VSS cap_cmim w=1.72u l=1.72u
xf2 DANODE VSS cap_cmim w=1.72u l=1.72u
xf3 DANODE VSS cap_cmim w=1.72u l=1.72u
xf4 DANODE VSS cap_cmim w=1.72u l=1.72u
xf5 DANODE VSS cap_cmim w=1.72u l=1.72u

* bit 0, one 4.7 fF unit (3 % of the driven capacitance)
xu0a DANODE p0 cap_cmim w=1.72u l=1.72u
xn0 GDRV T0 p0 VSS sg13_hv_nmos w=2.4u l=0.45u
xp0 GDRV T0B p0 VDD33 sg13_hv_pmos w=4.8u l=0.4u
xg0 p0 T0B VSS VSS sg13_hv_nmos w=0.6u l=0.45u

* bit 1, two units; switches scale with the units, so every edge lags GDRV by under 5 ps
xu1a DANODE p1 cap_cmim w=1.72u l=1.72u
xu1b DANODE p1 cap_cmim w=1.72u l=1.72u
xn1 GDRV T1 p1 VSS sg13_hv_nmos w=4.8u l=0.45u
xp1 GDRV T1B p1 VDD33 sg13_hv_pmos w=9.6u l=0.4u
xg1 p1 T1B VSS VSS sg13_hv_nmos w=1.2u l=0.45u

* bit 2, four units
xu2a DANODE p2 cap_cmim w=1.72u l=1.72u
xu2b DANODE p2 cap_cmim w=1.72u l=1.72u
xu2c DANODE p2 cap_cmim w=1.72u l=1.72u
xu2d DANODE p2 cap_cmim w=1.72u l=1.72u
xn2 GDRV T2 p2 VSS sg13_hv_nmos w=9.6u l=0.45u
xp2 GDRV T2B p2 VDD33 sg13_hv_pmos w=19.2u l=0.4u
xg2 p2 T2B VSS VSS sg13_hv_nmos w=2.4u l=0.45u

* bit 3, eight units
xu3a DANODE p3 cap_cmim w=1.72u l=1.72u
xu3b DANODE p3 cap_cmim w=1.72u l=1.72u
xu3c DANODE p3 cap_cmim w=1.72u l=1.72u
xu3d DANODE p3 cap_cmim w=1.72u l=1.72u
xu3e DANODE p3 cap_cmim w=1.72u l=1.72u
xu3f DANODE p3 cap_cmim w=1.72u l=1.72u
xu3g DANODE p3 cap_cmim w=1.72u l=1.72u
xu3h DANODE p3 cap_cmim w=1.72u l=1.72u
xn3 GDRV T3 p3 VSS sg13_hv_nmos w=19.2u l=0.45u
xp3 GDRV T3B p3 VDD33 sg13_hv_pmos w=38.4u l=0.4u
xg3 p3 T3B VSS VSS sg13_hv_nmos w=4.8u l=0.45u
.ends
