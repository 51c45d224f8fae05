* edge: SPAD cathode opening and closing edges
.include pixel.sp

.control
save v(cathode) v(gdrv) v(vdd_pad)
let run_stop = first_gate + 20n
tran 1n $&run_stop
set wr_singlescale
set wr_vecnames
wrdata edge.dat v(cathode) v(gdrv) v(vdd_pad)
.endc
.end
