* comparator input stage, hv pmos pair with resistor loads
.subckt comp_in INR IND OUTR OUTD TH0 TH1 TH2 TH3 PB33 NB VDD VDD33 VSS

* tail
xmt CS PB33 VDD33 VDD33 sg13_hv_pmos w=4u l=1.5u m=18 $ 18 bias units, about 340 uA

* pair, wells on VDD33
xmr OUTR INR CS VDD33 sg13_hv_pmos w=80u l=0.75u ng=16 $ 60 um2 for offset, gm about 0.9 mS
xmd OUTD IND CS VDD33 sg13_hv_pmos w=80u l=0.75u ng=16 $ 60 um2 for offset, gm about 0.9 mS

* loads
xrr OUTR VSS VSS rppd w=4u l=37u $ about 2.4 kOhm, full switch below 1 V
xrd OUTD VSS VSS rppd w=4u l=37u $ wide for matching

* threshold units, 1 + 2 + 4 + 8, each 10 mV at tt
xu0a S0 NB VSS VSS sg13_lv_nmos w=2u l=4u $ 2x4 um for matching
xu1a S1 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu1b S1 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu2a S2 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu2b S2 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu2c S2 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu2d S2 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu3a S3 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu3b S3 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu3c S3 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu3d S3 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu3e S3 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu3f S3 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu3g S3 NB VSS VSS sg13_lv_nmos w=2u l=4u
xu3h S3 NB VSS VSS sg13_lv_nmos w=2u l=4u

* threshold switches, each unit steered between OUTD and VDD
* An idle unit still carries its current into VDD, so no source node floats. A bare
* switch left the operating point without a solution at ss_cold.
xs0 OUTD TH0 S0 VSS sg13_lv_nmos w=0.5u l=0.13u $ scaled with the bit weight
xs1 OUTD TH1 S1 VSS sg13_lv_nmos w=1u l=0.13u
xs2 OUTD TH2 S2 VSS sg13_lv_nmos w=2u l=0.13u
xs3 OUTD TH3 S3 VSS sg13_lv_nmos w=4u l=0.13u
xd0 VDD TB0 S0 VSS sg13_lv_nmos w=0.5u l=0.13u $ as xs0
xd1 VDD TB1 S1 VSS sg13_lv_nmos w=1u l=0.13u
xd2 VDD TB2 S2 VSS sg13_lv_nmos w=2u l=0.13u
xd3 VDD TB3 S3 VSS sg13_lv_nmos w=4u l=0.13u

* off twins of xs0..xs3 on OUTR, gates at VSS
xr0 OUTR VSS S0 VSS sg13_lv_nmos w=0.5u l=0.13u $ source on S0 like xs0, so a code step kicks both outputs alike
xr1 OUTR VSS S1 VSS sg13_lv_nmos w=1u l=0.13u $ S follows OUTD or sits near VDD, so the grounded gate keeps it off
xr2 OUTR VSS S2 VSS sg13_lv_nmos w=2u l=0.13u
xr3 OUTR VSS S3 VSS sg13_lv_nmos w=4u l=0.13u

* code inverters, static
xip0 TB0 TH0 VDD VDD sg13_lv_pmos w=0.5u l=0.13u $ minimum, static
xin0 TB0 TH0 VSS VSS sg13_lv_nmos w=0.3u l=0.13u $ minimum, static
xip1 TB1 TH1 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xin1 TB1 TH1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xip2 TB2 TH2 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xin2 TB2 TH2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
xip3 TB3 TH3 VDD VDD sg13_lv_pmos w=0.5u l=0.13u
xin3 TB3 TH3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u
.ends
