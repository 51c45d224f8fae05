* function: four gates, avalanches in the second (mid-gate) and third (1 ns after the opening edge)
.include pixel.sp
.control
* code tripping nearest to 40 mV
let threshold_rule = 0
.endc
.include trim_search.sp

.control
save v(cathode) v(anode) v(xafe.danode) v(det) v(photon) v(trig) v(vdd_pad) v(xafe.xcore.outr) v(xafe.xcore.outd)
* nets bounding the lv devices' terminals
save v(vdd) v(gate) v(arm) v(xafe.q) v(xafe.xflag.qb) v(xafe.nb) v(xafe.pb12) v(trim0_pin) v(trim1_pin) v(trim2_pin) v(trim3_pin) v(th0_pin) v(th1_pin) v(th2_pin) v(th3_pin)
save v(xafe.xgateshift.inb) v(xafe.xtrimshift0.inb) v(xafe.xtrimshift1.inb) v(xafe.xtrimshift2.inb) v(xafe.xtrimshift3.inb) v(xafe.xquenchshift.inb)
save v(xafe.xgateshift.mx) v(xafe.xgateshift.my) v(xafe.xtrimshift0.mx) v(xafe.xtrimshift0.my) v(xafe.xtrimshift1.mx) v(xafe.xtrimshift1.my) v(xafe.xtrimshift2.mx) v(xafe.xtrimshift2.my) v(xafe.xtrimshift3.mx) v(xafe.xtrimshift3.my) v(xafe.xquenchshift.mx) v(xafe.xquenchshift.my)
let early = first_gate + 101n + edge_delay
let second_gate = first_gate + 55n
let run_stop = first_gate + 202n
alterparam trig1 = $&second_gate
alterparam trig2 = $&early
reset
tran 100p $&run_stop
set wr_singlescale
set wr_vecnames
wrdata function.dat v(cathode) v(anode) v(xafe.danode) v(det) v(photon) v(trig) v(vdd_pad) v(xafe.xcore.outr) v(xafe.xcore.outd) v(vdd) v(gate) v(arm) v(xafe.q) v(xafe.xflag.qb) v(xafe.nb) v(xafe.pb12) v(trim0_pin) v(trim1_pin) v(trim2_pin) v(trim3_pin) v(th0_pin) v(th1_pin) v(th2_pin) v(th3_pin) v(xafe.xgateshift.mx) v(xafe.xgateshift.my) v(xafe.xtrimshift0.mx) v(xafe.xtrimshift0.my) v(xafe.xtrimshift1.mx) v(xafe.xtrimshift1.my) v(xafe.xtrimshift2.mx) v(xafe.xtrimshift2.my) v(xafe.xtrimshift3.mx) v(xafe.xtrimshift3.my) v(xafe.xquenchshift.mx) v(xafe.xquenchshift.my) v(xafe.xgateshift.inb) v(xafe.xtrimshift0.inb) v(xafe.xtrimshift1.inb) v(xafe.xtrimshift2.inb) v(xafe.xtrimshift3.inb) v(xafe.xquenchshift.inb)
echo "residue_mv = $&residue_mv"
.endc
.end
