* pixel testbench: afe with the SPAD, its HV node, drivers and loads
.include spad.sp
.include hv_node.sp
* The core is never included here. It comes extracted from the netlist that signoff or a
* command bench puts first, and a later definition would be ignored.
.include ../cells/afe.sp

.param amp=0.15 spad_cj=200f trimcode=8 thcode=15 tgate=250n period=50n trig1=1 trig2=2 ramp=20n grid_from=1 trig_from=1
.func bit(code, weight) {floor(code/weight)-2*floor(code/(2*weight))}

* gate slots and code widths for the control blocks
* Gates open at first_gate + k*period. threshold_bits is the number of TH pins, which every
* loop of the threshold search follows.
.control
let first_gate = 250n
let period = 50n
let trim_bits = 4
let threshold_bits = 6
.endc

* integration tolerance and time-step grid
* The pixel benches run at reltol 1e-3, and every gate slot from grid_from on gets a time point
* every 50 ps from 4.9 to 6.8 ns after it opens, from a mid-gate avalanche's onset to its
* detection. With the grid the delays at 1e-3 lie within 2 ps of those at 1e-4 with the same grid.
* Without it the comparator's slow approach to its decision is taken in steps of up to 1 ns,
* which made the 100 mV delay 12 ps short at tt and 30 ps short at ss_hot.
* abstol is raised tenfold to 10 pA, since two runs at 1e-3 stopped with timestep too small
* on the VDD node at a supply corner or a code change and ran through with it.
* trtol is 1 instead of 7, which holds the truncation error to about what reltol 1e-4 allows
* while Newton keeps its 1e-3. With trtol 7, about one power-up in 16 at ff_cold and one in
* 120 elsewhere stopped with timestep too small: as VDD33 passes 2 to 2.9 V, the level shifters'
* latches resolve inside one long step, a Newton iterate turns to nan and every shorter step
* starts from it. No run of 320 with trtol 1 stopped (doc/design_notes.md, power-up stops at
* reltol 1e-3). It costs about 45 % more time than trtol 7 and moves no delay by more than 2 ps.
.options reltol=1e-3 abstol=1e-11 trtol=1
vgrid grid 0 pwl(0 0 4.90n 0 4.95n 1 5.00n 0 5.05n 1 5.10n 0 5.15n 1 5.20n 0 5.25n 1 5.30n 0
+ 5.35n 1 5.40n 0 5.45n 1 5.50n 0 5.55n 1 5.60n 0 5.65n 1 5.70n 0 5.75n 1 5.80n 0 5.85n 1 5.90n 0
+ 5.95n 1 6.00n 0 6.05n 1 6.10n 0 6.15n 1 6.20n 0 6.25n 1 6.30n 0 6.35n 1 6.40n 0 6.45n 1 6.50n 0
+ 6.55n 1 6.60n 0 6.65n 1 6.70n 0 6.75n 1 6.80n 0 {period} 0 r=0 td={grid_from})
rgrid grid 0 1k

* supplies through their pads, ramped from zero
* The operating point is taken with every supply at zero, where it is unique, and the
* front end then powers up in the transient. Its self-biased and latching blocks made
* the operating point at full supply fail at some corners. The ramps round off over their
* last 10 % and 10 ns, because a sharp corner at full supply stopped one mismatch sample at
* ss_cold with timestep too small at reltol 1e-3.
vvdd vdd_pad 0 pwl(0 0 {0.8*ramp} {0.9*vdd} {ramp} {0.98*vdd} {1.5*ramp} {vdd})
rvdd vdd_pad vdd 0.5
cvdd vdd 0 50p
vvdd33 vdd33_pad 0 pwl(0 0 {0.8*ramp} {0.9*vdd33} {ramp} {0.98*vdd33} {1.5*ramp} {vdd33})
rvdd33 vdd33_pad vdd33 0.5
cvdd33 vdd33 0 50p

* levels that a control block may alter between gates
* Each is a DC source, so an alter moves no edge. Every edge stays in the sources below,
* which the simulator steps to exactly. The levels that reach the circuit directly settle
* through 1 ns of RC, so that an alter makes no step in a node voltage.
vgateenable gate_enable 0 dc 1
varmheld arm_held_set 0 dc 0
rarmheld arm_held_set arm_held 1k
carmheld arm_held 0 1p
vtrigenable trig_enable 0 dc 0
vmark mark 0 dc 0

* gate and arm, each from a kit cell
vgatetrain gate_train 0 pulse(0 {vdd} {tgate} 100p 100p {10n-100p} {period})
bgate gate_src 0 v=v(gate_train)*v(gate_enable)
xgatedrv gate gate_src vdd 0 sg13g2_buf_2
varmpowerup arm_powerup 0 pwl(0 0 {0.8*ramp} {0.9*vdd} {ramp} {0.98*vdd} {1.5*ramp} {vdd} {tgate-5n} {vdd} {tgate-5n+100p} 0)
barmstart arm_start 0 v=max(v(arm_powerup), v(vdd_pad)*v(arm_held))
varmcycle arm_cycle 0 pulse(0 {vdd} {tgate+20n} 100p 100p {10n-100p} {period})
xarmdrv arm arm_start arm_cycle vdd 0 sg13g2_or2_1

* codes through 1 kOhm, each pin at its code level times the ramping supply
vtrimcode0 trimcode0 0 dc {bit(trimcode,1)}
vtrimcode1 trimcode1 0 dc {bit(trimcode,2)}
vtrimcode2 trimcode2 0 dc {bit(trimcode,4)}
vtrimcode3 trimcode3 0 dc {bit(trimcode,8)}
btrim0 trim0_src 0 v=v(vdd_pad)*v(trimcode0)
btrim1 trim1_src 0 v=v(vdd_pad)*v(trimcode1)
btrim2 trim2_src 0 v=v(vdd_pad)*v(trimcode2)
btrim3 trim3_src 0 v=v(vdd_pad)*v(trimcode3)
rtrim0 trim0_src trim0_pin 1k
rtrim1 trim1_src trim1_pin 1k
rtrim2 trim2_src trim2_pin 1k
rtrim3 trim3_src trim3_pin 1k
ctrim0 trim0_pin 0 1p
ctrim1 trim1_pin 0 1p
ctrim2 trim2_pin 0 1p
ctrim3 trim3_pin 0 1p
vthcode0 thcode0 0 dc {bit(thcode,1)}
vthcode1 thcode1 0 dc {bit(thcode,2)}
vthcode2 thcode2 0 dc {bit(thcode,4)}
vthcode3 thcode3 0 dc {bit(thcode,8)}
vthcode4 thcode4 0 dc {bit(thcode,16)}
vthcode5 thcode5 0 dc {bit(thcode,32)}
bth0 th0_src 0 v=v(vdd_pad)*v(thcode0)
bth1 th1_src 0 v=v(vdd_pad)*v(thcode1)
bth2 th2_src 0 v=v(vdd_pad)*v(thcode2)
bth3 th3_src 0 v=v(vdd_pad)*v(thcode3)
bth4 th4_src 0 v=v(vdd_pad)*v(thcode4)
bth5 th5_src 0 v=v(vdd_pad)*v(thcode5)
rth0 th0_src th0_pin 1k
rth1 th1_src th1_pin 1k
rth2 th2_src th2_pin 1k
rth3 th3_src th3_pin 1k
rth4 th4_src th4_pin 1k
rth5 th5_src th5_pin 1k
cth0 th0_pin 0 1p
cth1 th1_pin 0 1p
cth2 th2_pin 0 1p
cth3 th3_pin 0 1p
cth4 th4_pin 0 1p
cth5 th5_pin 0 1p

* SPAD, HV node and its restorer, closed from 5 ns after a gate to 5 ns before the next
* While gate_enable is 0 the restorer stays closed, so that no level that a bench sets on
* the anode leaves the cathode off V_BD.
vrestoretrain restore_train 0 pulse(1 0 {tgate-5n} 100p 100p 20n {period})
brestore restore 0 v=1-(1-v(restore_train))*v(gate_enable)
xhv gdrv cathode restore hv_node
xspad cathode anode trig spad amp={amp} cj={spad_cj}

* triggers: trig1 and trig2 at fixed times, and one at mid-gate in every gate from trig_from on
* while trig_enable is 1. The train starts late by default, so that its edges add no time points.
vtrigfixed trig_fixed 0 pwl(0 0 {trig1} 0 {trig1+20p} 1 {trig1+100p} 1 {trig1+120p} 0 {trig2} 0 {trig2+20p} 1 {trig2+100p} 1 {trig2+120p} 0)
vtrigtrain trig_train 0 pulse(0 1 {trig_from+5n} 20p 20p 80p {period})
btrig trig 0 v=v(trig_fixed)+v(trig_enable)*v(trig_train)

* bench current into ANODE for the threshold search, in mA, mA/ns and ns
* With ARM high the flag stays reset and MN stays on, so the current sets the sense
* difference. It ramps at anode_slope from anode_from on.
vanodecurrent anode_current_set 0 dc 0
ranodecurrent anode_current_set anode_current 1k
canodecurrent anode_current 0 1p
vanodeslope anode_slope 0 dc 0
vanodefrom anode_from 0 dc 0
banode 0 anode i=1m*(v(anode_current)+v(anode_slope)*max(1e9*time-v(anode_from), 0))

xafe gate arm trim0_pin trim1_pin trim2_pin trim3_pin th0_pin th1_pin th2_pin th3_pin th4_pin th5_pin gdrv anode det photon vdd vdd33 0 afe

* next stages
xdetload det_next det vdd 0 sg13g2_buf_1
xphotonload photon_next photon vdd 0 sg13g2_buf_1
