* function: four gates, avalanches in the second (mid-gate) and third (1 ns after the opening edge)
.include pixel.sp
.control
* code tripping nearest to 40 mV
let threshold_rule = 0
.endc
.include trim_search.sp

.control
save v(cathode) v(anode) v(xafe.danode) v(det) v(photon) v(trig) v(vdd_pad) v(xafe.xcore.outr) v(xafe.xcore.outd)
let early = first_gate + 101n + edge_delay
let second_gate = first_gate + 55n
let run_stop = first_gate + 202n
alterparam trig1 = $&second_gate
alterparam trig2 = $&early
reset
tran 100p $&run_stop
set wr_singlescale
set wr_vecnames
wrdata function.dat v(cathode) v(anode) v(xafe.danode) v(det) v(photon) v(trig) v(vdd_pad) v(xafe.xcore.outr) v(xafe.xcore.outd)
echo "residue_mv = $&residue_mv"
.endc
.end
