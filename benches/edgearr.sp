* edgearr: a 150 mV avalanche 1 ns after the opening edge's 50 % point against one at mid-gate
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
alterparam trig1 = $&mid_gate
reset
let run_stop = first_gate + 20n
tran 100p $&run_stop
wrdata edgearr_mid.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad)

let early = first_gate + 1n + edge_delay
alterparam trig1 = $&early
reset
let run_stop = first_gate + 20n
tran 100p $&run_stop
wrdata edgearr_early.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad)

echo "residue_mv = $&residue_mv"
.endc
.end
