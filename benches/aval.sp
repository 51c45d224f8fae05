* aval: detection delay and quench time of mid-gate avalanches
.include pixel.sp
.control
* lowest code tripping at 40 mV or more
let threshold_rule = 1
.endc
.include trim_search.sp

.control
save v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad)
set wr_singlescale
set wr_vecnames
let mid_gate = first_gate + 5n
let run_stop = first_gate + 20n
alterparam trig1 = $&mid_gate

alterparam amp = 0.1
reset
tran 100p $&run_stop
wrdata aval_100.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad)

alterparam amp = 0.15
reset
tran 100p $&run_stop
wrdata aval_150.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad)

alterparam amp = 0.2
reset
tran 100p $&run_stop
wrdata aval_200.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad)

echo "residue_mv = $&residue_mv"
.endc
.end
