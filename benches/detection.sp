* detection: spread of mid-gate detection delays at the sample's own 40 mV threshold code
.include pixel.sp
.control
* lowest code tripping at 40 mV or more, as in aval
let threshold_rule = 1

* avalanches on the time-step grid, in fixed slots after the search
let measure_slot = 450n
set measure_fixed
alterparam grid_from = $&measure_slot
alterparam trig_from = $&measure_slot
reset

* A mid-gate avalanche comes long after the opening edge's residue has decayed, so its
* delay hardly depends on the trim code (3 to 4 ps a code at 100 mV, 1.6 ps on the spread,
* at ss_cold), and the dummy keeps the code that aval's search finds at ss_hot instead of
* a search of its own. measure.py fails the sample if DET rises before the avalanche.
set search_fixed_trim
let trim_fixed = 4
save v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad) v(mark)
.endc
.include trim_search.sp

.control
* one mid-gate avalanche a gate, marked with its amplitude in mV, as in aval
alter vtrigenable dc = 1
let aval_amplitudes = vector(3) * 50 + 100
let aval_index = 0
while aval_index < 3
  let aval_mark = aval_amplitudes[aval_index]
  let aval_amplitude = aval_mark / 1000
  alter v.xspad.vamplitude dc = $&aval_amplitude
  alter vmark dc = $&aval_mark
  let search_until = next_gate + 35n
  if aval_index = 2
    let search_until = next_gate + 20n
  end
  delete all
  stop when time > $&search_until
  resume
  let next_gate = next_gate + period
  let aval_index = aval_index + 1
end
set wr_singlescale
set wr_vecnames
wrdata detection.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(vdd_pad) v(mark)
.endc
.end
