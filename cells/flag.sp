* detection flag, reset-dominant SR latch
.subckt flag DET ARM PHOTON Q VDD VSS
* NOR pair: ARM forces Q low whatever DET does
xset QB DET Q VDD VSS sg13g2_nor2_2
* x2 drive for the quench level shifter's input
xreset Q ARM QB VDD VSS sg13g2_nor2_2
* PHOTON buffered so that its load stays off the quench path
xout PHOTON Q VDD VSS sg13g2_buf_1
.ends
