* comparator core: sense networks, dummy trim array, comparator
* Drawn by layout/core.py. The trim lines arrive at the VDD33 level.
.subckt core GDRV DANODE SENSE_R SENSE_D T0 T0B T1 T1B T2 T2B T3 T3B TH0 TH1 TH2 TH3 TH4 TH5 DET PB33 NB PB12 VDD VDD33 VSS

* sense networks
xsenser SENSE_R VSS sense_res
xsensed SENSE_D VSS sense_res

* dummy anode capacitor
xtrim GDRV DANODE T0 T0B T1 T1B T2 T2B T3 T3B VDD33 VSS trim_cap

* comparator
xin SENSE_R SENSE_D OUTR OUTD TH0 TH1 TH2 TH3 TH4 TH5 PB33 NB VDD VDD33 VSS comp_in
xout OUTR OUTD DET PB12 VDD VSS comp_out
.ends
