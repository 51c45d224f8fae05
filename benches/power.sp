* power: both supplies over ten gates at 20 MHz with one detection
.include pixel.sp
.control
* code tripping nearest to 40 mV
let threshold_rule = 0

* the ten gates in fixed slots after the search, the trigger train from the first
let measure_slot = 800n
set measure_fixed
alterparam trig_from = $&measure_slot
reset
save v(vdd_pad) v(vdd33_pad) i(vvdd) i(vvdd33) v(mark) v(cathode)
.endc
.include trim_search.sp

.control
* ten gates (mark 1) with a mid-gate avalanche in the fifth
alter vmark dc = 1
let power_first = next_gate
let search_until = power_first + 3 * period + 35n
delete all
stop when time > $&search_until
resume
alter vtrigenable dc = 1
let search_until = power_first + 4 * period + 35n
delete all
stop when time > $&search_until
resume
alter vtrigenable dc = 0
let search_until = power_first + 10 * period + 2n
delete all
stop when time > $&search_until
resume
set wr_singlescale
set wr_vecnames
wrdata power.dat v(vdd_pad) v(vdd33_pad) i(vvdd) i(vvdd33) v(mark) v(cathode)
echo "residue_mv = $&residue_mv"
.endc
.end
