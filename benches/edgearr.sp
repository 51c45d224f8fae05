* edgearr: a 150 mV avalanche 1 ns after the opening edge's 50 % point against one at mid-gate
.include pixel.sp
.control
* lowest code tripping at 40 mV or more
let threshold_rule = 1
.endc
.include trim_search.sp

.control
* both avalanches in a second run at the codes found, the early one in its first gate
* The early trigger must have its corners placed before the run, from the 50 % point that
* the search measured at the chosen code, or its edges would be sampled at the time step.
* Its own 50 % point is 10 ps after its start.
let edge_delay_ps = 1e12 * edge_delay
echo "edge_delay_ps = $&edge_delay_ps"
echo "residue_mv = $&residue_mv"
let early = first_gate + 1n + edge_delay - 10p
let middle = first_gate + period + 5n
alterparam tgate = $&first_gate
alterparam trimcode = $&trim_code
alterparam thcode = $&th_code
alterparam trig1 = $&early
alterparam trig2 = $&middle
reset
save v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad) v(mark)
alter vmark dc = 2
let search_until = first_gate + 35n
delete all
stop when time > $&search_until
tran 1n $&run_limit
alter vmark dc = 1
let search_until = first_gate + period + 20n
delete all
stop when time > $&search_until
resume
set wr_singlescale
set wr_vecnames
wrdata edgearr.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad) v(mark)
.endc
.end
