* aval: detection delay and quench time of mid-gate avalanches
.include pixel.sp
.control
* lowest code tripping at 40 mV or more, and the trip point of the code above it
let threshold_rule = 1
set search_trip_above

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
  delete all
  stop when time > $&search_until
  resume
  let next_gate = next_gate + period
  let aval_index = aval_index + 1
end

* the 100 mV avalanche once more at the next code up, for the delay's slope against the threshold
let next_code = th_code + 1
let th_next_trip_mv = 1000 * threshold_trips[next_code]
echo "th_next_code = $&next_code"
echo "th_next_trip_mv = $&th_next_trip_mv"
let code_rest = next_code
let code_bit = 0
while code_bit < threshold_bits
  let code_level = code_rest - 2 * floor(code_rest / 2)
  alter vthcode$&code_bit dc = $&code_level
  let code_rest = floor(code_rest / 2)
  let code_bit = code_bit + 1
end
alter v.xspad.vamplitude dc = 0.1
alter vmark dc = 1100
let search_until = next_gate + 20n
delete all
stop when time > $&search_until
resume
set wr_singlescale
set wr_vecnames
wrdata aval.dat v(cathode) v(anode) v(det) v(trig) v(xafe.sense_r) v(xafe.sense_d) v(vdd_pad) v(mark)
echo "residue_mv = $&residue_mv"
.endc
.end
