* dummy trim search, shared by the pixel benches
* Bisects on the sign of the opening-edge residue, sense_r - sense_d (its positive and
* negative peaks summed, which falls as the code rises), then keeps whichever of the two
* codes left has the smaller peak. The first gate opens at 200 ns.
.control
save v(xafe.sense_r) v(xafe.sense_d) v(cathode)

* Vectors made after a transient belong to its plot and vanish at the next one, so every
* result is made here first.
let search_code = 0
let peak_low = 0
let peak_high = 0
let trim_best = 0
let trim_residue = 0
let search_half = 0
let edge_delay = 0
let residue_mv = 0
let search_low = 0
let search_high = 15
while search_high - search_low > 1
  let search_code = floor((search_low + search_high) / 2)
  alterparam trimcode = $&search_code
  reset
  tran 100p 204n
  let search_diff = v(xafe.sense_r) - v(xafe.sense_d)
  meas tran search_top max search_diff from=199.5n to=204n
  meas tran search_bottom min search_diff from=199.5n to=204n
  if search_top + search_bottom > 0
    let search_low = search_code
  else
    let search_high = search_code
  end
end

* the two codes either side of the sign change
alterparam trimcode = $&search_low
reset
tran 100p 204n
let search_diff = v(xafe.sense_r) - v(xafe.sense_d)
meas tran search_top max search_diff from=199.5n to=204n
meas tran search_bottom min search_diff from=199.5n to=204n
let peak_low = abs(search_top)
if abs(search_bottom) > peak_low
  let peak_low = abs(search_bottom)
end
alterparam trimcode = $&search_high
reset
tran 100p 204n
let search_diff = v(xafe.sense_r) - v(xafe.sense_d)
meas tran search_top max search_diff from=199.5n to=204n
meas tran search_bottom min search_diff from=199.5n to=204n
let peak_high = abs(search_top)
if abs(search_bottom) > peak_high
  let peak_high = abs(search_bottom)
end
let trim_best = search_high
let trim_residue = peak_high
if peak_low <= peak_high
  let trim_best = search_low
  let trim_residue = peak_low
end

* cathode 50 % point of the opening edge, from the last run
meas tran search_off find v(cathode) at=199.5n
meas tran search_on find v(cathode) at=203.5n
let search_half = (search_off + search_on) / 2
meas tran search_t50 when v(cathode)=$&search_half rise=1
let edge_delay = search_t50 - 200n

alterparam trimcode = $&trim_best
reset
let residue_mv = 1000 * trim_residue
echo "trim_code = $&trim_best"
.endc
