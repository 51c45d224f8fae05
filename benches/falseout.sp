* falseout: no comparator output at either gate edge, 40 mV threshold, trimmed dummy
.include pixel.sp
.control
* highest code tripping at 40 mV or less
let threshold_rule = -1
.endc
.include trim_search.sp

.control
save v(cathode) v(det) v(photon) v(vdd_pad)
let run_stop = first_gate + 66n
tran 100p $&run_stop
set wr_singlescale
set wr_vecnames
wrdata falseout.dat v(cathode) v(det) v(photon) v(vdd_pad)
echo "residue_mv = $&residue_mv"
.endc
.end
