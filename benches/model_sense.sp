* model: one mid-gate avalanche on afe at static codes, beside the model's smallest detected amplitude
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/pixel.sp

.control
alterparam amp = @AMP@
alterparam trimcode = @TRIMCODE@
alterparam thcode = @THCODE@
alterparam trig1 = @TRIGGER@
alterparam grid_from = @GATE@
reset
save v(det) v(gate) v(trig) v(xafe.sense_r) v(xafe.sense_d) v(vdd_pad) v(xafe.xcore.xout_z)
tran 1n @STOP@
set wr_singlescale
set wr_vecnames
wrdata @NAME@.dat v(det) v(gate) v(trig) v(xafe.sense_r) v(xafe.sense_d) v(vdd_pad) v(xafe.xcore.xout_z)
.endc
.end
