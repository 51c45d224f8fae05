* model: 150 mV mid-gate avalanche on afe with the extracted core, as in aval
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/pixel.sp
.control
* lowest code tripping at 40 mV or more
let threshold_rule = 1

* the avalanche on the time-step grid, in a fixed slot after the search
let measure_slot = 800n
set measure_fixed
alterparam grid_from = $&measure_slot
alterparam trig_from = $&measure_slot
reset
save v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(xafe.sense_d) v(vdd_pad) v(xafe.xcore.outr) v(xafe.xcore.outd) v(xafe.xcore.xout_z)
.endc
.include @ROOT@/benches/trim_search.sp

.control
* one mid-gate avalanche, the first trigger after the power-up
alter vtrigenable dc = 1
let search_until = next_gate + 20n
delete all
stop when time > $&search_until
resume
set wr_singlescale
set wr_vecnames
wrdata model_afe.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(xafe.sense_d) v(vdd_pad) v(xafe.xcore.outr) v(xafe.xcore.outd) v(xafe.xcore.xout_z)
echo "residue_mv = $&residue_mv"
.endc
.end
