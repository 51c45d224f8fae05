* power: both supplies over ten gates at 20 MHz with one detection
.include pixel.sp
.control
* code tripping nearest to 40 mV
let threshold_rule = 0
.endc
.include trim_search.sp

.control
save v(vdd_pad) v(vdd33_pad) i(vvdd) i(vvdd33)
let fifth_gate = first_gate + 205n
let run_stop = first_gate + 502n
alterparam trig1 = $&fifth_gate
reset
tran 100p $&run_stop
set wr_singlescale
set wr_vecnames
wrdata power.dat v(vdd_pad) v(vdd33_pad) i(vvdd) i(vvdd33)
.endc
.end
