* aval: detection delay and quench time of mid-gate avalanches
.include pixel.sp
.control
* lowest code tripping at 40 mV or more
let threshold_rule = 1

* avalanches on the time-step grid, in fixed slots after the search
let measure_slot = 800n
set measure_fixed
alterparam grid_from = $&measure_slot
alterparam trig_from = $&measure_slot
reset
save v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(xafe.sense_d) v(vdd_pad) v(mark)
.endc
.include trim_search.sp

.control
* one mid-gate avalanche a gate, marked with its amplitude in mV
* Each new amplitude is set 35 ns into the gate before, once ARM has re-armed the pixel.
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
wrdata aval.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(xafe.sense_d) v(vdd_pad) v(mark)
echo "residue_mv = $&residue_mv"
.endc
.end
