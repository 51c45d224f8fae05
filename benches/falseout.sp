* falseout: no comparator output at either gate edge, 40 mV threshold, trimmed dummy
.include pixel.sp
.control
* highest code tripping at 40 mV or less
let threshold_rule = -1
save v(cathode) v(det) v(photon) v(vdd_pad) v(mark)
.endc
.include trim_search.sp

.control
* one gate at the codes found, 10 ns, with no avalanche; both of its edges are counted
* A second gate at the same codes followed until release 4. Nothing is altered between the two,
* and it cost about a tenth of the bench's time, which CI's CPU budget needed.
alter vmark dc = 1
let search_until = next_gate + 16n
delete all
stop when time > $&search_until
resume
set wr_singlescale
set wr_vecnames
wrdata falseout.dat v(cathode) v(det) v(photon) v(vdd_pad) v(mark)
echo "residue_mv = $&residue_mv"
.endc
.end
