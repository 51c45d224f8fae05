* spread: no output at either gate edge with the SPAD at +12 % and -12 % of its capacitance
.include pixel.sp

.control
* highest code tripping at 40 mV or less
let threshold_rule = -1
alterparam spad_cj = 224f
reset
.endc
.include trim_search.sp
.control
save v(cathode) v(det) v(photon) v(vdd_pad)
let run_stop = first_gate + 66n
tran 100p $&run_stop
set wr_singlescale
set wr_vecnames
wrdata spread_high.dat v(cathode) v(det) v(photon) v(vdd_pad)
echo "residue_high_mv = $&residue_mv"
alterparam spad_cj = 176f
reset
.endc
.include trim_search.sp
.control
save v(cathode) v(det) v(photon) v(vdd_pad)
let run_stop = first_gate + 66n
tran 100p $&run_stop
wrdata spread_low.dat v(cathode) v(det) v(photon) v(vdd_pad)
echo "residue_low_mv = $&residue_mv"
.endc
.end
