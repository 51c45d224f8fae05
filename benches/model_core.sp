* model: comparator core with its bias, trip point, step responses and avalanches
.include @HEADER@
.include @NETLIST@
.param thcode=@THCODE@
.func bit(code, weight) {floor(code/weight)-2*floor(code/(2*weight))}

* supplies through their pads
vvdd vdd_pad 0 {vdd}
rvdd vdd_pad vdd 0.5
cvdd vdd 0 50p
vvdd33 vdd33_pad 0 {vdd33}
rvdd33 vdd33_pad vdd33 0.5
cvdd33 vdd33 0 50p

* bias, and the core with its DET load as in afe
xbias pb33 nb pb12 vdd vdd33 0 bias
xcore gdrv sense_d sense_r sense_d t0 t0b t1 t1b t2 t2b t3 t3b th0 th1 th2 th3 th4 th5 det pb33 nb pb12 vdd vdd33 0 core
xflag det arm photon q vdd 0 flag
xdetload det_next det vdd 0 sg13g2_buf_1

* gate driver low, trim code 7 and the threshold code on static lines through 1 kOhm
* DANODE is tied to SENSE_D, as through the dummy's quench MN while it conducts.
rgdrv gdrv 0 100
vt0 t0_src 0 {vdd33}
rt0 t0_src t0 1k
vt0b t0b_src 0 0
rt0b t0b_src t0b 1k
vt1 t1_src 0 {vdd33}
rt1 t1_src t1 1k
vt1b t1b_src 0 0
rt1b t1b_src t1b 1k
vt2 t2_src 0 {vdd33}
rt2 t2_src t2 1k
vt2b t2b_src 0 0
rt2b t2b_src t2b 1k
vt3 t3_src 0 0
rt3 t3_src t3 1k
vt3b t3b_src 0 {vdd33}
rt3b t3b_src t3b 1k
vth0 th0_src 0 {vdd*bit(thcode,1)}
rth0 th0_src th0 1k
vth1 th1_src 0 {vdd*bit(thcode,2)}
rth1 th1_src th1 1k
vth2 th2_src 0 {vdd*bit(thcode,4)}
rth2 th2_src th2 1k
vth3 th3_src 0 {vdd*bit(thcode,8)}
rth3 th3_src th3 1k
vth4 th4_src 0 {vdd*bit(thcode,16)}
rth4 th4_src th4 1k
vth5 th5_src 0 {vdd*bit(thcode,32)}
rth5 th5_src th5 1k

* flag held reset, so that its input loads DET as in afe
varm arm_src 0 {vdd}
rarm arm_src arm 1k

* bench current into SENSE_R: a slow ramp for the trip point, then steps and avalanches
isense 0 sense_r pwl(@STEPS@)

* a time point every 50 ps from just before each step or avalanche until 3.8 ns after it, where
* DET decides, and steps of up to 1 ns elsewhere
vgrid grid 0 pwl(@GRID@ r=0 td=@GRID_FROM@)
rgrid grid 0 1k

.control
save v(sense_r) v(sense_d) v(xcore.outr) v(xcore.outd) v(det) v(vdd) v(xcore.xout_z)
tran 50p @STOP@ 0 1n
set wr_singlescale
set wr_vecnames
wrdata model_core.dat v(sense_r) v(sense_d) v(xcore.outr) v(xcore.outd) v(det) v(vdd) v(xcore.xout_z)
.endc
.end
