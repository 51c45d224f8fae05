* falseout: no comparator output at either gate edge, 40 mV threshold, trimmed dummy
.include pixel.sp
.control
* highest code tripping at 40 mV or less
let threshold_rule = -1
save v(cathode) v(det) v(photon) v(vdd_pad) v(mark)
.endc
.include trim_search.sp

.control
* two gates at the codes found, each 10 ns, with no avalanche
alter vmark dc = 1
let search_until = next_gate + period + 16n
delete all
stop when time > $&search_until
resume
set wr_singlescale
set wr_vecnames
wrdata falseout.dat v(cathode) v(det) v(photon) v(vdd_pad) v(mark)
echo "residue_mv = $&residue_mv"
.endc
.end
