* comparator input stage, hv pmos pair with resistor loads
.subckt comp_in INR IND OUTR OUTD TH0 TH1 TH2 TH3 TH4 TH5 PB33 NB VDD VDD33 VSS

* tail
xmt CS PB33 VDD33 VDD33 sg13_hv_pmos w=4u l=1.5u m=18 $ 18 bias units, about 340 uA

* pair, wells on VDD33
xmr OUTR INR CS VDD33 sg13_hv_pmos w=80u l=0.75u ng=16 $ 60 um2 for offset, gm about 0.9 mS
xmd OUTD IND CS VDD33 sg13_hv_pmos w=80u l=0.75u ng=16 $ 60 um2 for offset, gm about 0.9 mS

* loads
xrr OUTR VSS VSS rppd w=4u l=32u $ about 2.1 kOhm, low enough that comp_out keeps its current at 1.08 V
xrd OUTD VSS VSS rppd w=4u l=32u $ wide for matching

* threshold units on NB, about 2.6 mV a code at tt
* The pedestal and bits 2 to 5 are 2/4 um units like the NB reference. Bits 0 and 1 are one
* device each, a quarter and a half of the unit's width.
xup SP NB VSS VSS sg13_lv_nmos w=2u l=4u $ pedestal of four codes, lifts code 1 above comp_out's offset
xu0 S0 NB VSS VSS sg13_lv_nmos w=0.5u l=4u $ quarter width for one code
xu1 S1 NB VSS VSS sg13_lv_nmos w=1u l=4u $ half width for two codes
xu2a S2 NB VSS VSS sg13_lv_nmos w=2u l=4u $ 2x4 um for matching, four codes a unit
xu3a S3 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu3b S3 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu4a S4 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu4b S4 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu4c S4 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu4d S4 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu5a S5 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu5b S5 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu5c S5 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu5d S5 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu5e S5 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu5f S5 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu5g S5 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu5h S5 NB VSS VSS sg13_lv_nmos w=2u l=4u

* threshold switches, each group steered between OUTD and VDD, the pedestal always on
* An idle unit still carries its current into VDD, so no source node floats. A bare
* switch left the operating point without a solution at ss_cold.
xsp OUTD VDD SP VSS sg13_lv_nmos w=0.5u l=0.13u $ on for good, so the pedestal sees the drain voltage of the other units
xs0 OUTD TH0 S0 VSS sg13_lv_nmos w=0.3u l=0.13u $ 0.5 um a unit, 0.3 um at least
xs1 OUTD TH1 S1 VSS sg13_lv_nmos w=0.3u l=0.13u
xs2 OUTD TH2 S2 VSS sg13_lv_nmos w=0.5u l=0.13u
xs3 OUTD TH3 S3 VSS sg13_lv_nmos w=1u l=0.13u
xs4 OUTD TH4 S4 VSS sg13_lv_nmos w=2u l=0.13u
xs5 OUTD TH5 S5 VSS sg13_lv_nmos w=4u l=0.13u
xd0 VDD TB0 S0 VSS sg13_lv_nmos w=0.3u l=0.13u $ as xs0
xd1 VDD TB1 S1 VSS sg13_lv_nmos w=0.3u l=0.13u
xd2 VDD TB2 S2 VSS sg13_lv_nmos w=0.5u l=0.13u
xd3 VDD TB3 S3 VSS sg13_lv_nmos w=1u l=0.13u
xd4 VDD TB4 S4 VSS sg13_lv_nmos w=2u l=0.13u
xd5 VDD TB5 S5 VSS sg13_lv_nmos w=4u l=0.13u

* off twins of the switches on OUTR, gates at VSS
xrp OUTR VSS SP VSS sg13_lv_nmos w=0.5u l=0.13u $ source on SP like xsp, so OUTR sees the same
xr0 OUTR VSS S0 VSS sg13_lv_nmos w=0.3u l=0.13u $ S follows OUTD or sits near VDD, so the grounded gate keeps it off
xr1 OUTR VSS S1 VSS sg13_lv_nmos w=0.3u l=0.13u
xr2 OUTR VSS S2 VSS sg13_lv_nmos w=0.5u l=0.13u
xr3 OUTR VSS S3 VSS sg13_lv_nmos w=1u l=0.13u
xr4 OUTR VSS S4 VSS sg13_lv_nmos w=2u l=0.13u
xr5 OUTR VSS S5 VSS sg13_lv_nmos w=4u l=0.13u

* code inverters, static
xip0 TB0 TH0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, static
xin0 TB0 TH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, static
xip1 TB1 TH1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xin1 TB1 TH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xip2 TB2 TH2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xin2 TB2 TH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xip3 TB3 TH3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xin3 TB3 TH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xip4 TB4 TH4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xin4 TB4 TH4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xip5 TB5 TH5 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xin5 TB5 TH5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
