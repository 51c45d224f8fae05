* threshold code choice and dummy trim search of the pixel benches, in one transient

* first gate of a search run, three slots after the threshold search starts at 250 ns
* The last .param of a name wins, so this one holds for every deck that includes the search.
.param tgate=400n

.control
save v(xafe.sense_r) v(xafe.sense_d) v(cathode) v(det) v(vdd)

* The first include powers up and chooses the threshold code, and each include then trims
* the dummy. Both leave the run paused 25 ns into its last gate, with the codes set for the
* gate at next_gate. The bench's saves come before the first include. A bench that sets
* search_fixed_trim gets the code trim_fixed instead of a trim search.
if $?search_started
else
  let run_limit = 3u
  let threshold_target = 40m
  let threshold_codes = 2^threshold_bits
  let threshold_settle = 8n
  let threshold_rate = 0.4
  let threshold_near = 1m
  let th_code = -1
  let th_trip_mv = 0
  let threshold_trips = vector(threshold_codes)
  let threshold_found = vector(threshold_codes) * 0

  let trim_codes = 2^trim_bits
  let trim_code = -1
  let residue_mv = 0
  let trim_residues = vector(trim_codes)
  let trim_peaks = vector(trim_codes)
  let trim_found = vector(trim_codes) * 0
  let edge_delay = 0
  let trim_edges = vector(trim_codes)
  let next_gate = first_gate
  let search_until = 0
  let search_now = 0
  let code_bit = 0
  let code_rest = 0
  let code_level = 0
end

* threshold search, once a run
* From first_gate on, ARM stays high and no gate opens. The bench current into ANODE first
* sets the sense difference to 40 mV, and once more from the difference it gave, since the
* network is linear. Each code bit is then kept or dropped on DET's level, the most
* significant first, and the codes either side of the result get their trip points on slow
* ramps (0.4 mV/ns) until two neighbours straddle 40 mV.
if $?search_started
else
  set search_started
  set search_gates_off
  alter varmheld dc = 1
  alter vgateenable dc = 0
  let search_until = first_gate
  stop when time > $&search_until
* Steps of at most 0.5 ns: comp_out resolving inside a 1 ns step on a threshold ramp stopped
* one falseout mismatch sample with timestep too small (doc/design_notes.md).
  tran 1n $&run_limit 0 0.5n
  meas tran threshold_supply find v(vdd) at=$&search_until
  let threshold_half = threshold_supply / 2

  let threshold_current = 1000 * threshold_target / 90
  alter vanodecurrent dc = $&threshold_current
  let search_until = search_until + threshold_settle
  delete all
  stop when time > $&search_until
  resume
  let threshold_first = v(xafe.sense_r)[length(time) - 1] - v(xafe.sense_d)[length(time) - 1]
  let threshold_ohm = 1000 * threshold_first / threshold_current
  let threshold_current = 1000 * threshold_target / threshold_ohm
  alter vanodecurrent dc = $&threshold_current

  * code bits on DET's level at 40 mV
  let threshold_code = 0
  let threshold_bit = threshold_bits - 1
  let threshold_error = 0
  while threshold_bit >= 0
    let threshold_trial = threshold_code + 2^threshold_bit
    let code_rest = threshold_trial
    let code_bit = 0
    while code_bit < threshold_bits
      let code_level = code_rest - 2 * floor(code_rest / 2)
      alter vthcode$&code_bit dc = $&code_level
      let code_rest = floor(code_rest / 2)
      let code_bit = code_bit + 1
    end
    let search_until = search_until + threshold_settle
    delete all
    stop when time > $&search_until
    resume
    let threshold_held = v(xafe.sense_r)[length(time) - 1] - v(xafe.sense_d)[length(time) - 1]
    let threshold_det = v(det)[length(time) - 1]
    if abs(threshold_held - threshold_target) > threshold_error
      let threshold_error = abs(threshold_held - threshold_target)
    end
    if threshold_det > threshold_half
      let threshold_code = threshold_trial
    end
    let threshold_bit = threshold_bit - 1
  end
  let threshold_error_mv = 1000 * threshold_error
  echo "threshold_error_mv = $&threshold_error_mv"
  * reltol 1e-3 leaves up to about 0.05 mV on the held difference
  if threshold_error > 0.2m
    echo "threshold: the bench current holds the sense difference $&threshold_error_mv mV off 40 mV"
    quit 1
  end

  * trip points on slow ramps
  * A code that tripped at 40 mV ramps from 2.5 steps below 40 mV (a step estimated as
  * 40 mV over that code), and one that did not from 1 mV below. Every ramp may run to 2.5
  * steps above. Where DET is still high once a ramp's start has settled, the start moves one
  * span lower, twice at most. The estimate runs high by the threshold's pedestal, and a
  * step at a carry into a higher bit can be twice the mean over mismatch, so the span is
  * kept wide.
  let threshold_span = 2.5 * threshold_target
  if threshold_code > 1
    let threshold_span = 2.5 * threshold_target / threshold_code
  end
  let threshold_low = threshold_code
  let threshold_high = threshold_code + 1
  if threshold_high > threshold_codes - 1
    echo "threshold: the highest code trips below 40 mV"
    quit 1
  end
  let threshold_ramp = threshold_low
  let threshold_ramps = 0
  let threshold_ramp_limit = 4
  if $?search_trip_above
    let threshold_ramp_limit = 5
  end
  while threshold_ramp >= 0
    let threshold_ramps = threshold_ramps + 1
    if threshold_ramps > threshold_ramp_limit
      echo "threshold: no two neighbouring codes straddle 40 mV after $&threshold_ramp_limit ramps"
      quit 1
    end
    let code_rest = threshold_ramp
    let code_bit = 0
    while code_bit < threshold_bits
      let code_level = code_rest - 2 * floor(code_rest / 2)
      alter vthcode$&code_bit dc = $&code_level
      let code_rest = floor(code_rest / 2)
      let code_bit = code_bit + 1
    end
    let threshold_start = threshold_target - threshold_near
    if threshold_ramp <= threshold_code
      let threshold_start = threshold_target - threshold_span
    end
    let threshold_tries = 0
    let threshold_det = threshold_half + 1
    while threshold_det > threshold_half
      let threshold_tries = threshold_tries + 1
      if threshold_tries > 3
        echo "threshold: code $&threshold_ramp still trips at the start of its ramp"
        quit 1
      end
      let threshold_current = 1000 * threshold_start / threshold_ohm
      alter vanodecurrent dc = $&threshold_current
      alter vanodeslope dc = 0
      let search_until = search_until + threshold_settle
      delete all
      stop when time > $&search_until
      resume
      let threshold_det = v(det)[length(time) - 1]
      let threshold_start = threshold_start - threshold_span
    end
    let threshold_start = threshold_start + threshold_span

    let search_now = time[length(time) - 1]
    let threshold_from = 1e9 * search_now
    let threshold_slope = threshold_rate / threshold_ohm
    alter vanodefrom dc = $&threshold_from
    alter vanodeslope dc = $&threshold_slope
    let search_until = search_now + 1n * (threshold_target + threshold_span - threshold_start) / (1m * threshold_rate)
    delete all
    stop when v(det) > $&threshold_half
    stop when time > $&search_until
    resume
    let search_until = time[length(time) - 1]
    if v(det)[length(time) - 1] < threshold_half
      let threshold_end_mv = 1000 * (threshold_target + threshold_span)
      echo "threshold: code $&threshold_ramp does not trip below $&threshold_end_mv mV"
      quit 1
    end
    let threshold_diff = v(xafe.sense_r) - v(xafe.sense_d)
    let threshold_level = -1
    meas tran threshold_level find threshold_diff when v(det)=$&threshold_half rise=1 from=$&search_now
    if threshold_level < 0
      echo "threshold: no DET edge found in the ramp of code $&threshold_ramp"
      quit 1
    end
    let threshold_trips[threshold_ramp] = threshold_level
    let threshold_found[threshold_ramp] = 1
    let threshold_level_mv = 1000 * threshold_level
    echo "threshold trip: code $&threshold_ramp at $&threshold_level_mv mV"

    * the next code to ramp, if the two codes do not straddle 40 mV yet
    let threshold_ramp = -1
    if threshold_found[threshold_high] = 0
      let threshold_ramp = threshold_high
    else
      if threshold_trips[threshold_low] > threshold_target
        if threshold_low < 1
          echo "threshold: code 0 trips above 40 mV"
          quit 1
        end
        let threshold_high = threshold_low
        let threshold_low = threshold_low - 1
        let threshold_ramp = threshold_low
      else
        if threshold_trips[threshold_high] < threshold_target
          if threshold_high > threshold_codes - 2
            echo "threshold: the highest code trips below 40 mV"
            quit 1
          end
          let threshold_low = threshold_high
          let threshold_high = threshold_high + 1
          let threshold_ramp = threshold_high
        end
      end
    end

    * the code above the straddling pair as well, for a bench that measures there later
    if threshold_ramp < 0
      if $?search_trip_above
        if threshold_high > threshold_codes - 2
          echo "threshold: no code above the highest code for search_trip_above"
          quit 1
        end
        if threshold_found[threshold_high + 1] = 0
          let threshold_ramp = threshold_high + 1
        end
      end
    end
  end
  alter vanodecurrent dc = 0
  alter vanodeslope dc = 0

  * code choice by the bench's rule, kept from here on
  * A code change settles slowly enough in the comparator to move the next detection by a
  * few ps, so the chosen code is set now rather than after the trim gates.
  let th_code = threshold_low
  if threshold_rule > 0
    let th_code = threshold_high
  end
  if threshold_rule = 0
    if abs(threshold_trips[threshold_high] - threshold_target) < abs(threshold_trips[threshold_low] - threshold_target)
      let th_code = threshold_high
    end
  end
  let th_trip_mv = 1000 * threshold_trips[th_code]
  echo "th_code = $&th_code"
  echo "th_trip_mv = $&th_trip_mv"
  let code_rest = th_code
  let code_bit = 0
  while code_bit < threshold_bits
    let code_level = code_rest - 2 * floor(code_rest / 2)
    alter vthcode$&code_bit dc = $&code_level
    let code_rest = floor(code_rest / 2)
    let code_bit = code_bit + 1
  end
end

* gates on 10 ns before the next slot, while the restorer is still closed, and ARM high
* The next slot is at tgate or later, where the gate train has its first gate. ARM stays
* high through the trim gates, so that no residue sets the flag.
let search_now = time[length(time) - 1]
let next_gate = first_gate + period * ceil((search_now + 20n - first_gate) / period)
let search_train = @vgatetrain[pulse]
if next_gate < search_train[2]
  let next_gate = search_train[2]
end
alter varmheld dc = 1
alter vmark dc = 0
let trim_probe = trim_codes / 4
if $?search_fixed_trim
  let trim_probe = trim_fixed
end
let code_rest = trim_probe
let code_bit = 0
while code_bit < trim_bits
  let code_level = code_rest - 2 * floor(code_rest / 2)
  alter vtrimcode$&code_bit dc = $&code_level
  let code_rest = floor(code_rest / 2)
  let code_bit = code_bit + 1
end
if $?search_gates_off
  unset search_gates_off
  let search_until = next_gate - 10n
  delete all
  stop when time > $&search_until
  resume
  alter vgateenable dc = 1
end

* dummy trim search
* The first two gates take codes a quarter and three quarters up the range. Each later gate
* takes the code below the residue's zero as the line through the nearest codes either
* side puts it, inside the codes not yet decided, until two neighbours straddle the zero.
* Where every code visited leaves one sign, the line through the two nearest codes gives
* the guess, or the end code if the residue does not fall that way. Codes change 25 ns
* into a gate, after its closing edge.
if $?search_fixed_trim
  let trim_code = trim_fixed
else
  let trim_found = trim_found * 0
  let trim_gates = 0
  while trim_probe >= 0
    let trim_gates = trim_gates + 1
    if trim_gates > 8
      echo "trim: no two neighbouring codes straddle the residue's zero after eight gates"
      quit 1
    end
    let search_until = next_gate + 25n
    delete all
    stop when time > $&search_until
    resume

    * residue of the opening edge, and its 50 % point
    let trim_diff = v(xafe.sense_r) - v(xafe.sense_d)
    let window_from = next_gate - 0.5n
    let window_to = next_gate + 4n
    let edge_on = next_gate + 3.5n
    meas tran search_top max trim_diff from=$&window_from to=$&window_to
    meas tran search_bottom min trim_diff from=$&window_from to=$&window_to
    echo "trim residue: code $&trim_probe top $&search_top bottom $&search_bottom"
    let trim_residues[trim_probe] = search_top + search_bottom
    let trim_peaks[trim_probe] = abs(search_top)
    if abs(search_bottom) > abs(search_top)
      let trim_peaks[trim_probe] = abs(search_bottom)
    end
    let trim_found[trim_probe] = 1
    meas tran search_off find v(cathode) at=$&window_from
    meas tran search_on find v(cathode) at=$&edge_on
    let search_half = (search_off + search_on) / 2
    let search_t50 = -1
    meas tran search_t50 when v(cathode)=$&search_half rise=1 from=$&window_from to=$&edge_on
    if search_t50 < window_from
      echo "trim: no opening edge found on the cathode at code $&trim_probe"
      quit 1
    end
    let trim_edges[trim_probe] = search_t50 - next_gate
    let next_gate = next_gate + period

    * bracket: highest code with a positive residue, lowest with one at or below zero
    let trim_low = -1
    let trim_high = trim_codes
    let trim_index = 0
    while trim_index < trim_codes
      if trim_found[trim_index] = 1
        if trim_residues[trim_index] > 0
          let trim_low = trim_index
        else
          if trim_high = trim_codes
            let trim_high = trim_index
          end
        end
      end
      let trim_index = trim_index + 1
    end
    if trim_low > trim_high
      echo "trim: the residue changes sign more than once"
      quit 1
    end

    * next code to visit
    let trim_probe = -1
    if trim_gates = 1
      let trim_probe = 3 * trim_codes / 4 - 1
    else
      if trim_high - trim_low > 1
        if trim_low >= 0
          if trim_high < trim_codes
            let trim_guess = trim_low + trim_residues[trim_low] * (trim_high - trim_low) / (trim_residues[trim_low] - trim_residues[trim_high])
          end
        end
        if trim_low < 0
          let trim_near = trim_high
          let trim_index = trim_codes - 1
          while trim_index > trim_high
            if trim_found[trim_index] = 1
              let trim_near = trim_index
            end
            let trim_index = trim_index - 1
          end
          let trim_guess = -1
          if trim_residues[trim_high] > trim_residues[trim_near]
            let trim_guess = trim_high - trim_residues[trim_high] * (trim_near - trim_high) / (trim_residues[trim_near] - trim_residues[trim_high])
          end
        end
        if trim_high = trim_codes
          let trim_near = trim_low
          let trim_index = 0
          while trim_index < trim_low
            if trim_found[trim_index] = 1
              let trim_near = trim_index
            end
            let trim_index = trim_index + 1
          end
          let trim_guess = trim_codes
          if trim_residues[trim_low] < trim_residues[trim_near]
            let trim_guess = trim_low + trim_residues[trim_low] * (trim_low - trim_near) / (trim_residues[trim_near] - trim_residues[trim_low])
          end
        end
        let trim_probe = floor(trim_guess)
        if trim_probe <= trim_low
          let trim_probe = trim_low + 1
        end
        if trim_probe >= trim_high
          let trim_probe = trim_high - 1
        end
      else

        * a sign change beyond either end compares the end code with its neighbour
        if trim_low < 0
          if trim_found[1] = 0
            let trim_probe = 1
          end
        end
        if trim_high = trim_codes
          if trim_found[trim_codes - 2] = 0
            let trim_probe = trim_codes - 2
          end
        end
      end
    end
    if trim_probe >= 0
      let code_rest = trim_probe
      let code_bit = 0
      while code_bit < trim_bits
        let code_level = code_rest - 2 * floor(code_rest / 2)
        alter vtrimcode$&code_bit dc = $&code_level
        let code_rest = floor(code_rest / 2)
        let code_bit = code_bit + 1
      end
    end
  end

  * the smaller peak of the two codes either side of the sign change
  if trim_low < 0
    let trim_low = 0
  end
  if trim_low > trim_codes - 2
    let trim_low = trim_codes - 2
  end
  let trim_code = trim_low + 1
  if trim_peaks[trim_low] <= trim_peaks[trim_low + 1]
    let trim_code = trim_low
  end
  let residue_mv = 1000 * trim_peaks[trim_code]
  let edge_delay = trim_edges[trim_code]
  let code_rest = trim_code
  let code_bit = 0
  while code_bit < trim_bits
    let code_level = code_rest - 2 * floor(code_rest / 2)
    alter vtrimcode$&code_bit dc = $&code_level
    let code_rest = floor(code_rest / 2)
    let code_bit = code_bit + 1
  end
end
echo "trim_code = $&trim_code"

* ARM falls at the end of the last trim gate's own ARM pulse; with a fixed code it falls now,
* 10 ns before the first gate
alter varmheld dc = 0

* measuring gates from a fixed slot
* A bench that times an avalanche sets measure_slot before its first include, and grid_from
* to the same time, so that its gates fall on the time-step grid. The gates stay off from
* the end of the search to that slot.
if $?measure_fixed
  if next_gate > measure_slot
    let measure_slot_ns = 1e9 * measure_slot
    echo "search: the search ran past the measuring slot at $&measure_slot_ns ns"
    quit 1
  end
  if next_gate < measure_slot
    alter vgateenable dc = 0
    let search_until = measure_slot - 10n
    delete all
    stop when time > $&search_until
    resume
    alter vgateenable dc = 1
    let next_gate = measure_slot
  end
end
.endc
