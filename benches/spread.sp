* spread: no output at either gate edge with the SPAD at +12 % and -12 % of its capacitance
.include pixel.sp

* The trim codes at +12 % and -12 % are the range's margin, and at ss_hot the two codes either
* side of the -12 % zero differ by 0.2 mV in peak residue, about the error at pixel.sp's
* reltol of 1e-3. This bench therefore runs at 1e-4, with the default trtol of 7, which at
* 1e-4 has not stopped a power-up in any run.
.options reltol=1e-4 trtol=7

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
