* edgearr: a 150 mV avalanche 1 ns after the opening edge's 50 % point against one at mid-gate
.include pixel.sp

* time-step grid over the early avalanche's detection, as pixel.sp's over mid-gate ones
vgridearly grid_early 0 pwl(0 0 0.10n 0 0.15n 1 0.20n 0 0.25n 1 0.30n 0 0.35n 1 0.40n 0 0.45n 1
+ 0.50n 0 0.55n 1 0.60n 0 0.65n 1 0.70n 0 0.75n 1 0.80n 0 0.85n 1 0.90n 0 0.95n 1 1.00n 0 1.05n 1
+ 1.10n 0 1.15n 1 1.20n 0 1.25n 1 1.30n 0 1.35n 1 1.40n 0 1.45n 1 1.50n 0 1.55n 1 1.60n 0 1.65n 1
+ 1.70n 0 1.75n 1 1.80n 0 1.85n 1 1.90n 0 1.95n 1 2.00n 0 td={trig1-100p})
rgridearly grid_early 0 1k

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
alterparam grid_from = $&first_gate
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
