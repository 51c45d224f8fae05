* model: the anode networks around the core, with the gate path and the quench path
.include @HEADER@
.include @NETLIST@
.include @ROOT@/benches/spad.sp
.include @ROOT@/benches/hv_node.sp
.param trimcode=@TRIMCODE@ tgate=@TGATE@ ramp=20n
.func bit(code, weight) {floor(code/weight)-2*floor(code/(2*weight))}

* supplies through their pads, ramped from zero as in the pixel benches
vvdd vdd_pad 0 pwl(0 0 {ramp} {vdd})
rvdd vdd_pad vdd 0.5
cvdd vdd 0 50p
vvdd33 vdd33_pad 0 pwl(0 0 {ramp} {vdd33})
rvdd33 vdd33_pad vdd33 0.5
cvdd33 vdd33 0 50p

* three gates from a kit cell: the edge, the network steps, the quench path
vgate gate_src 0 pulse(0 {vdd} {tgate} 100p 100p {10n-100p} 50n)
xgatedrv gate gate_src vdd 0 sg13g2_buf_2
xshiftbias shift_bias quench_bias vdd33 0 shift_bias
xgateshift gate gate_high gate_low shift_bias vdd vdd33 0 lvlshift
xdriver gate_high quench_high gdrv vdd33 0 gate_drv

* SPAD and HV node, no avalanche
vrestore restore 0 pulse(1 0 {tgate-5n} 100p 100p 20n 50n)
xhv gdrv cathode restore hv_node
vtrig trig 0 0
xspad cathode anode trig spad

* core and its bias, so that comp_in loads the sense nodes as in afe, dummy trimmed to the pixel bench's code
xcore gdrv danode sense_r sense_d t0 t0b t1 t1b t2 t2b t3 t3b 0 0 0 0 0 0 core_det pb33 nb pb12 vdd vdd33 0 core
xcoreload core_det_next core_det vdd 0 sg13g2_buf_1
xbias pb33 nb pb12 vdd vdd33 0 bias
vt0 t0_src 0 {vdd33*bit(trimcode,1)}
rt0 t0_src t0 1k
vt0b t0b_src 0 {vdd33*(1-bit(trimcode,1))}
rt0b t0b_src t0b 1k
vt1 t1_src 0 {vdd33*bit(trimcode,2)}
rt1 t1_src t1 1k
vt1b t1b_src 0 {vdd33*(1-bit(trimcode,2))}
rt1b t1b_src t1b 1k
vt2 t2_src 0 {vdd33*bit(trimcode,4)}
rt2 t2_src t2 1k
vt2b t2b_src 0 {vdd33*(1-bit(trimcode,4))}
rt2b t2b_src t2b 1k
vt3 t3_src 0 {vdd33*bit(trimcode,8)}
rt3 t3_src t3 1k
vt3b t3b_src 0 {vdd33*(1-bit(trimcode,8))}
rt3b t3b_src t3b 1k

* flag and quench path in the third gate, DET rising as fast as afe's DET did
vdet det_src 0 pwl(0 0 @DET@ 0 @DET_TOP@ {vdd})
rdet det_src det 100
varm arm_src 0 pwl(0 0 {ramp} {vdd} {tgate-5n} {vdd} {tgate-4.9n} 0)
xarmdrv arm arm_src vdd 0 sg13g2_buf_1
xflag det arm photon q vdd 0 flag
xphotonload photon_next photon vdd 0 sg13g2_buf_1
xquenchlatch q arm quench_high shift_bias quench_bias vdd33 0 quench_latch
xquenchreal q quench_high anode sense_r quench_bias vdd33 0 quench
xquenchdummy q quench_high danode sense_d quench_bias vdd33 0 quench

* wiring outside the core, copied from afe by the bench
@WIRING@

* bench steps in the second gate: 1.5 mA into ANODE, then 1 mA out of GDRV
ianode 0 anode pwl(@ANODE_STEPS@)
igdrv gdrv 0 pwl(@GDRV_STEPS@)

.control
save v(gdrv) v(cathode) v(anode) v(sense_r) v(sense_d) v(det) v(vdd33) v(vdd)
tran 50p @STOP@
set wr_singlescale
set wr_vecnames
wrdata model_anode.dat v(gdrv) v(cathode) v(anode) v(sense_r) v(sense_d) v(det) v(vdd33) v(vdd)
.endc
.end
