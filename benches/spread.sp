* spread: no output at either gate edge with the SPAD at +12 % and -12 % of its capacitance
.include pixel.sp

* The trim codes at +12 % and -12 % are the range's margin, and at ss_hot the two codes either
* side of the -12 % zero differ by 0.2 mV in peak residue. At reltol 1e-3 with the default
* trtol of 7 the search picked code 1 there, and at reltol 1e-4 code 2, as it does with
* pixel.sp's trtol of 1 (residues 5.07 and 3.58 mV at codes 2 and 7), so this bench now runs
* at pixel.sp's options.

.control
* highest code tripping at 40 mV or less
let threshold_rule = -1
save v(cathode) v(det) v(photon) v(vdd_pad) v(mark)
alter v.xspad.vcapacitance dc = 1.12
.endc
.include trim_search.sp

.control
* two gates at +12 % (mark 1), then the SPAD at -12 % once ARM has re-armed the pixel
alter vmark dc = 1
let search_until = next_gate + period + 35n
delete all
stop when time > $&search_until
resume
let residue_high_mv = residue_mv
echo "residue_high_mv = $&residue_high_mv"
alter v.xspad.vcapacitance dc = 0.88
.endc
.include trim_search.sp

.control
* two gates at -12 % (mark 2)
alter vmark dc = 2
let search_until = next_gate + period + 16n
delete all
stop when time > $&search_until
resume
set wr_singlescale
set wr_vecnames
wrdata spread.dat v(cathode) v(det) v(photon) v(vdd_pad) v(mark)
echo "residue_low_mv = $&residue_mv"
.endc
.end
