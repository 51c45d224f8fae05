* edge: SPAD cathode opening and closing edges
.include pixel.sp

.control
save v(cathode) v(gdrv) v(vdd_pad)
tran 100p 220n
set wr_singlescale
set wr_vecnames
wrdata edge.dat v(cathode) v(gdrv) v(vdd_pad)
.endc
.end
