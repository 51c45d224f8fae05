* falseout: no comparator output at either gate edge, 40 mV threshold, trimmed dummy
.include pixel.sp
.include trim_search.sp

.control
save v(cathode) v(det) v(photon) v(vdd_pad)
tran 100p 266n
set wr_singlescale
set wr_vecnames
wrdata falseout.dat v(cathode) v(det) v(photon) v(vdd_pad)
echo "residue_mv = $&residue_mv"
.endc
.end
