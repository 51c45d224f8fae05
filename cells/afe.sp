* priquench analog front end
.subckt afe GATE ARM TRIM0 TRIM1 TRIM2 TRIM3 TH0 TH1 TH2 TH3 TH4 TH5 GDRV ANODE DET PHOTON VDD VDD33 VSS

* cascode bias of every level shifter and of the quench path
xshiftbias shift_bias quench_bias VDD33 VSS shift_bias

* gate path
xgateshift GATE gate_high gate_low shift_bias VDD VDD33 VSS lvlshift
xdriver gate_high quench_high GDRV VDD33 VSS gate_drv

* trim code to the VDD33 level, static
xtrimshift0 TRIM0 t0 t0b shift_bias VDD VDD33 VSS lvlshift
xtrimshift1 TRIM1 t1 t1b shift_bias VDD VDD33 VSS lvlshift
xtrimshift2 TRIM2 t2 t2b shift_bias VDD VDD33 VSS lvlshift
xtrimshift3 TRIM3 t3 t3b shift_bias VDD VDD33 VSS lvlshift

* comparator core and its bias
xcore GDRV DANODE SENSE_R SENSE_D t0 t0b t1 t1b t2 t2b t3 t3b TH0 TH1 TH2 TH3 TH4 TH5 DET PB33 NB PB12 VDD VDD33 VSS core
xbias PB33 NB PB12 VDD VDD33 VSS bias

* flag and quench path, real and dummy anodes on one drive
* The flag's Q turns both MN off and sets the quench latch directly. The latch holds the
* quench on the VDD33 side until ARM, while the flag holds PHOTON on the VDD side.
xflag DET ARM PHOTON Q VDD VSS flag
xquenchlatch Q ARM quench_high shift_bias quench_bias VDD33 VSS quench_latch
xquenchreal Q quench_high ANODE SENSE_R quench_bias VDD33 VSS quench
xquenchdummy Q quench_high DANODE SENSE_D quench_bias VDD33 VSS quench

* estimated wiring outside the drawn core; the SPAD's own lead is part of its bench model
cwire_gdrv GDRV VSS 20f
cwire_anode ANODE VSS 5f
cwire_danode DANODE VSS 5f
cwire_sense_r SENSE_R VSS 3f
cwire_sense_d SENSE_D VSS 3f
cwire_q Q VSS 3f
.ends
