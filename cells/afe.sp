* priquench analog front end
.include core.sp

.subckt afe GATE ARM TRIM0 TRIM1 TRIM2 TRIM3 TH0 TH1 TH2 TH3 GDRV ANODE DET PHOTON VDD VDD33 VSS

* gate path
xgateshift GATE gate_high gate_low VDD VDD33 VSS lvlshift
xdriver gate_high GDRV VDD33 VSS gate_drv

* comparator core and its bias
xcore GDRV DANODE SENSE_R SENSE_D TRIM0 TRIM1 TRIM2 TRIM3 TH0 TH1 TH2 TH3 DET PB33 NB PB12 VDD VDD33 VSS core
xbias PB33 NB PB12 VDD VDD33 VSS bias

* flag and quench path, real and dummy anodes on one drive
xflag DET ARM PHOTON Q VDD VSS flag
xquenchshift Q quench_high quench_low VDD VDD33 VSS lvlshift
xquenchreal quench_high quench_low ANODE SENSE_R VDD33 VSS quench
xquenchdummy quench_high quench_low DANODE SENSE_D VDD33 VSS quench

* estimated wiring; the SPAD's own lead is part of its bench model
cwire_gdrv GDRV VSS 20f
cwire_anode ANODE VSS 5f
cwire_danode DANODE VSS 5f
cwire_sense_r SENSE_R VSS 3f
cwire_sense_d SENSE_D VSS 3f
cwire_q Q VSS 3f
.ends
