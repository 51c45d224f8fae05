* SPAD bench model
* Graded junction (m = 0.5) between cathode and anode, 200 fF at V_BD + 2.5 V, scaled by
* the spread draw. The avalanche is a latching current (V - V_BD)/R_d that a trigger starts
* and that holds while it carries more than 50 uA; it builds up in 30 ps. R_d is set by amp,
* the sense voltage that the avalanche would give at 2.5 V of excess bias with no droop.
.subckt spad CATHODE ANODE TRIG
.param vbd=15 amp=0.15 rsense=90 cj=200f vj=0.7 latch=50u buildup=30p
.param cj0={cj*sqrt(1+(vbd+2.5)/vj)}

* amplitude and relative capacitance as DC levels, which a bench may alter between gates
* (alter v.xspad.vamplitude dc = 0.1, alter v.xspad.vcapacitance dc = 1.12)
vamplitude amplitude 0 {amp}
vcapacitance capacitance 0 1
bconductance conductance 0 v=1e3*v(amplitude)/({rsense}*(2.5-v(amplitude)))

* spread draw, zero unless the kit's mismatch is loaded
* Two equal bench devices differ only in a mismatch sample, so their difference flags one.
isentinel1 0 sentinel1 10u
isentinel2 0 sentinel2 10u
xsentinel1 sentinel1 sentinel1 0 0 sg13_lv_nmos w=1u l=1u
xsentinel2 sentinel2 sentinel2 0 0 sg13_lv_nmos w=1u l=1u
vdraw draw 0 {aunif(0, 0.1)}
bscale scale 0 v={1 + (abs(v(sentinel1) - v(sentinel2)) > 1e-7 ? v(draw) : 0)}

* junction charge and substrate
* A 1 pF copy of the junction voltage gives dV/dt, which is scaled by C(V)/1 pF.
ecopy copy 0 CATHODE ANODE 1
vslope copy copied 0
cslope copied 0 1p
bjunction CATHODE ANODE i=i(vslope) * v(scale) * v(capacitance) * {cj0/1p} / sqrt(1 + max(v(CATHODE, ANODE), -0.3)/{vj})
cathode_sub CATHODE 0 100f
canode_sub ANODE 0 30f

* latch state, 1 while avalanching; conductance is 1/R_d in mS
blatch 0 state i=1m * ((v(TRIG) > 0.5) || ((v(state) > 0.5) && (v(state)*max(v(CATHODE, ANODE) - {vbd}, 0)*v(conductance) > {1e3*latch})) ? 1 : 0)
rstate state 0 1k
cstate state 0 {buildup/1k}
bavalanche CATHODE ANODE i=1m * v(state) * max(v(CATHODE, ANODE) - {vbd}, 0) * v(conductance)
.ends
