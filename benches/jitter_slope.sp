* jitter: slope of the sense pair where a 150 mV mid-gate avalanche crosses the threshold
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/pixel.sp

* a time point every 10 ps from 20 ps before the onset to 220 ps after it, around the threshold
* crossing some 50 ps after the onset; the rest of the run takes pixel.sp's 1 ns steps
vslopegrid slopegrid 0 pwl(0p 0 10p 1 20p 0 30p 1 40p 0 50p 1 60p 0 70p 1 80p 0 90p 1 100p 0 110p 1 120p 0 130p 1 140p 0 150p 1 160p 0 170p 1 180p 0 190p 1 200p 0 210p 1 220p 0 230p 1 240p 0 1u 0) td={tgate+5n-20p}
rslopegrid slopegrid 0 1k

.control
save v(xafe.sense_r) v(xafe.sense_d) v(trig) v(det) v(vdd_pad)
let mid_gate = first_gate + 5n
alterparam trig1 = $&mid_gate
alterparam amp = 0.15
alterparam thcode = @THCODE@
reset
let run_stop = first_gate + 7n
tran 1n $&run_stop
set wr_singlescale
set wr_vecnames
wrdata jitter_slope.dat v(xafe.sense_r) v(xafe.sense_d) v(trig) v(det) v(vdd_pad)
.endc
.end
