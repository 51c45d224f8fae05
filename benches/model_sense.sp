* model: two mid-gate avalanches on afe at static codes, either side of the model's smallest detected amplitude
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/pixel.sp

* The first gate comes once the pixel has settled. At ss_hot comp_in's output at rest still moves
* by 2.4 mV between 250 and 400 ns and by 0.02 mV after 450 ns, and a 75 mV avalanche was detected
* 385 ps sooner in a gate at 250 ns than in one at 500 ns.
.control
alterparam amp = @AMP_FIRST@
alterparam trimcode = @TRIMCODE@
alterparam thcode = @THCODE@
alterparam tgate = @GATE@
alterparam trig1 = @TRIGGER_FIRST@
alterparam trig2 = @TRIGGER_SECOND@
alterparam grid_from = @GATE@
reset
save v(det) v(gate) v(trig) v(xafe.sense_r) v(xafe.sense_d) v(vdd_pad) v(xafe.xcore.xout_z)

* the second amplitude once the first avalanche has been quenched or restored
stop when time > @SWITCH@
tran 1n @STOP@
alter v.xspad.vamplitude dc = @AMP_SECOND@
delete all
resume

set wr_singlescale
set wr_vecnames
wrdata @NAME@.dat v(det) v(gate) v(trig) v(xafe.sense_r) v(xafe.sense_d) v(vdd_pad) v(xafe.xcore.xout_z)
.endc
.end
