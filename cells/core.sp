* comparator core: sense networks, dummy trim array, comparator
.subckt core GDRV DANODE SENSE_R SENSE_D TRIM0 TRIM1 TRIM2 TRIM3 TH0 TH1 TH2 TH3 DET PB33 NB PB12 VDD VDD33 VSS

* sense networks
xsenser SENSE_R VSS sense_res
xsensed SENSE_D VSS sense_res

* trim code to the VDD33 level, static
xtrimshift0 TRIM0 t0 t0b VDD VDD33 VSS lvlshift
xtrimshift1 TRIM1 t1 t1b VDD VDD33 VSS lvlshift
xtrimshift2 TRIM2 t2 t2b VDD VDD33 VSS lvlshift
xtrimshift3 TRIM3 t3 t3b VDD VDD33 VSS lvlshift

* dummy anode capacitor
xtrim GDRV DANODE t0 t0b t1 t1b t2 t2b t3 t3b VDD33 VSS trim_cap

* comparator
xin SENSE_R SENSE_D OUTR OUTD TH0 TH1 TH2 TH3 PB33 NB VDD VDD33 VSS comp_in
xout OUTR OUTD DET PB12 VDD VSS comp_out

* estimated wiring, equal on both paths
cwire_outr OUTR VSS 4f
cwire_outd OUTD VSS 4f
cwire_det DET VSS 3f
.ends
