# Design notes

Each entry is a design failure met on the way, with its cause and its fix. Figures are from the schematic unless an entry says otherwise.

## Dummy residue of plus and minus 22 mV at every trim code

A trial of the trim array alone (ideal 300 ps ramp on GDRV, both anodes on 90 Ohm, tt) left a residue of about +24 and -22 mV at the best code, against a 10 mV budget. The dummy's fixed capacitor had been sized so that both anodes carried the same capacitance to ground. The real anode, however, sees its junction in series with the cathode node (C_HV plus 100 fF), so its effective capacitance is about 35 fF lower than the junction's, and its time constant on the sense resistor was about 3 ps shorter. A ramp's corners turn that difference into a bipolar residue of about the spike times the ratio of the time constants. The fixed capacitor was cut from 52 fF to 17 fF, which brought the best code to about plus and minus 10 mV on the same ideal ramp.

## Trim units lagging GDRV by 30 ps

In the same trial the trim plates lagged GDRV by about 30 ps, which also shows up as a bipolar residue. The transmission gates were widened four times (2.4 um NMOS and 4.8 um PMOS for each unit), which removed about a third of the residue. The rest is the series-junction effect above.

## Level shifter divider that stopped the operating point

A lower static current was tried in the level shifter's cascode divider, with rppd bars of 900 and 1100 um. With six such dividers in the front end the operating point failed at tt (source stepping and the transient fallback both stopped with timestep too small), while the block had run alone. The bars were kept at 225 and 275 um (about 13 uA), with the ratio moved from 0.5 to 0.45 of VDD33 so that the lv drains under the cascodes stay under 1.32 V at ff_cold.

## Operating point lost at ss_cold and ss_hot

Every pixel bench stopped at the ss corners with the operating point unsolved (gmin and source stepping failed, then the transient fallback failed at its first step), while the blocks converged one at a time. Dropping blocks showed two causes. The level shifters' latch nodes were held high only by 0.3/2 um keepers, whose current at ss and -20 C is close to the pull-downs' leakage, so six nearly floating nodes shared one Newton solve. The keepers are now 0.5/0.4 um, about a tenth of the pull-down. The threshold units in comp_in had bare switches, so an idle unit's source node floated. Each unit is now steered between OUTD and VDD, which also keeps the mirror settled when the code changes.

## Operating point still lost after the keeper change

With the stronger keepers the ss corners solved, but tt and ff_cold then failed in the same way, and dropping single capacitors of the trim array moved the failure about. The operating point at full supply was simply ill-conditioned, with six latches, a self-biased reference and long rppd bars in one Newton solve. The pixel benches now take their operating point with every supply at zero and ramp the supplies over 20 ns, with ARM held high. The first gate opens at 200 ns. The bias lines were within 0.1 % of their final values by 195 ns at ss_cold. Every bench's first transient is thus a power-up, which the flag's unknown power-up state needed anyway.

## Departures from the plan

- The trim LSB is 4.7 fF, 3 % of the driven capacitance, rather than 1.6 to 1.8 %. The codes span 0.79 to 1.24 of the driven capacitance, so a SPAD at +12 % on a die with small cmim (0.9) is still inside the range. Half an LSB is about 2.4 mV of residue at the largest spike.
- The fixed capacitor on DANODE matches the real anode's effective capacitance (its junction in series with the cathode node), not its junction capacitance. See the first note.
- gate_drv sets its slew with a series rppd on each output device, so that the spread between ss_hot and ff_cold follows the resistor rather than the transistors.
- The level shifter uses lv input devices under hv cascodes biased at 0.45 VDD33, so the quench path needs no hv NMOS driven from 1.08 V.

## Detection spread of 523 ps at ss_hot

At ss_hot the 100 mV avalanche was detected after 1426 ps and the 200 mV one after 903 ps, a spread of 523 ps against 500. The real sense peak for that case is only 64 mV, because the cathode droops about 1 V/ns, so the overdrive at the 44 mV threshold is about 20 mV. The time was lost in comp_out, not in comp_in: OUTR crossed OUTD about 410 ps after onset, but the comparison node Z had to climb from near ground to about 0.5 V before the replica stage switched. The replica PMOS was cut from a half to a quarter of its mirror, so it trips early on the Z ramp, and the comp_out tail went from 8 to 10 units. The 5 mV of offset that this adds is taken out by the threshold reference width in bias (4.2 to 4.9 um), which keeps code 4 at 40 mV at tt. The spread at ss_hot is now 345 ps, and comp_out draws about 0.12 mW more.

## Function bench failing at ff_cold on the breakdown check

After the comp_out speed-up the function bench reported below_breakdown_ok = 0 at ff_cold. The check had started its window at the quench time, when the anode crosses 2.5 V. At ff_cold the excess bias is 2.75 V, so at that instant the SPAD is still 80 mV above breakdown and the avalanche is still ending; 250 ps later it sat at 13.9 V. The window now starts when the anode reaches 90 % of its quenched level, and a test case keeps a SPAD that goes back above breakdown during the hold failing.

## Threshold current still settling at the first gate

The first gate had been placed at 200 ns after a check of the bias lines' voltages. The threshold units follow NB with a gain, so their current settles more slowly than the lines look. We measured it with one extra threshold unit (2/4 um on NB, drain at VDD) added to a copy of the pixel harness, with the benches' own 20 ns supply ramp and no gate, at ss_cold (`signoff sim` on that copy, 580 ns run). The unit's current reached its final 8.76 uA within 0.5 % only at 223 ns, within 0.2 % at 259 ns and within 0.1 % at 286 ns. It was still 0.9 % low at 200 ns. PB33 and NG settle on the same 40 ns time constant, so the slow mode is the beta multiplier's own loop, not the NB node. The first gate now opens at 250 ns in every pixel bench (tgate in pixel.sp, first_gate for the control blocks, FIRST_GATE in measure.py), where the current is within 0.25 %.

## Gate edge at 476 ps on the extracted core

With the drawn core in the pixel benches, edge at ss_hot gave a rise of 476 ps (fall 464 ps) against 431 ps on the schematic. Extraction puts 95 fF of wiring on GDRV inside the core, mostly the trim array's plate tracks and their VSS shields (62 fF to VSS), where the schematic had none. The slew resistors of gate_drv were shortened from 8 to 6 um (w 10 um), which gave 432 ps rise and 425 ps fall at ss_hot and about 250 ps at ff_cold (edge bench, afe with the extracted core).

## Layout rules met while drawing the core

- Metal1 to Metal3 via stacks of the kit carry only 0.058 um2 of Metal2 and Metal3, under the 0.144 um2 minimum (M2.d, M3.d). Every stack that skips a metal now gets a 0.3 by 0.5 um landing on each inner metal (jump in layout/core.py).
- A row of 1 um ntap1 cells broke NBL.a and NBL.b, because each draws its own nBuLay. comp_out uses one long ntap1 instead.
- The trim array's first cut had the well tie within 0.62 um of the well edge inside thick oxide (NW.e1) and a pmos over 20 um from any tie (LU.a). The ties moved, and a second one went to the far end.
- In comp_in a tail drain column fell 0.02 um from a pair source column, which merged their vias (V1.a). They share one via now.

## Output imbalance of comp_in

The first extraction of comp_in gave OUTD 24.1 fF of wiring and OUTR 20.7 fF. The threshold switches hang on OUTD only, and their source columns couple to S0 to S3 and VDD, besides the 2.6 um2 of drain junction they add. Four switches of the same sizes were added on OUTR with their gates at VSS and their sources on the same unit nodes, drawn as mirror images beside the OUTR drop. OUTR and OUTD now carry 24.07 and 24.17 fF in comp_in alone, and 30.41 and 30.45 fF in the whole core. The trip point at code 4 moved by 2 uV (offset bench, tt, schematic).

## comp_out's pair coupling one-sided

comp_out's first layout coupled OUTD to its load node A with 1.5 fF and OUTR to B with only 0.2 fF, because both drain tracks ran on the same side of the pair. Each side's drains now leave beside its own gate track, OUTR up and OUTD down, which gives 1.53 and 1.52 fF.

## GDRV coupled into the trim plates

The trim array's first pex showed 44 fF from GDRV to the bit-3 plate, from full-width neighbouring Metal3 tracks under each row. A plate whose bit is off would follow the gate edge through it. GDRV now runs between VSS shields and the bit tracks are short, which brought it to 10 fF, mostly the bit-3 switch's own interleaved strips.

## Trim codes two lower on the drawn core

The base and fixed capacitors are now 26 and 4 units of the 1.72 um trim unit (122.5 and 18.9 fF against 120.2 and 16.9 fF before, from the kit's area and perimeter terms). Drawn, DANODE also carries 8.3 fF to GDRV and 10 fF to VSS from the TopMetal1 sheet over the plates' Metal5 margins. The best code therefore fell by two to three (falseout at tt, 8 on the schematic and 6 extracted). spread still found codes inside the range at every corner it was run at: 12 and 5 at ff_cold, 9 and 3 at tt, 6 and 1 at ss_cold, for the SPAD at +12 and -12 % (afe with the extracted core). Taking two base units out would centre the range again, but ss_cold at -12 % still has one code in hand, so we left the array as drawn.

## Quench time short of the 2 ns stretch at ss_hot

With the extracted core, the aval bench at ss_hot gave quench times of 2958, 2498 and 2334 ps for the 100, 150 and 200 mV avalanches. They meet the 3 ns limit, the 100 mV case by only 42 ps, and miss the 2 ns stretch. Every figure in this entry is from the afe with the extracted core, run with `signoff sim signoff/priquench.toml aval --corner ss_hot --samples 0` unless another bench or corner is named. We probed the quench path in a copy of the aval deck that saves its nodes (100 mV run, 10 ps steps). Of the 1.37 ns from DET to the anode at 2.5 V, about 330 ps went between the MN gate falling below 0.5 V and the MP gate reaching half swing. MP's enable is a NOR of QHB and the MN gate, and QHB comes from the y side of the level shifter, which rises only after x has fallen, through the series pull-up. QHB therefore fell about 160 ps after QH and after the MN gate, and the NOR's 3 um series pair then took 210 ps to lift mpon into the 10 um of the MP gate driver.

| step of the 100 mV quench at ss_hot | before | kept |
|---|---|---|
| DET to Q (flag) | 272 ps | 273 ps |
| Q to QH (level shifter) | 419 ps | 404 ps |
| QH to the MN gate at 0.5 V | 149 ps | 148 ps |
| MN gate at 0.5 V to the MP gate at half swing | 329 ps | 168 ps |
| MP gate at half swing to the anode at 2.5 V | 203 ps | 199 ps |

We made three attempts. The detection delays stayed at 1587, 1155 and 996 ps in each.

| attempt | quench, 100 mV | 150 mV | 200 mV | verdict |
|---|---|---|---|---|
| none | 2958 ps | 2498 ps | 2334 ps | |
| 1, MP enable from a local inverse of QH | 2807 ps | 2347 ps | 2180 ps | kept |
| 2, faster level shifter, on top of 1 | 2776 ps | 2316 ps | 2150 ps | kept |
| 3, doubled flag reset gate, on top of 2 | 2693 ps | 2229 ps | 2063 ps | rejected |

1. The quench cell now enables MP from its own inverter on QH (1.5 um NMOS, 0.6 um PMOS) instead of QHB. The NOR's series PMOS went from 3 to 6 um, and the MP gate driver from 6/4 um to 4/8 um (pull-up/pull-down), because MP's turn-off on re-arm is not urgent while MN comes on over nanoseconds. MP still starts only after MN is off. At ss_hot its gate crosses VDD33 - 0.7 V 120 ps after the MN gate falls below 0.5 V (135 ps with attempt 2).
2. In the level shifter the cascodes went from 12 to 16 um and the OUT inverter's PMOS from 6 to 9 um, for the 27 um of gate on QH. QH came 30 ps earlier. The x node itself fell no sooner, because the slow rise of Q limits the pull-down's gate drive.
3. The flag got a second reset NOR in parallel, since Q rose in about 200 ps on the 1.1 um effective series PMOS of one nor2_2 driving about 9 um of shifter input. mpon's pull-down also moved from QHB to the local inverse, because with attempt 2 QHB was again late enough to fight the pull-up. The function bench at ff_cold then gave lv_device_voltage = 1.515 V at the flag's set gate, against 1.412 V with attempt 2. The doubled gate pulls Q down faster when ARM rises, and Q's fall couples QB to -0.2 V. The attempt was taken back.

Attempt 2 is kept. With it, aval gave 2410, 2058 and 1928 ps at ss_cold and 1722, 1346 and 1222 ps at ff_cold, with every detection row met at both. The function bench gave ok = 1, det_during_arm = 0 and recharge_ok = 1 at tt and ff_cold, and lv_device_voltage = 1.412 V at ff_cold (the flag's overshoot that signoff/pending already names). The supply power at tt is 2.455 mW (power bench), falseout at ff_cold has no outputs, and the gate edge at ss_hot is 435 ps rising and 430 ps falling (edge bench). On re-arm at ss_hot, MP's gate is within 0.3 V of VDD33 1.62 ns after ARM rises, and the MN gate reaches 0.5 V only at 2.41 ns and 90 % at 6.56 ns, so both sense nodes stay under 51 mV and within 5 mV of each other (the probe deck, 100 mV run). At ff_cold the same margin is 0.88 ns against 1.56 ns, the sense nodes stay under 73 mV and within 18 mV of each other, and on the quench edge MP starts when the MN gate is already at 0.04 V.

The stretch cannot be met with the present core. The quench time is the detection delay plus the time from DET to the anode at 2.5 V, which is now 1.19 ns at ss_hot. At 100 mV the core alone takes 1587 ps, which leaves 413 ps, less than the flag and the level shifter take together. At 150 mV 845 ps would be left, about 320 ps under the present figure. None of the steps left has much to give. The flag's NOR pair works from a DET edge that takes about 360 ps from 10 to 90 % in the core, the shifter has two hv stages, the non-overlap margin is about 135 ps, and MP needs about 200 ps from half gate swing to bring the anode to 2.5 V. At 200 mV the kept design is 150 ps short. A faster Q edge that does not upset QB (a buffer after the latch) and the mpon pull-down from attempt 3 are what is left to try there.

## Detection too slow on the extracted core

The first sign-off run with the drawn core missed two locked rows: the 100 mV detection took 1587 ps at ss_hot (limit 1.5 ns) and the spread was 616 ps at tt and 591 ps at ss_hot (limit 500 ps), against 1048 and 345 ps on the schematic in release 1. A probe of the 100 mV avalanche at ss_hot (code 4, trim code 3) gave DET after 1604 ps extracted and 1088 ps on the schematic. comp_in's outputs crossed about 100 ps later and peaked at 18 mV of overdrive instead of 25 mV, but most of the loss was comp_out's comparison node Z, which climbed at 0.31 V/ns instead of 0.49 V/ns. Extraction showed 3.6 fF from Z to Y, the inverting stage that Z drives, so the coupling acted as a Miller capacitor several times its size. Two changes were made:

- comp_out's channel tracks were reordered so that Z and Y no longer lie side by side (Z now sits between C and DET, and Y between the nmos row and C). Z to Y fell to 1.0 fF, and the probe gave 1471 ps.
- comp_out's tail now runs at 1.5 times its current, from a PB12 reference of 1.5 times the NB current (xmnc m = 3 in bias). The probe gave 1328 ps, and twice the current gave 1258 ps.

More current in comp_out shifts its systematic offset and moves every code's trip point down (offset bench, afe's bias with the extracted core, nominal). At twice the current, code 1 tripped at -2.3 mV at ff_cold and code 15 at 90.8 mV at ss_cold, which misses the 20 to 100 mV span. A larger threshold reference (xmp3) was tried to lift the codes back, but it scales comp_out's current too and widens the step, and at ss_hot code 4 then tripped at 51 mV, which made the 100 mV detection 1667 ps and the spread 767 ps. At 1.5 times the current code 1 trips at 2.8 to 3.6 mV and code 15 at 106 mV at ss_cold, code 4 at 33.8 mV at tt, and the step stays about 10 mV, which bounds how far above 40 mV the 40 mV rows can land. The aval figures with both changes (afe with the extracted core, nominal runs) were 969, 1256, 1311 and 851 ps for the 100 mV avalanche at tt, ss_cold, ss_hot and ff_cold, with spreads of 329, 474, 445 and 290 ps, and supply power was 2.59 mW at tt. The spread at ss_cold is the figure with the least margin, because code 5 trips just under 40 mV there and the bench takes code 6 at 45.6 mV.

## lv device voltage over 1.32 V at ff_cold

The function bench at ff_cold gave lv_device_voltage = 1.411 V in the release 2 sign-off run, against 1.32 V. The worst device was the flag's set gate. When DET rises, QB falls in about 40 ps (95 to 25 %), and the reset NOR's gate-drain capacitance kicks Q to -84 mV before Q starts to rise, while the gate's PMOS source sits at VDD. Other nets did the same at their own edges: PHOTON peaked at 1.389 V, the quench shifter's inverted input at 1.345 V, and the bench's GATE and ARM, both kit standard cell outputs, at 1.350 and 1.354 V. These are edge kicks of some tens of ps, not levels held.

Three attempts were made on a probe deck of the flag alone, run with signoff sim at ff_cold and ss_hot and not kept in the project. In it DET comes from an sg13g2_buf_2 with 150 ps input edges, Q drives the quench level shifter and PHOTON an sg13g2_buf_1. The probe's DET edge is faster than comp_out's, so its baseline undershoot of Q is -157 mV at ff_cold, and Q rises 80 ps after DET (204 ps at ss_hot).

| attempt | Q undershoot, ff_cold | set gate, ff_cold | DET to Q, ss_hot |
|---|---|---|---|
| baseline | -157 mV | 1.477 V | 204 ps |
| 1, 5 fF and 10 fF on QB | -130 and -110 mV | 1.450 and 1.430 V | 218 and 232 ps |
| 2, set NOR at x1 drive | -89 mV | 1.409 V | 202 ps |
| 3, DET from a x1 driver (a slower edge) | -142 mV | 1.462 V | 212 ps |

Attempt 1 costs about 4 ps of quench delay at ss_hot for each 8 mV it gains. Attempt 2 is the best, with no delay cost, but it still leaves the set gate 89 mV over the rail. In every case the ARM driver (sg13g2_buf_2, a 100 ps input edge) peaked at 1.3675 V on its own, so the kit's own standard cells put more than 1.32 V across an lv device at ff_cold. No design that uses them at a 1.32 V supply can meet a limit that counts every instant. The row stays in signoff/pending as out of reach, with the sign-off figure. Attempt 2 was not taken into the design, because the next devices (the quench shifter's input inverter and the PHOTON buffer, 1.403 V) would still hold the figure near 1.40 V.

## Sequencer held in reset through d_cosim

The first run of priquench kept GATE high and ARM low from the start. With Icarus under d_cosim the first node of each vector is its most significant bit, so a vector written in the order of the wrapper's bit numbers (clk first) put RST_N on a HOLDOFF bit and held the sequencer in reset. A first probe deck did not show it, because its stimulus looked the same in either order. cells/priquench.sp now lists the bridge and d_cosim nodes from din[7] down to din[0] and from dout[1] to dout[0]. d_cosim also delays its outputs by 1 ns unless its model sets a delay, which the deck now does.

## Late photon not in the last nanosecond

The function bench aims one photon at the last nanosecond of a gate. On priquench it led the closing edge by 922 ps, because GATE now comes through the sequencer, its bridges and a kit buffer, about 0.3 ns later than from the bench's buffer on afe. The trigger moved 0.3 ns later, and the measurement now rejects a lead outside 0.4 to 0.9 ns as a bench error rather than a pass.

## Flow stopped at the power grid

With an 80 um square die the stock flow stopped at floorplan with PDN-0185, because the grid's TopMetal1 straps need a core more than about 54 um wide. flow/config.mk now asks for a 100 um die for the forty cells. GATE_IN's 0.2 ns minimum input delay is under the clock tree's 0.28 ns latency, so the flow put a delay cell on gate_in for hold. That delays GATE by about 0.58 ns at the slow corner, and both edges alike, so the window width is kept.

## Model spread first over 500 ps

The model's first comparator law, one pole in comp_in and a plain integrator in comp_out, was up to 24 ps off the core's own step responses, and its sense network came out 2.5 % low. The spread it gave at ss_hot was 504 ps, against 445 ps on the transistors. comp_in now has a limited swing and a right-half-plane zero (about 55 ps, the pair's gate-drain feedthrough), comp_out starts its integration a fitted lead below the DC trip, MN's resistance is taken at 1.5 mA, and comp_in is biased in the anode block so that SENSE_R carries its real capacitance. The step fits are now within 3 ps, and the model agrees with the 150 mV transistor case within 19 ps at every corner. Its spread still lies within about 15 ps of the transistors' at ss_cold and ss_hot, which leaves model_spread little margin there.

## Model quench too short

With MN and MP as ideal switches, the avalanche current charged the model's anode too fast and its quench time came out about 100 ps short at ss_cold. The model now adds the quench path's DET-to-2.5 V time measured on the block (DET driven with the core's own DET edge) to its detection delay. It leaves out the avalanche's own help in charging the anode, so it reads 11 to 69 ps long.

## Noise shares from the per-device spectra

ngspice's integrated per-device totals after .noise were implausible for the PSP devices (their sum was 1.55 mV against an output total of 0.8 mV). The jitter bench integrates the per-device spectra of the noise plot over its own band instead, and checks first that one rppd bar gives 4kTR.

## Trim codes at the bottom of the range

With the base at 26 units and the fixed capacitor at 4, the spread bench found trim code 1 for the SPAD at -12 % at ss_cold and 12 for +12 % at ff_cold, so the low end had no code in hand. A base unit is worth one trim LSB, so one unit moved from the base (GDRV to DANODE) to the fixed capacitor (DANODE to VSS): base 25, fixed 5. DANODE's total and the array's geometry stay, and every best code rises by one. With the release 3 threshold and only this change, spread found codes 7 and 2 at ss_cold and 13 and 6 at ff_cold for the SPAD at +12 and -12 %, with no output at either edge, and falseout found code 7 at tt (6 before). These are runs of afe with the extracted core (`signoff sim` of spread at ss_cold and ff_cold, falseout at tt).

Bit 0 holds the array's centre unit, so five fixed units cannot be point-symmetric. They sit mirrored about the centre column, one of them at the bottom of that column, and their centroid is still the centre. Bit 3's two units on the centre column moved to the ends of the middle row to make room.

## Threshold step of 10 mV

The release 3 threshold had four binary bits of 2/4 um units on NB. Every 40 mV bench takes a code on one side of 40 mV, so the code it ran at lay anywhere within one step above 40 mV, and the detection spread grows by about 30 ps for each mV. On the extracted core with afe's bias (offset bench, release 3 core) the step from code 2 to code 4 was 10.3, 8.4, 11.3 and 10.5 mV a code at tt, ss_cold, ss_hot and ff_cold, and it shrinks at high codes, where OUTD falls and the units lose headroom (7.2 mV a code between codes 10 and 15 at tt).

The threshold now has six binary bits (TH0 to TH5) with a least step of a quarter of the old unit. The step follows the unit current over the pair's gm, and it still moves by 1.35 times between ss_cold and ss_hot. We kept that drift and chose the step for ss_hot, where it is largest; six bits then still reach past 100 mV at ss_cold, where it is smallest. A threshold that drifts less would need a unit current that follows the pair's gm more closely than the constant-gm bias does, which means a new reference and a change to comp_out's current, which comes from the same NB line. A fifth bit of half weight would have left a step of about 5 mV at tt.

| group | devices | weight in codes |
|---|---|---|
| pedestal | one 2/4 um unit, switch gate at VDD | 4, always on |
| bit 0 | one 0.5/4 um device | 1 |
| bit 1 | one 1/4 um device | 2 |
| bits 2 to 5 | 1, 2, 4 and 8 units of 2/4 um | 4 to 32 |

Bits 2 to 5 and the pedestal keep the NB reference's own geometry, so their ratio to the reference holds at every corner, and each unit is its own instance. Made entirely of quarter-width units, the array would have needed 67 devices. Bits 0 and 1 are narrow devices instead, and they come out weaker than their width (threshold bench): by 2 % at tt and by 11 % (bit 0) and 6 % (bit 1) at ss_cold. So every carry into bit 2 takes a step about a third of a code larger than its neighbours (2.61 mV against 1.87 mV at ss_cold). The largest step in the 20 to 60 mV band is the carry into bit 4 at ss_hot. The switches keep their old width for each unit's current (0.5 um a unit), with 0.3 um for bits 0 and 1.

In the layout the 18 devices sit in two rows of nine around the NB strap, each slot point-symmetric with its mirror in the other row, so bits 3 to 5 share the array's centre. The six switch pairs and the pedestal's switch sit beside the OUTD drop with their off twins mirrored beside the OUTR drop. The code inverters no longer fit between them, so their nmos and pmos devices stand in two short rows of their own and are joined on the code tracks. The core grew from 10325 to 10908 um2, and its wiring from 603 to 662 fF (pex of signoff/core.toml).

The threshold bench measures the step in one transient on a slow ramp (0.15 mV/ns at the sense difference). At each rise of DET the deck raises the code by one and steps SENSE_R down by 3 mV, so DET falls at once and the next rise is the next code's trip. It stops after the first code above 62 mV. A second transient does the same for code 39 and code 63. benches/threshold.py finds the rises and reads the code from the TH pins. The figures below come from `signoff sim signoff/priquench.toml threshold` and `offset` at each corner, on afe's bias with the extracted core, untrimmed.

| figure | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| code 1 | 5.3 mV | 5.3 mV | 10.5 mV | 6.1 mV |
| code 15 (offset bench) | 41.1 mV | 34.4 mV | 49.2 mV | 42.6 mV |
| lowest code at 40 mV or more | 15, 41.0 mV | 18, 40.6 mV | 12, 41.3 mV | 15, 42.6 mV |
| largest step, codes from below 20 mV to above 60 mV | 2.77 mV | 2.62 mV | 3.24 mV | 2.66 mV |
| code 39 | 95.8 mV | 80.1 mV | 103.1 mV | 102.2 mV |
| code 63 | 136.0 mV | 115.0 mV | 136.7 mV | 149.3 mV |

Code 15 is the code nearest 40 mV at tt, and the offset rows use it. Over 30 mismatch samples at tt its trip has a sigma of 4.49 mV on afe's bias and 3.46 mV on the core alone, against 3.83 and 2.69 mV at code 4 in release 3. By the kit's mismatch parameters the threshold array's own share is well under 1 mV at this code. Another draw of the core's 30 samples (`signoff sim signoff/core.toml core_trip --samples 30 --seed 2`) gave 2.92 mV on this core and 3.69 mV on the release 3 core at code 4, so the difference is the draw, which the added devices reshuffle, and not the design. At the 40 mV code one more unit runs into VDD than at the old code 4, which raises the core's VDD current by 6.6 uA at tt (operating point of the schematic core with afe's bias, inputs at zero).

## Code 1 below zero with a 2.6 mV step

comp_out's offset puts the trip point of code 0 below zero, at about -8, -5, -4 and -7 mV at tt, ss_cold, ss_hot and ff_cold (extrapolated from release 3's codes 1 and 2). With a quarter of the old step, code 1 would have tripped at about -5 mV at tt, and a span row met only by a negative figure fails. The pedestal unit, always switched onto OUTD, lifts every trip point by four codes. Code 1 now trips at 5.3 to 10.5 mV (table above). The pedestal is a unit on NB and moves with the step over the corners. We did not remove comp_out's offset itself, since it comes with comp_out's speed (see "Detection too slow on the extracted core").

## Output imbalance with six switches

The first extraction of the six-bit core gave OUTD 34.84 fF of wiring and OUTR 33.82 fF. OUTD had 4.22 fF to VDD against 1.41 fF on OUTR, because the six xd drains, which are VDD, cross the OUTD bus on their way to the VDD bus. The twin side now has a VDD line in the mirror place of each xd drain, from the switch row up to the VDD bus, which gives OUTR 34.93 fF and OUTD 34.84 fF (pex of signoff/core.toml). A mirror of the pedestal switch's gate riser as well gave 35.07 fF against 34.84 fF and was left out.

## Model detecting avalanches that the transistors miss

The model's curve gave a detection delay of 1819 ps for a 70 mV avalanche at tt (model bench on 2499340), but afe at the same 44.05 mV code did not detect even 72 mV (the afe runs below). comp_out's law integrated comp_in's output from a fitted lead below the DC trip and never forgot it, so a signal that had dropped back below the trip still counted, and an input held a few mV under the trip was detected in the end. The core block's steps all stay above the trip, so nothing in the fit saw that regime.

An avalanche counts as detected within the gate when DET rises through half of VDD after the onset and before the gate's closing edge, which we take as the start of the fall of GATE's bench pulse, 10 ns after that pulse opens (detected_within_gate in model/equations.py). The model finds the smallest such amplitude at mid-gate by bisection to 0.1 mV, and its curves start there. The model bench then runs afe from power-up at the codes of its own search, once 10 mV above that amplitude and once 10 mV below, and model_sensitivity counts the cases that disagree with the model.

A first fix gave comp_out's comparison node a leak of charge over lead, which puts its settled level at the decision exactly when the input rests at the DC trip. It fitted the steps (0.8 ps at tt) and gave 75.1 mV at tt, but at ss_hot the lead ran to its 80 mV bound, the smallest amplitude came out at 85.3 mV while afe detected 75.3 mV after 2014 ps, and model_spread rose to 534 ps. That leak forgot a decaying signal too soon, and the steps cannot tell how soon is right. The core block now also runs eight pulses that rise at once to 46 to 76 mV (bench current on 90 Ohm) and decay with 4 ns, as the sense node does while the cathode droops, and the leak is a fourth fitted parameter of comp_out. The fit then held the steps within 5.4 ps and the detected pulses within 4.6 ps at every corner, and got every pulse's detection right (at tt the 58 mV pulse tripped after 1705 ps and the 55 mV one did not). The leak came out at 0.79, 0.84, 0.93 and 0.46 ns at tt, ss_cold, ss_hot and ff_cold.

Model bench runs (`signoff sim ... model`, afe with the extracted core, static codes from the bench's own search):

| corner | trip of the code | smallest detected, model | 10 mV above: afe delay, sense peak | 10 mV below: afe, sense peak | model_agreement | model_spread |
|---|---|---|---|---|---|---|
| tt | 44.05 mV | 73.0 mV | 1199 ps, 63.3 mV | not detected, 48.9 mV | 9.0 ps | 342 ps |
| ss_cold | 45.56 mV | 85.1 mV | 1345 ps, 69.8 mV | not detected, 56.2 mV | 1.4 ps | 511 ps, missed |
| ss_hot | 42.43 mV | 78.3 mV | 1493 ps, 64.9 mV | not detected, 51.2 mV | 22.6 ps | 506 ps, missed |
| ff_cold | 45.42 mV | 73.3 mV | 1046 ps, 64.0 mV | not detected, 49.5 mV | 8.3 ps | 295 ps |

Single afe runs of the same deck placed the transistors' own boundary. At tt (codes 6 and 5) 65.1 and 72 mV were not detected (at 72 mV DET peaked at exactly half swing and fell back) and 75, 78 and 85.1 mV were, after 1483, 1340 and 1156 ps. At ss_hot (codes 3 and 4) 70 and 72.5 mV were not detected and 75.3 mV was. The model's 73.0 mV therefore lies inside the transistors' bracket of 72 to 75 mV at tt, and its 78.3 mV lies 3 to 6 mV above their bracket of 72.5 to 75.3 mV at ss_hot, on the safe side. The same 85.1 mV case with `tran 1n` gave 1138 ps against 1156 ps with `tran 100p`, so the deck keeps 100p.

model_spread is now missed at both slow corners, by 11 ps at ss_cold and 6 ps at ss_hot, where the release 3 model gave 490 ps at each. The transistors' own spreads are 474 and 445 ps (aval, release 3 run). The model is accurate at 150 mV (1.4 and 22.6 ps) but late near 100 mV: at ss_cold it gives 1386 ps for 95.1 mV against 1345 ps on afe, and 1288 ps for 100 mV against 1256 ps in aval, and at ss_hot 1384 ps for 100 mV against 1311 ps. Two input errors that the new law no longer hides add up there. The model's SENSE_R lies 0.6 to 1 % under afe's at ss_cold and 1.3 to 2 % at ss_hot while SENSE_D agrees (95 mV cases), and the core block trips 0.12 to 0.33 mV above afe at the same code (trip_mv against afe_trip_mv at every corner). Taking afe's trip into the model (offline, on the same runs) gave 502 and 497 ps, and a refit with ten pulses up to 125 mV gave the same 505 ps at ss_hot, so the law is not the cause. The gap in SENSE_R is still open, and the row stands in signoff/pending.

## lv device voltage held for 200 ps

lv_device_voltage counts every instant, and at ff_cold it is set by edge kicks of some tens of ps (see the entry above on it). lv_device_voltage_held takes, for each lv device, the highest level that the spread of its terminal voltages stays at or above for a continuous 200 ps, and the worst device. The function bench (`signoff sim ... function`, priquench with the extracted core) gave 1.2022 V at tt and 1.3210 V at ff_cold, against 1.3006 and 1.4189 V counted at every instant. At ff_cold the held figure comes from nodes that sit a fraction of a mV outside the rails while VDD is at 1.32 V: OUTR and OUTD at -1.0 mV during the bias start-up at 31.6 ns (comp_out, 1.3210 V), and after it the TH2 pin at 1.3206 V and the flag's gates at 1.3204 V. The same run held 1.3259 V for 100 ps, 1.3205 V for 1 ns and 1.3200 V for 5 ns. The row therefore has no margin at the top of the supply range, and it stands in signoff/pending with its figure.

## Pixel benches powering up in every transient

CI spent 314 CPU-minutes, most of it in the pixel benches, because every transient of a pixel bench started from zero supply and ran 250 ns before its one gate, and a bench ran six to nine of them (the trim bisection, the threshold ramps and the measuring transients). The operating point at full supply has failed on this circuit (see above), so the ramped power-up stays, but each pixel bench now powers up once and does the rest in the same transient. The control block stops the run with `stop when`, changes DC levels with `alter` between gates and resumes. Every edge comes from a source defined before the run, because a corner added by an alter gets no breakpoint. The shared search is benches/trim_search.sp on the harness benches/pixel.sp, both with `tran 1n`.

| part of the run | what happens |
|---|---|
| 0 to 250 ns | supplies ramp over 20 ns, ARM high, no gate |
| threshold, from 250 ns | ARM high, no gate. A bench current into ANODE holds SENSE_R - SENSE_D at 40.0 mV after one correction. Each threshold bit is kept or dropped on DET's level 8 ns after it is set, most significant first. The two codes either side of 40 mV then get their trip points on 0.4 mV/ns ramps, as before, and the bench's rule picks one. |
| trim, from the first free slot (400 ns) | one gate a slot with ARM high and the chosen threshold code. Codes a quarter and three quarters up the range come first, then the code below the residue's zero on the line through the nearest codes either side, until two neighbours straddle the zero. The smaller peak of the two is kept. |
| measuring gates | at the codes found, each slot marked on the node mark for benches/measure.py |

The number of threshold bits is `threshold_bits` in pixel.sp's control block and THRESHOLD_BITS in benches/measure.py. The bit search covers every code, so no window has to start where 40 mV lies by design. A six-bit threshold needs the two extra pin lines in pixel.sp and top.sp and those two numbers.

Two benches differ. edgearr places its early trigger before a second power-up, 10 ps ahead of the opening edge's 50 % point as the search measured it at the chosen code (the trigger's own half rise is 10 ps), and runs the early avalanche in the first gate and the mid-gate one in the next. The new detection bench, which carries detection_spread_mismatch, skips the trim search. A mid-gate avalanche comes 5 ns after the edge, when the residue has decayed, so the dummy keeps code 4, the code aval found at ss_cold. Its nominal run at ss_cold gave 1248.7, 907.2 and 784.0 ps at code 3 (a spread of 464.8 ps) against 1245.3, 904.8 and 782.2 ps in aval at its searched code 4 (463.2 ps), both with `signoff sim` at ss_cold on afe with the extracted core. A static run at code 4 gave 1244.8 ps with the gate at 400 ns and 1244.9 ps at 650 ns, so the pixel has settled at ss_cold by the detection bench's first gate, and the 3 to 4 ps of the 100 mV delay come from the code. The spread moves by 1.6 ps between the two codes, since every amplitude moves alike.

### Failures met on the way

- The held difference came out 0.09 mV off 40 mV. The bench current had lifted the cathode by 10 mV through the junction while the restorer was open, and the restorer's closing 15 ns after the slot pulled it back through the anode. The restorer now stays closed while gates are off.
- With the threshold at its highest code during the trim gates and the chosen code set 75 ns before the first measuring gate, the 100 mV avalanche took 978.7 ps, against 972.9 ps with the chosen code set at the end of the threshold search (aval at tt). The comparator settles slowly after a code change, so the chosen code is now set once and kept, and ARM is held high through the trim gates instead, so that no residue sets the flag.
- The pulse trains' breakpoints during the threshold search cost about 270 time points in a window without gates. A search run now opens its first gate at 400 ns.
- `$&edge_level` in the control block read the node edge_level, not the vector of that name. No bench node shares a name with a control vector now.
- An early trigger from two lossless lines on a copy of the cathode's edge was tried, so that the onset would follow the edge in one run. In a test deck the lines put no time point at the delayed corners and stepped over a 100 ps pulse, so edgearr uses a second power-up instead.
- With `tran 2n` aval at tt stopped with "timestep too small" right after a trim code change at 575 ns. The benches stay at 1 ns, and every altered level now reaches the circuit through 1 ns of RC.
- The opening edge's 50 % point moves by 3 to 4 ps a trim code (639.7 ps at code 5, 642.7 ps at code 6), so the early avalanche first came 1006.2 ps after it. The search now keeps the edge of the chosen code.
- In the first mismatch run of the detection bench at ss_cold, five of the first fourteen samples ended their threshold search before 330 ns and took 350 ns as their first gate, where the gate train has no gate yet, so measure.py found no trigger there. The first gate after the threshold search is now never before the train's first gate (read from the gate source), and measure.py fails any marked slot whose cathode does not swing by 1 V.

### Figures before and after

Before is commit 2499340 (`signoff sim` at tt in its own tree), after is this change, both on afe with the extracted core (priquench for function's second run). The runs on 2499340 marked loaded shared the machine with eight other simulations, and the reruns with two. The runs of this change shared it with one other simulation of this work and two to three of others, so CPU-seconds are comparable only roughly.

| bench | figure | before | after |
|---|---|---|---|
| edge | rise_ps, fall_ps, swing_v | 320.60, 327.23, 2.4975 | 320.59, 327.16, 2.4975 |
| aval | th_code, th_trip_mv, trim_code, residue_mv | 5, 44.054, 6, 4.21 | 5, 44.023, 6, 4.2077 |
| aval | delay 100, 150, 200 mV (ps) | 969.07, 735.49, 639.60 | 972.86, 736.42, 639.94 |
| aval | quench 100, 150, 200 mV (ps) | 1718.1, 1468.1, 1368.0 | 1722.5, 1469.5, 1367.8 |
| aval | spread_ps | 329.47 | 332.92 |
| falseout | th_code, th_trip_mv, trim_code, residue_mv, outputs | 4, 34.062, 6, 4.2072, 0 | 4, 34.077, 6, 4.2086, 0 |
| edgearr | delay_mid_ps, delay_early_ps, delta_ps | 735.49, 738.16, 2.67 | 736.23, 738.56, 2.33 |
| edgearr | onset after the edge's 50 % point | 1010 ps (by construction) | 999.2 ps |
| spread | trim codes (+12 %, -12 %), residues (mV), outputs | 9, 3, 3.8508, 5.121, 0 | 9, 3, 3.8506, 5.1234, 0 |
| power | total_mw | 2.5879 | 2.5876 |
| function | ok, late_lead_ps, gate_delay_ps, arm_delay_ps, lv_max_v | 1, 614.4, 265.85, 63.886, 1.3006 | 1, 615.86, 264.10, 63.728, 1.3008 |
| model | delta_ps, afe_delay_150mv_ps | 10.167, 735.49 | 11.096, 736.42 |

| bench | CPU-seconds before | CPU-seconds after |
|---|---|---|
| edge | 57.1 | 16.3 |
| aval | 522.0 (loaded), 498.7 (rerun) | 105.8, 123.0, 121.2 |
| falseout | 423.0 (loaded), 388.1 (rerun) | 76.2, 95.5 |
| edgearr | 457.9 (loaded) | 121.1 |
| spread | 767.2 (loaded) | 186.4 |
| power | 528.7 (loaded) | 190.6, 167.1 |
| function | 642.8 (loaded) | 330.2 |
| model | 494.8 (loaded) | 181.9 |

The 100 mV delay of aval is 3.8 ps longer and its spread 3.5 ps wider. A static run with the gate at 650 ns gave 971.4 ps at `tran 100p` and 972.9 ps at `tran 1n`, so 2.3 ps come from measuring after the search rather than at 250 ns, and 1.5 ps from the step. function's second run now also uses `tran 1n`, which moved gate_delay_ps by 1.5 ps and left every check and lv figure as it was.

The aim of about 60 CPU-seconds a pixel bench is met by edge only. A time point of the pixel takes about 4.4 Newton iterations of about 5.4 ms, 82 % of it in the device models (ngspice's statistics on aval at tt), and KLU was slower than the default solver. A power-up costs about 430 time points, the threshold search about 520, a trim gate about 450 (about 100 of them for the code change), and a gate with an avalanche, its quench and ARM's recharge about 680. aval has 4653 time points, of which four trim gates and three measuring gates are about 80 %.

At ss_hot the 100 mV delay came out longer than on 2499340: 1330.3 ps against 1311.5 ps (aval, `signoff sim` at ss_hot on both trees), with 1005.7 and 871.8 ps against 995.7 and 866.6 ps, and a spread of 458.5 ps against 444.9 ps. Static runs of pixel.sp at the same codes (trim 3, threshold 4, 100 mV) separate two causes. With the gate at 650 ns instead of 250 ns the delay grows by 32 ps at `tran 100p` (1343.6 against 1311.5 ps), so something in the pixel is still settling at 250 ns at ss_hot. A search run measures after 600 ns, where it has settled (the same delay at 600 and 700 ns). At tt the same move costs 2.3 ps. The maximum step also moves the delay at ss_hot, and does not converge within the steps tried:

| maximum step | 1 ns | 500 ps | 200 ps | 150 ps | 100 ps | 50 ps |
|---|---|---|---|---|---|---|
| 100 mV delay, ss_hot, gate at 650 ns | 1330.3 ps | 1330.3 ps | 1330.6 ps | 1334.3 ps | 1343.6 ps | 1356.1 ps |

The sense node's rise is the same at every step (10, 30 and 50 mV at 28.9, 62.6 and 111.0 ps after the onset), so the difference lies in the comparator. At tt the two steps differ by 1.5 ps (972.9 and 971.4 ps at 650 ns). The benches keep `tran 1n`, and the figures at ss_hot carry this uncertainty of at least 26 ps on the 100 mV delay.

The new row detection_spread_mismatch ran over its 30 samples at ss_cold (`signoff sim signoff/priquench.toml detection --corner ss_cold -j 3`, 3487 CPU-seconds, 116 a sample). The spread was 333.3 to 587.9 ps and five samples exceeded 500 ps (519.6, 536.2, 539.2, 571.4 and 587.9 ps). The chosen codes (5 to 8) tripped at 40.3 to 48.1 mV, and the spread followed the trip point at about 30 ps per mV, from 333.3 ps at 40.3 mV to 587.9 ps at 48.1 mV. The row fails until the threshold step is finer, as release 4 plans.

With the dummy's quench cell on SENSE_R (tests/faults/dummy_on_real_sense.patch) the search still ends, at trim code 15 with 229.5 mV of residue, and falseout counts 4 outputs at tt, as function_typical fails at tt (ok = 0). falseout's row runs at four corners and would cost more than function at tt, so the fault stays on function_typical.

## Detection delays short by 12 to 30 ps at a 1 ns step

With the benches at `tran 1n` the 100 mV delay at ss_hot moved with the maximum step (1330 ps at 1 ns, 1356 ps at 50 ps, table above), while the sense node did not. The comparator's approach to its decision is slow and smooth, so the step control took steps of up to the maximum there, and the decision came early. Tightening the tolerance alone did not settle it (1351 ps at reltol 1e-5 with 1 ns steps). A time point every 50 ps over the decision did: every gate slot from grid_from on now carries a PWL grid of corners 4.9 to 6.8 ns after it opens, which covers a mid-gate avalanche from its onset to its detection, and edgearr puts the same grid over its early avalanche. With the grid the delays no longer depend on the tolerance, so the pixel benches now run at reltol 1e-3, which roughly halves their time points away from the timed avalanches. All runs below are `signoff sim` on afe with the extracted core, six-bit threshold, on copies of one bench's deck.

| run | aval ss_hot, 100, 150, 200 mV (ps) | aval tt (ps) | detection ss_cold (ps) |
|---|---|---|---|
| reltol 1e-4, 1 ns step | 1330.1, 1005.1, 876.0 | 933.6, 722.5, 634.2 | |
| reltol 1e-5, 1 ns step | 1350.8, 1021.7, 887.9 | | |
| reltol 1e-3, 1 ns step | | 929.7, 710.0, 628.1 | 1227.7, 859.2, 737.7 |
| reltol 1e-4, grid of 50 ps | 1360.8, 1024.0, 889.4 | 945.8, 729.7, 639.2 | 1170.9, 884.8, 771.9 |
| reltol 1e-4, grid of 20 ps | 1360.4, 1023.9, 888.9 | | |
| reltol 1e-3, grid of 50 ps (kept) | 1362.5, 1025.8, 890.9 | 947.6, 731.3, 640.8 | 1172.9, 886.4, 773.6 |
| reltol 1e-3, grid of 100 ps | 1361.4, 1024.3, 891.0 | | |

At reltol 1e-3 without the grid the 100 mV delay at ss_cold came out 55 ps long and the spread 490 ps against 399 ps, so the grid is what makes the looser tolerance usable. The searches do not need it. At 1e-3 the threshold trips moved by under 0.02 mV and the trim residues by up to 0.2 mV, which decides a near tie in one case: spread at ss_hot with the SPAD at -12 % has peak residues of 5.0 and 5.2 mV at codes 1 and 2, and picked code 1 at 1e-3 and code 2 at 1e-4. Its codes are the trim range's margin, so spread runs at 1e-4. The measured quench times moved by up to 4 ps with the grid.

### Failures met on the way

- One mismatch sample of the detection bench at ss_cold stopped with "timestep too small" at 19.5 ns, the corner of the 20 ns supply ramp, at reltol 1e-3 (it passed at 1e-4 and 2e-3). The pixel bench's supplies and its ARM now round off over the last 10 % of the ramp and 10 ns more, and the sample ran.
- Two samples stopped in the threshold search: the code above 40 mV did not trip within 1.25 estimated steps of 40 mV. The step is estimated as 40 mV over the code, which runs high by the four codes of the threshold's pedestal, and the step at a carry into a higher bit can be twice the mean. The ramps now span 2.5 estimated steps either side.
- The held 40 mV came out up to 0.05 mV off at reltol 1e-3, against the search's own 0.05 mV check. The check is now 0.2 mV; the trip points that decide the code come from the ramps.

## Spread over mismatch with the six-bit threshold

detection_spread_mismatch ran over its 30 samples at ss_cold (`signoff sim signoff/priquench.toml detection --corner ss_cold`, afe with the extracted core, reltol 1e-3 with the grid). Every sample chose a code tripping at 40.1 to 43.1 mV (codes 14 to 23), against 40.3 to 48.1 mV with four bits, and the spread was 353 to 464 ps, against 333 to 588 ps. The nominal run at ss_cold gave 399 ps. The row is met in every sample. The row in CI runs the first ten of these samples (the same seeds), because with trtol 1 (see the entry on power-up stops) 30 samples would take about 40 CPU-minutes of CI's 150.

## Trim codes at plus and minus 12 %

With base 25 and fixed 5 units the spread bench found codes 4 and 10 at tt, 2 and 7 at ss_cold, 2 and 7 at ss_hot (at reltol 1e-4; see the entry on the step grid) and 6 and 13 at ff_cold, for the SPAD at -12 % and +12 % (`signoff sim` on afe with the extracted core). The residue's zero lies at code 1.4 at ss_hot and 1.5 at ss_cold for -12 %, and at 12.8 at ff_cold for +12 %, so half a unit more would centre the codes better, but the array is made of equal units.

## lv device voltage held for 200 ps at ff_cold

lv_device_voltage_held is missed at ff_cold by under 1 mV, where VDD itself is 1.32 V. The worst 200 ps came first from the bias start-up: while the comp_in tail is still off, the pedestal's unit draws its current out of OUTD through its switch, so OUTD and OUTR sit about 0.9 mV under VSS at 31.6 ns, while the threshold pins are at 1.3200 V. Later the flag gives the worst level. When DET falls again after a detection, its edge couples into QB, which sits 3 mV under VSS, and QB into Q, 3 mV over VDD, for about 200 ps. Three attempts were made, each run with `signoff sim signoff/priquench.toml function --corner ff_cold` on priquench with the extracted core.

| attempt | held figure | set by |
|---|---|---|
| before | 1.32092 V | OUTR and OUTD at start-up, 31.6 ns |
| 1, static TH and TRIM pins from kit buffers on the chip's VDD | 1.32092 V | the same |
| 2, as 1 with VDD ramped 30 ns after VDD33 | 1.32038 V | the flag's Q and QB as DET falls |
| 3, as 2 with the flag's set NOR at x1 drive | 1.32019 V | the same |

Attempt 1 is kept, because configuration pins come from logic on the same supply. Attempt 2 starts the bias before the threshold switches conduct, which removes the start-up dip, but ARM is then low until VDD is up, and the bench's check that ARM is high from 30 ns refuses it (arm_ok = 0). Attempt 3 halves the flag's kick and raises the instantaneous figure from 1.418 to 1.476 V. No attempt brought the held figure to 1.32 V, and a level that the supply itself sets leaves only the 0.4 mV of the supply's own drop as margin. The row carries out_of_reach with these three records and stays printed as unmet. At tt, ss_cold and ss_hot it reads 1.20, 1.09 and 1.09 V.

## Power-up stops at reltol 1e-3

A fresh-clone CI run of f8fa3b6 failed: three pixel runs stopped with "timestep too small, trouble with node vdd" during the supply ramp, edge at ff_cold at 12.0 ns, and edgearr's second power-up and model's model_sense_above.sp at tt, both at 14.7 ns. Each stop repeats exactly on the same deck. With ngspice's `set ngdebug` the stop shows as "non-convergence, node vdd is nan": one Newton iterate turned to nan, and every shorter step then starts from it, down to 1.25e-21 s.

To see how often it happens, copies of the edge bench's deck from that CI run, cut to the first 45 ns, were run with plain ngspice on the kit's start-up file, with the supply ramp (20 ns) moved in small steps from 18 to 22 ns, so that each run takes its own path through the power-up. The stops all fall in the window where VDD33 passes about 2 to 2.9 V, whichever supply ramps first, which is where the level shifters' latches resolve.

| deck, options | corner | runs | stopped |
|---|---|---|---|
| reltol 1e-3, abstol 1e-11 (as committed) | ff_cold | 160 | 10 |
| reltol 1e-3, abstol 1e-11 | tt, ss_hot, ss_cold | 80 each | 0, 0, 2 |
| as committed, method gear | ff_cold | 128 | 8 |
| reltol 5e-4 | ff_cold | 128 | 11 |
| reltol 3e-4 | four corners | 128 | 1 |
| reltol 1e-4 | four corners | 88 | 0 |
| rshunt 10 GOhm / 1 GOhm, cshunt 0.1 fF | ff_cold | 128 each | 2, 8, 7 |
| trtol 4, 3 | ff_cold | 128 each | 5, 8 |
| trtol 2 | ff_cold; tt, ss_hot, ss_cold | 256; 64 each | 0; 1, 1, 0 |
| trtol 1 (kept) | ff_cold; tt, ss_hot, ss_cold | 128; 64 each | 0; 0, 0, 0 |
| as committed, VDD33 ramped after VDD | four corners | 128 | 10 |
| as committed, VDD ramped after VDD33 | ff_cold | 128 | 22 |
| as committed, level shifters as ideal sources (test only) | ff_cold | 128 | 0 |
| as committed, shifters without their keepers (test only) | ff_cold | 128 | 58 |
| as committed, shifters' pull-up enables tied on (test only) | ff_cold | 128 | 1 |
| as committed, every rppd as an ideal resistor (test only) | ff_cold | 128 | 13 |

The level shifters are the part that stops: as ideal sources no run stopped, and without their keepers more than a third did. A run stops when a latch resolves inside one long step, and what helps is a shorter step there, not a tighter Newton tolerance (reltol 5e-4 stopped as often as 1e-3). trtol sets the truncation error that the step control allows, as a multiple of reltol, so trtol 1 at reltol 1e-3 holds the steps to about what reltol 1e-4 allows with the default trtol of 7, while each step still converges to 1e-3. pixel.sp now runs at reltol 1e-3 with trtol 1.

On aval at tt (one run each, on a shared machine, so the times are rough) trtol 7, 3, 2 and 1 took 54.9, 60.8, 65.3 and 80.0 CPU-seconds, and reltol 1e-4 101.4. The delays at 100, 150 and 200 mV were 947.7, 731.3 and 640.8 ps at trtol 7, 946.1, 729.9 and 639.2 ps at trtol 1 and 945.8, 729.7 and 638.9 ps at reltol 1e-4, all with the 50 ps grid. Without the grid trtol 2 gave 919.8 ps at 100 mV, so the grid stays. spread, which ran at reltol 1e-4 for a near tie of trim codes at ss_hot (see the entry on the step grid), picks the same codes with trtol 1 (2 and 7 at ss_hot, `signoff sim` at ss_hot) and now runs at pixel.sp's options.

The shifters' own circuit was left as it is. A run with them as ideal sources stopped nowhere and took half the time of a power-up, so they are where a later look at the power-up belongs, but the cause inside them was not found: neither ideal bias resistors nor tied-on enables alone removed every stop.

### Failures met on the way

- A bench that repeated its power-up at reltol 1e-4 after such a stop gave its figures, but signoff refuses a run whose log holds the stop, rightly, since the first transient failed. The repeat was taken out.
- Mid-run `option reltol=...` after a `stop` leaves the running transient's tolerance as it was: a run switched from 1e-4 to 1e-3 at 40 ns took 850 time points after 40 ns, against 848 at 1e-4 throughout and 558 at 1e-3.

## CI over 150 CPU-minutes at trtol 1

With trtol 1 in the pixel benches the fresh-clone `.ci/run` of 7b630b0 was green but took 159.4 CPU-minutes and 1669 s, against 150 and 1500. falseout's 30 samples took about a quarter of the time, function's four top-level runs at reltol 1e-4 about a tenth, and the comp_out fault reran the model bench at four corners after the sign-off run. Four changes brought the run of fd849af to 143.3 CPU-minutes and 1410 s, with the same verdicts.

| change | checked with |
|---|---|
| comp_out_reference_one_unit aimed at detection_delay_100mv (aval at four corners) instead of model_delay (model at four corners) | `signoff sim` of aval at ss_hot on a patched copy: 100 mV delay past 1.7 ns, against 1361 ps; in CI the fault was caught at ss_cold and ss_hot |
| spread at pixel.sp's options instead of reltol 1e-4 with trtol 7 | `signoff sim` at ss_hot: trim codes 2 and 7, as at 1e-4 |
| jitter's slope run at `tran 1n` with a time point every 10 ps from 20 ps before the onset to 220 ps after it, instead of `tran 100p` | `signoff sim` at tt: 1.174 mV/ps and 0.176 ps rms, against 1.156 mV/ps and 0.178 ps rms |
| falseout on one measuring gate instead of two at the same codes | `signoff sim` at tt, nominal and 30 samples: no output |

detection_spread_mismatch had already gone from 30 to 10 samples for the same budget (see the entry on the spread over mismatch). The function bench's top-level run stays at reltol 1e-4, because lv_device_voltage_held is decided within 1 mV there. dummy_on_real_sense stays on function_typical: falseout also catches it (4 outputs at tt and in every one of its 30 samples, `signoff sim` on a patched copy before the one-gate change), but its row runs at four corners for about the same time.

## Detection in 0.97 ns at ss_hot

A probe of the 100 mV avalanche at ss_hot (release 4, extracted core) showed comp_in's outputs reaching comp_out's own trip about 410 ps after onset and DET rising 950 ps after that. The comparison node Z climbed at 0.3 to 0.4 V/ns and Y followed it, so the time went into charging comp_out's inner nodes with the small difference current of a 20 to 30 mV overdrive. The extracted core was 370 ps slower than its schematic, and taking the wiring capacitors off comp_out's inner nets in the extracted netlist gave back 410 ps. The pmos mirror (two 6/0.35 um devices on C) put about 60 fF of gate on C against 0.28 mS, a pole near 200 ps in Z's pull-up path.

comp_out's mirrors are now short. The pmos mirror is 2.5/0.15 um, the nmos diodes and mirrors 3/0.25 um, and the Y pull-up 2.2/0.15 um (7/8 of xpc) against a full copy of the B current. The pmos mirror carries most of the gain. Short nmos devices alone changed nothing (1442 ps in the harness), and their length sets comp_out's systematic offset through Z's output conductance: at 0.18 um code 63 fell to 75 mV at ss_cold. comp_in's loads went from 37 to 32 um. That lowers OUTR and OUTD, which gives comp_out's pair more source-gate voltage at 1.08 V, where its tail runs in triode, and it shortens comp_in's output time constant. The tail, the pair and the output inverter are unchanged, and so are the node names (A, B, C, Z, Y, CS).

| aval (`signoff sim` on afe with the extracted core) | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| 100 mV delay, release 4 | 946 ps | 1171 ps | 1361 ps | 787 ps |
| 100 mV delay, now | 745 ps | 894 ps | 968 ps | 662 ps |
| spread, release 4 | 307 ps | 399 ps | 471 ps | 243 ps |
| spread, now | 232 ps | 290 ps | 316 ps | 205 ps |
| quench time, 100 mV, now | 1478 ps | 1913 ps | 2116 ps | 1168 ps |

Over ten mismatch samples at ss_hot (detection bench) the spread runs from 289 to 343 ps and the 100 mV delay from 938 to 1013 ps.

The speed has three costs. Supply power at tt rose from 2.62 to 2.77 mW, mostly the Y stage (about 120 uA) and the higher currents that the lower common mode allows. The threshold offset sigma is 4.38 mV on afe and 4.57 mV on the core alone (4.49 and 3.46 mV before), because the kit gives every device 2 nm of length mismatch, which counts for more on 0.15 um devices. The drawn fingers each take their own draw and average it. The schematic of the same circuit gives 5.77 mV. DET rises faster (50 to 66 ps from 20 to 80 % at ff_cold against 69 to 93 ps), so the flag's nets overshoot further and the instantaneous lv figure at ff_cold went from 1.418 to 1.432 V. That row was out of reach already.

The layout keeps its placement and tracks with the new finger sizes. comp_out is 0.47 um narrower, which put the midpoint jog of the OUTR and OUTD routes off the 5 nm grid, so the jog is now rounded. A tighter comp_out, with the inverters beside the Y stage so that Y and DET no longer cross the cell, was estimated in the harness (wiring on Y, DET, Z and C halved) at 20 to 45 ps and left for later.

The comp_out fault, a PB12 reference of one NB unit instead of three, no longer fails the 1.5 ns row: it gave 1238 ps at ss_hot and 1375 ps at ss_cold. The fault is now the PB12 diode drawn at the tail's ten units, so the tail copies its reference one to one, which gives 2265 ps at ss_hot and 2813 ps at ss_cold.

## Model pessimistic by 5 to 8 mV at ss_hot

The release 4 model put its smallest detected amplitude at 80.3 mV at ss_hot, while afe detected 75 mV. Three causes were found, in order of size. Every figure below comes from `signoff sim signoff/priquench.toml model --corner CORNER` (afe and every block with the extracted core) on the release 4 circuit, or from single runs of the bench's own decks with plain ngspice in copies of such a run folder, as named. None comes from CI.

1. comp_out's law was fitted by least squares from one fixed start, and at ss_hot it stopped on a poor local minimum. Its steps were up to 67 ps late (67.3 ps at 180 mV), and it did not detect the core block's pulse that the transistors detected at 2634 ps (peak 55.7 mV), so the law's own boundary sat one pulse too high. Other starts of the same law gave 10 to 20 ps on the same data, so the law was not the limit. The fit now scans lead and leak on a grid (for each pair, 40 decision levels with the latency that the steps leave), polishes the best two points by least squares and keeps the better. On the release 4 core data this alone moved the smallest amplitude from 80.3 to 76.0 to 76.6 mV, whichever of the near-best laws was taken.
2. The anode block read the sense resistance 2 ns after the second gate opened, when the opening edge's residue on SENSE_R (2.3 mV at ss_hot, whose edge is the slowest) was still decaying. It came out 96.76 Ohm instead of 98.29 Ohm, and the model's sense difference lay 1.2 to 1.9 % under afe's from 300 ps on. A run with a 0.75 mA step read 95.22 Ohm, which the same residue explains, since its offset does not scale with the step. The steps now come 4 ns (anode) and 7 ns (GDRV) after the gate opens, and the fit fails when SENSE_D, which carries the same residue and no step, moves by more than 1 % of the step during it.
3. The transistor cases ran in the first gate after power-up, at 250 ns, where the pixel has not settled at ss_hot. comp_in's output at rest moved from -106.3 mV at 250 ns to -108.68 mV at 400 ns, -108.73 mV at 450 ns and -108.75 mV from 500 ns on (single run, model_sense deck with the gates held off until 540 ns and the avalanche at 600 ns). A 75 mV avalanche was detected after 2016 ps at 250 ns and after 2403.5 ps at 600 ns, the same with the gates running from power-up. The model is fitted to blocks at their operating point and the 150 mV agreement case runs at 805 ns, so both sensitivity cases now run in one run whose first gate opens at 450 ns (pixel.sp's tgate), the case above the smallest amplitude in it and the case below in the next, with the amplitude changed 40 ns after the first gate. The 75 mV case gave 2373.3 ps at 400 ns, 2394.3 ps at 450 ns, 2400.8 ps at 500 ns and 2403.5 ps at 600 ns.

The core block's pulses were also replaced. Its eight plain exponentials (4 ns decay) become ten avalanches shaped by the fitted anode network at the corner (50 to 200 mV, the sense difference at 34 moments over 8 ns), so the law is fitted on the waveforms that it has to judge, and its steps go from seven to four (60, 90, 140 and 180 mV). That needs the network first, so the bench now runs afe, then the anode block, then the core block. The anode block's DET edge is taken from afe's own DET after the 150 mV onset instead of the core block's.

With 1 to 3 the model was still 13 to 14 ps fast at 150 mV at every corner. On afe with DANODE and GDRV saved (copy of model_afe.sp, ss_hot), the model's SENSE_D dipped 2.3 mV more than afe's at 60 to 100 ps after the onset, while its SENSE_R and GDRV agreed within 1 and 7 mV. Driving the model's replica with afe's own GDRV made it worse, so the gate node was not the cause. During the anode step SENSE_D jumps by 12 mV although no current enters it: comp_in's input pair couples the two sense nodes through its common source. The network now has a capacitance between the two sense nodes (pair_f), fitted with anode_f and sense_f from the anode step's three waveforms. It came out 54.6 to 62.3 fF over the corners, the model's SENSE_D then followed afe's within 1.3 mV, and model_agreement went from 13.3 to 7.2 ps at ss_hot (6.9 ps in the final code).

### Model bench at four corners

The release 4 model (commit 5ef23fe) as the baseline, then the model of commit af9b73c, both on the release 4 circuit.

| corner | code | min_amplitude_mv | delta_ps | model_spread (ps) | model_delay (ps) | arrival (ps) | sensitivity |
|---|---|---|---|---|---|---|---|
| ss_hot | release 4 | 80.31 | 1.47 | 446.3 | 1353.6 | 5.42 | 0 |
| tt | release 4 | 67.48 | 14.98 | 307.6 | 933.0 | 2.98 | 0 |
| ss_hot | final | 75.21 | 6.94 | 475.2 | 1358.0 | 5.42 | 0 |
| tt | final | 67.30 | 5.72 | 304.8 | 940.0 | 2.94 | 0 |
| ss_cold | final | 73.90 | 5.66 | 399.3 | 1165.9 | 3.74 | 0 |
| ff_cold | final | 62.03 | 3.54 | 238.6 | 781.3 | 1.39 | 0 |

Release 4's CI figures for the other two corners were 73.7 and 62.1 mV, model_agreement 16.7 and 11.5 ps, and model_spread 406 ps at ss_cold. Every row is met at every corner, and the worst model_agreement goes from 16.7 to 6.9 ps. In every final run both cases beside the smallest amplitude agreed with the model: afe detected the case 10 mV above after 1639.6, 1252.0, 1438.4 and 1097.2 ps at ss_hot, tt, ss_cold and ff_cold, and missed the one 10 mV below. comp_out's law held the core block's steps within 7.5, 1.8, 1.1 and 1.5 ps and its detected avalanches within 6.3, 2.4, 2.2 and 1.2 ps, and got every avalanche's detection right.

model_spread at ss_hot moves from 446 to 475 ps. The transistors' own spread there is 472 ps (aval, release 4 CI), so the old figure's margin came from the fit error, and the new one lies 3 ps from the transistors with 25 ps left to the limit. Its 100 and 200 mV delays (1358.0 and 882.8 ps) compare with aval's 1361 and 890 ps.

### CPU

The machine was shared with other simulations, and the same deck took up to 8 % longer in one run than in another, so each comparison below is a release 4 run (a copy of commit 5ef23fe outside the repository, sharing the same GDS and venv) started together with a run of this code at the same corner. CPU is user plus system time of the whole `signoff sim`, from /usr/bin/time.

| corner | release 4 | final | time points, release 4 | time points, final |
|---|---|---|---|---|
| ss_hot | 156.6 s | 150.2 s | 19680 | 16235 |
| tt | 128.9 s | 128.2 s | 20120 | 16652 |

Time points are the rows of the decks' waveform files, which do not depend on the load. At ss_hot the single sensitivity run takes 1661 against 1568 for the two it replaces, and the core block 7818 instead of 11357, while afe and the anode block are unchanged. The fit takes about 2 s more Python than release 4's, which stopped early.

Earlier pairs on intermediate versions gave 91.6 against 92.1 s, 84.0 against 90.2 s and 117.0 against 118.3 s at ss_hot and 118.5 against 120.5 s at tt (release 4 first). Those versions still had the 75 and 110 mV steps and the 55 and 110 mV avalanches, which are now gone, since leaving them out of the fit moved no model figure by more than 0.9 ps or 0.1 mV at any corner (refits of the same core runs).

### The transistors' boundary (afe, single runs of model_sense)

Each run is one copy of the bench's deck, extracted core, at the codes of the bench's own search (ss_hot threshold 12, trim 4; tt threshold 15, trim 7).

| corner | deck | amplitude | result | sense peak |
|---|---|---|---|---|
| ss_hot | release 4, gate at 250 ns | 71.0 mV | not detected | 52.69 mV |
| ss_hot | release 4, gate at 250 ns | 72.5 mV | not detected | 53.72 mV |
| ss_hot | release 4, gate at 250 ns | 75.0 mV | 2016.0 ps | 55.41 mV |
| ss_hot | final, gate at 450 ns | 75.0 mV | 2394.3 ps | 55.41 mV |
| ss_hot | final, gate at 500 ns | 74.4 mV | not detected | 55.00 mV |
| ss_hot | intermediate, gate at 550 ns | 72.5 mV | not detected | 53.71 mV |
| ss_hot | intermediate, gate at 550 ns | 73.75 mV | not detected | 54.56 mV |
| tt | release 4, gate at 250 ns | 65.0 mV | not detected | 49.99 mV |
| tt | release 4, gate at 250 ns | 67.5 mV | 1758.8 ps | 51.79 mV |
| tt | final, gate at 450 ns | 67.5 mV | 1825.5 ps | 51.79 mV |
| tt | final, gate at 500 ns | 65.0 mV | not detected | 49.99 mV |
| tt | final, gate at 450 ns | 66.25 mV | not detected | 50.89 mV |
| tt | final, gate at 500 ns | 66.9 mV | not detected | 51.36 mV |

The intermediate deck held the gates off until 440 ns and ran the cases at 500 and 550 ns. With it the ss_hot 75 mV case took 2400.8 ps at 500 ns and the tt 67.5 mV case 1825.8 ps.

At ss_hot the transistors' boundary lies between 74.4 and 75.0 mV in settled gates (between 72.5 and 75 mV at 250 ns), and the model's 75.2 mV lies 0.2 to 0.8 mV above it. The release 4 model's 80.3 mV lay 5.3 to 5.9 mV above it. At tt the boundary lies between 66.9 and 67.5 mV, and the model's 67.3 mV inside it.

### Attempts taken back

| attempt | figures | why not kept |
|---|---|---|
| comp_out's law with the slow ramp's DET time as a further residual (100 ps per mV of trip), so that the law keeps the DC trip | steps 48.6 ps off, pulses 33 ps (ss_hot, release 4 core data, refit offline) | a leaky integrator with one leak cannot hold both the DC trip and the steps. The near-best laws without it trip a slow ramp at 37.9 to 38.3 mV against the block's 42.2 mV, which matters only for inputs held for tens of ns |
| drive through a softplus knee instead of the hard rail, a fifth parameter | 14.0 ps at best against 10.7 ps without it, 202 s of fitting | no gain |
| Nelder-Mead instead of least squares for the polish | costs 347 to 690 from the best grid points, the same spread of laws | no gain |
| anode block at threshold code 12 instead of 0 | sense 96.75 Ohm, MN 64.61 Ohm, capacitances within 1 fF of code 0 | no change |
| anode block on a 50 ps grid over its three windows, with steps of up to 1 ns (and 250 ps) elsewhere | 24 % (10 %) fewer time points, model figures within 0.8 ps, but DET to the anode 3.1 ps longer (1205.4 against 1202.3 ps) either way | more than a ps or two on a printed figure for about 4 s of CPU |
| sensitivity cases behind gates held off (gate_enable low) until 60 ns before them, then with ARM held high meanwhile | 1991 and 1641 time points against 1482 with the first gate moved to 450 ns | the idle gate slots cost more time points than a second power-up saves |
| one polish start instead of two | the same law at all four corners | kept two, since the second start is what guards against the grid's best point lying in the wrong valley |
| coarse grid of 25 leads by 18 leaks instead of 33 by 24 | a different, worse law at ss_cold (6.7 against 1.4 ps on the steps, one avalanche missed with one start) | too coarse |

The core block's grid was kept: a time point every 50 ps from 0.2 ns before each step or avalanche to 3.8 ns after it, and steps of up to 1 ns elsewhere. The core block then wrote 9892 instead of 13357 points at ss_hot (18 segments at that time), and the figures moved by 0.8 ps (150 mV), 1.1 ps (200 mV), 0.3 ps (spread) and 0.8 ps (model_agreement). The latest decision among the avalanches comes 2.4 ns after an avalanche's start at any corner (tt, 1902 ps counted from 0.2 ns before the start).

### Failures met on the way

- The first two-gate sense deck stopped at 540 ns and ended there. A `stop when` stays armed after it fires, so `resume` stopped again at once. Each stop is now followed by `delete all` before the resume, as in model_afe.sp.
- Starting comp_out's charge at its settled value broke two tests that began with a constant input, which now decided at the first step. They now start from a quiet sample, and a new test checks that a node resting above its rail starts there.

### What follows the blocks

- comp_out's law starts settled at the first input instead of at zero, and its lead is searched up to twice the depth at which the comparison node would leave its rail with the input at rest. A comp_out whose Z rests near its trip point therefore fits on a rerun. The inner-net check needs Z to move by half as much as it did over the core block's smallest avalanche (about 0.04 V today), instead of a fixed 0.2 V (150 mV case) and 0.05 V (cases beside the smallest amplitude). Z moved 0.74 V in the 150 mV case and 0.10 to 0.13 V in the undetected cases.
- The quench path is read at DET and ANODE only. MN's and MP's gate delays (quench_mn_off_ps, quench_mp_on_ps) are no longer printed, so a renamed gn or gp breaks nothing.
- The anode block's wiring capacitors are copied from afe's cwire_ lines, with VSS as ground, and the bench fails if one lands on a net that no other element of the anode deck uses. If Q and cwire_q disappear from afe, the copied lines follow and nothing breaks. If afe keeps cwire_q but the anode deck's flag line no longer has a net q, the bench stops with that message. In release 4 the bench read cwire_q by name and wrote it on the deck's net q, so removing it from afe failed the bench, and removing Q from the deck left a floating capacitor.
- The anode block's DET edge comes from afe's DET, so a change in DET's load follows on a rerun.

Still tied to today's circuit: the inner net's name (xcore.xout_z in the core block, xafe.xcore.xout_z in afe), the anode deck's instance lines of the flag, shifters, quench cells and gate driver (mirrored from afe), the DET source that starts the quench path in the anode block, the anode at 2.5 V as the quench's end, and ARM held high until 5 ns before the anode block's first gate.

## Quench path from DET to the anode in 0.74 ns at ss_hot

Release 4 took about 1.17 ns from DET to the anode at 2.5 V at ss_hot: the flag, then the quench level shifter, then MN's gate, then MP's gate through a chain that waited for each step in turn. A probe of the 100 mV avalanche at ss_hot (copy of the aval deck with the inner nodes saved, plain ngspice, extracted core) gave DET to the flag's QB 93 ps, Q 255, the shifter's x 513, QH 662, MN's gate at 0.5 V 809, MP's enable 921, MP's gate at half swing 977 and the anode at 2.5 V 1173 ps.

What changed:

- The flag's Q now comes from DET through an inverter and a tapered set chain gated by ARM through a local inverter, and PHOTON is latched from Q (nor2_1 cells). Q sets the hv side directly.
- The quench level shifter became a latch on the VDD33 side (cells/quench_latch.sp), set from Q and reset by ARM, so the quench is held on the hv side until ARM while the flag holds PHOTON on the lv side. 54 fF on its y node makes it come up reset during the supply ramp.
- MN turns off straight from Q, through an lv pull-down under an hv cascode whose gate rests at the quench bias and is lifted by about 0.7 V through a 10x10 um capacitor as Q rises. MN's gate no longer waits for the latch.
- MP's gate is a NAND of QH and an inverter on MN's own gate, so MP stays off until MN is off. MP went from its release 4 size to 36 um.
- An 80 fF capacitor from an early-tripping inverter on MN's gate lifts each anode as MN's gate falls (see the dip below).
- One shared bias string (cells/shift_bias.sp) serves the six level shifters and the quench latch's reset cascode; the quench cascodes have a string of their own.
- The gate driver sets its slew in the output devices' gate drive (rppd in each turn-on path) and drives GDRV directly, without series resistors.

Probe runs at ss_hot, 100 mV, DET to the anode at 2.5 V (copies of the aval deck with the cells of the time, plain ngspice; the figures are quench_100mv_ps minus delay_100mv_ps from benches/measure.py on each run):

| run | change | DET to anode, 100/150/200 mV | what limited it |
|---|---|---|---|
| release 4 | | 1173, 1148, 1141 ps | the chain above |
| p1 | flag as an inverter and NOR giving Q; hv SR latch in place of the quench shifter; MP enable a NAND of QH and MN's gate; shared cascode divider; hold devices on GDRV | 1012, 990, 983 ps | the latch's x at 313 ps (cascode at 0.45 VDD33), QH 470, MN's gate 629 |
| p2 | MN's gate also pulled down from Q through its own lv pull-down and hv cascode | 933, 903, 893 ps | the cascode at the bias passed only about 0.7 mA; the bias sagged 115 mV |
| p3 | cascode gates lifted by a capacitor from a local copy of SET, 200 kOhm to the bias | 857, 835, 828 ps | the lift 150 ps after Q, Q itself 106 ps after DET's inverter |
| p4 | lift capacitors on Q, Q from a tapered driver | 797, 779, 774 ps | Q at 271 ps |
| p5 | driver retapered, lv pull-down 12 um | 745, 725, 720 ps | at ff_cold the lv drain under the lifted cascode kicked to 1.39 V |
| p8 | latch cascode 24 um with a 10x10 um lift capacitor, skewed DET inverter | 752, 732, 727 ps | |
| p10 | ARM gated in the set chain's second stage through a local inverter | 729, 716, 710 ps | kept |

Step times of p10 from DET at half swing: the flag's Q 219 ps, MN's gate at 0.5 V 411, QH at half swing 452, MP's gate at half swing 549, the anode at 2.5 V 729. MP's gate reaches VDD33 - 0.7 V 105 to 115 ps after MN's gate passes 0.5 V at ss_hot, 92 ps at ss_cold, 60 ps at tt and 41 to 47 ps at ff_cold, so MP stays off until MN is off at every corner.

Merged with the faster comparator, aval on afe with the extracted core (`signoff sim signoff/priquench.toml aval --corner C --samples 0`):

| corner | delay 100/150/200 mV | quench 100/150/200 mV | DET to anode 100/150/200 mV | spread |
|---|---|---|---|---|
| tt | 742, 582, 514 ps | 1217, 1050, 977 ps | 474, 468, 463 ps | 229 ps |
| ss_cold | 883, 685, 603 ps | 1542, 1337, 1249 ps | 659, 651, 646 ps | 280 ps |
| ss_hot | 954, 739, 649 ps | 1691, 1467, 1372 ps | 738, 728, 723 ps | 305 ps |
| ff_cold | 661, 521, 459 ps | 992, 848, 783 ps | 331, 328, 324 ps | 202 ps |

Over ten mismatch samples at ss_hot (detection bench, each at its own 40 mV code) the spread ran from 286 to 334 ps, the 100 mV delay from 929 to 1001 ps and the 100 mV quench from 1669 to 1753 ps.

### Failures met on the way

- The power-up at ff_cold stopped with timestep too small at 91.8 ns (function bench, the search's first transient). The new quench latch came up set during the supply ramp (its y node, lighter than x, rose first), MP held both anodes at VDD33 for 90 ns, and the shared bias, with 0.77 pF on a 64 kOhm divider and 0.6 pF of lifted cascode gates behind 200 kOhm, rose with a 45 to 70 ns time constant, so ARM could not reset the latch until 89 ns. Fix: 54 fF from y to VSS, so the latch comes up reset, and no capacitors on the shared bias. The bias then reaches 97 % by 250 ns and the latch is reset from 8 ns (power-up probe at ff_cold and ss_cold, plain ngspice on the search's first stretch).
- lv_max_v rose to 1.497 and 1.529 V at ff_cold with a slow copy of DET into the PHOTON latch: the slow node was kicked 0.2 V below ground by DET's inverter through its own gate-drain capacitance. The latch is now set straight from Q, with 4 fF on each latch node.
- lv_held_max_v at ff_cold first came out 1.32193 V, then 1.32158 V, from a chain of kicks as DET falls (set0 over VDD, set1 under ground, then armb over VDD, each under 200 ps but together longer). ARM gating moved from a NOR on DET's inverter to a NAND with a local inverter, set1's pull-up went from 2 to 6 um and armb's gate from 1 to 0.5 um.
- edgearr at ss_hot stopped in its measurement: the early avalanche came 921.5 ps after the opening edge's midpoint, against 1000 +- 5 ps. With one shared bias string the opening edge's midpoint moved from 1598.9 ps in the first gate after power-up to 1518.3 ps by the ninth, because 0.6 pF of lifted cascode gates behind 200 kOhm held the string low. The quench cascodes got their own string (3.5 uA) and the shifters' string runs at 6 uA, which holds the first gate within 1.7 ps of the ninth. The quench latch's reset cascode on the quench string lost the first ARM after power-up, so it stays on the shifters' string.
- aval at ss_cold stopped with timestep too small at 876.8 ns during the re-arm after the 150 mV quench (node vdd, as in the known power-up stops). The same deck ran through with two unrelated changes, so the stop is the known numerical sensitivity. What was wrong nearby: the lift node rose to 3.46 V, 0.49 V over VDD33, as MP lifted the anode through the lift capacitor. Its pull-up went from 8 to 16 um (peak 3.33 V), and aval then ran at every corner. A MOS capacitor as lift (hv NMOS 16/1 um) cut the idle anode load but slowed the anode by 15 to 20 ps at ss_hot and its node still reached 4.23 V at ff_cold, so it was not kept.

## Anode below VSS in a quench at the closing edge

In the function bench the worst anode dip comes from the late photon, which is quenched while GDRV's closing edge is still falling; the mid-gate quenches stay within 0.11 to 0.19 V (aval probes, ss_hot and ff_cold). The faster quench first made that dip deeper than in release 4, because MN now turns off while GDRV is still falling and the anode floats until MP conducts. A probe at ff_cold showed that most of the dip forms while MN is still on: its gate falls by 3.3 V in about 100 ps and its gate capacitance pulls the anode and the sense node down. An inverter on MN's gate that trips early in its fall lifts each anode through a capacitor.

Function bench, `signoff sim ... function --corner C --samples 0`, the lower of ANODE and DANODE over the run:

| attempt | change | tt | ff_cold |
|---|---|---|---|
| release 4 | none | -0.426 V | -0.531 V |
| 1 | 24 fF from QH to each anode | -0.599 V | -0.645 V |
| 2 | 60 fF from an inverter on MN's gate (8/3 um) | -0.326 V | |
| 3 | as 2, 80 fF | | -0.348 V |
| 4 | as 3, the inverter 8/0.6 um so that it trips early in MN's gate fall | -0.317 V | -0.350 V |
| 5 | as 4, with the faster comparator | -0.260 V | -0.303 V |
| 6 | as 5, 88 fF | | -0.3007 V |
| 7 | as 5, with GDRV's low hold (below) | -0.258 V | -0.3001 V |
| 8 | as 7, the lift inverter's NMOS 0.3/2 um, to trip earlier | | -0.3056 V |
| 9 | as 7, with the trim array at base 24 (below) | | -0.2984 V |
| 10 | as 9, the lift inverter's PMOS 32 um | -0.253 V | -0.2989 V, and DET to the anode 18 ps longer at ss_hot |
| 11, kept | as 9, with the low hold's final form, which waits for GDRV to fall (below) | -0.253 V | -0.2951 V |

The lift capacitor adds 56 fF to each anode against the 24 fF of attempt 1, which costs about 13 ps of detection delay at ss_hot.

A probe of attempt 7 at ff_cold (copy of the function run's priquench transient with the dummy quench cell's nodes saved, plain ngspice) shows where the rest comes from. While GDRV falls at about 8 V/ns, the trim array's current through MN and the sense resistor holds DANODE at -0.10 V before MN's gate moves. Over the next 50 ps MN's gate falls from 3.6 to 1.9 V, MN's channel and gate charge pull DANODE to -0.30 V and SENSE_D to -0.23 V, and the lift's driver node is itself pulled 0.25 V under ground through the lift capacitor; it rises only once MN's gate is near 1.6 V, and then lifts DANODE back within 40 ps. A larger or earlier lift therefore did not help (attempts 6, 8 and 10). Attempt 9 changed the trim array's layout, not DANODE's capacitances to GDRV and VSS at the new code (34 and 11 units, as at base 25 and code 9), so its 1.6 mV were no margin to count on. The kept design is 4.9 mV under the row's 0.3 V at ff_cold, and the row stays close to its limit there. At the crossing ff_wcs_cold (fast MOS with the larger wcs capacitors, 1.32 and 3.63 V, -20 C) it is missed by 10.5 mV (0.3105 V, `make crossings` on 3ef7281), which signoff/pending lists.

## GDRV crossing mid-swing twice in a quench at the closing edge

With the faster quench, function at ff_cold gave released_ok = 0 (`signoff sim ... function --corner ff_cold`): the late photon is quenched while GDRV's closing edge is falling, both anodes rise by 3.6 V in about 150 ps, and that step couples through the SPAD and the trim array into GDRV while xoutn, whose gate is still on its slew ramp, has little to hold it with. GDRV fell to 1.47 V, rose back to 1.76 V and crossed 1.5 V a second time. In release 4 the anodes rose later, once GDRV was low. The mid-gate quenches and the other corners were not affected: there the anodes rise after the closing edge is through.

Attempts, each a function run at ff_cold (`signoff sim`, or a copy of its priquench transient with the driver's inner nodes saved, plain ngspice), with GDRV's lowest point before the quench step and its peak after it:

| attempt | low hold | GDRV, before and after the step | result |
|---|---|---|---|
| none | | 1.47 V, 1.76 V | released_ok 0 |
| 1 | 24 um hold NMOS from a NOR of IN and GDRV, the GDRV input skewed to trip near 2.2 V | 1.50 V, 1.76 V | released_ok 1 by 1 mV; the NOR's PMOS, on GDRV itself, turns on slowly |
| 2 | as 1, 48 um, the NOR's PMOS 6 um | 1.51 V, 1.74 V | as 1 |
| 3 | GDRV sensed by a skewed inverter and buffered into the NOR, 48 um hold | 1.51 V, 1.78 V | the sensing inverter tripped only at 2.0 V and the hold's gate rose from 11.45 to 11.6 ns after the gate opened, after the step |
| 4 | as 3, the sensing inverter 8/0.4 against 0.3/5 um | 1.52 V, 1.71 V | one crossing by 23 mV; with NOR 24 um and hold 32 um (probe) 1.81 V, 2.04 V, since GDRV's edge kicked the sensing node 0.33 V under ground through its gate-drain capacitance and it tripped only near 2.2 V |
| 5 | hold about 0.6 ns after IN falls, through an rppd delay | 1.54 V, 1.65 V; with NOR 24 um and hold 32 um (probe) 1.81 V, 2.05 V | the delay came at about 0.9 ns, after the step |
| 6 | hold from a NOR of IN and the quench latch's QH through a minimum inverter, NOR 8 um, hold 48 um | 1.53 V, 1.77 V | the hold came too late |
| 7 | as 6, NOR 12 um, hold 24 um | 1.53 V, 1.68 V | the hold's gate at 1.8 V 130 ps after QH (probe); one crossing, 27 mV of margin |
| 8 | as 7, QH's inverter skewed for its fall (1/3 um), NOR 16 um, hold 32 um | no rebound: 1.84, 1.57, 1.03 V at 50 ps steps | the hold's gate at 1.8 V 100 ps after QH (probe); one crossing. But the dummy_on_real_sense fault's run stopped: in a gate already quenched the hold pulled GDRV down as soon as IN fell, the closing edge came about 400 ps early, and the late photon led it by 122 ps, outside the bench's window |
| 9 | as 8, with a third NOR input from an inverter on xoutn's gate, so that the hold waits for the edge to start | 1.84 V, 2.05 V | one crossing; the inverter's output fell slowly with xoutn's gate on its plateau near 1.2 V, so the hold came late |
| 10, kept | as 8, with GDRV itself as the third NOR input (a 20 um PMOS, on once GDRV is a threshold below VDD33), NOR 20 um | 1.57 V, 1.69 V | one crossing, 67 mV of margin; the fault's run fails function_typical (photon_ok, arm_ok, det_quiet_ok and quench_ok 0) |

QH is the earliest signal on the VDD33 side that says a quench is coming: it rises about 50 ps before MP starts to lift the anodes at ff_cold. The hold is off whenever IN is high, so it never fights xoutp, and it costs gate charge only in gates with a detection. In a gate quenched earlier it waits until GDRV has fallen by a PMOS threshold: in the function run of the CI run of 3ef7281 the closing edge of the gate quenched at mid-gate reached 90 % within 2 to 13 ps of the next, unquenched gate's, and took 256 against 273 ps from 80 to 20 % at ff_cold, 314 against 321 ps at tt and 393 against 390 ps at ss_hot. The gate edge rows are measured in gates without a quench, where the hold stays off. The NOR's IN input adds 20 um of PMOS gate to the gate shifter's output, and the edges at ss_hot went from 414 and 401 ps to 424 and 410 ps (edge bench, rise 20 to 80 % and fall 80 to 20 %).

## The model on the final comparator and quench path

`signoff sim signoff/priquench.toml model --corner C --samples 0` on the merged design (before the gate driver's low hold, which the model's blocks do not exercise): model_agreement 3.4, 5.4, 6.5 and 0.5 ps, smallest detected amplitude 61.9, 65.4, 66.5 and 61.1 mV, model spread 219, 268, 293 and 197 ps, no sensitivity disagreement, at tt, ss_cold, ss_hot and ff_cold.

The transistors' boundary at ss_hot, from single runs of the bench's model_sense deck (copies of the run folder, plain ngspice, threshold code 12, trim code 3), in gates at 450 and 500 ns:

| amplitude | gate | result | sense peak |
|---|---|---|---|
| 71.5 mV | 450 ns | detected, DET 1.46 ns after the trigger | 52.6 mV |
| 66.5 mV | 450 ns | detected, DET 1.99 ns after the trigger | 49.2 mV |
| 65.9 mV | 500 ns | not detected | 48.8 mV |
| 65.25 mV | 450 ns | not detected | 48.3 mV |
| 64.0 mV | 500 ns | not detected | 47.4 mV |
| 61.5 mV | 500 ns | not detected | 45.7 mV |

The boundary lies between 65.9 and 66.5 mV, and the model's 66.5 mV lies within 0.6 mV above it (5 to 10 mV in release 4).

The model's quench time is 1821 ps at 100 mV and ss_hot against afe's 1692 ps: its anode block measures DET to the anode with no avalanche current, which in afe helps lift the anode once MN is off (model/equations.py, quench_time_s). No row uses the model's quench time.

## Trim codes at the bottom of the range again

With the slew set in the gate driver's output gates, the spread bench found the best codes of a SPAD at -12 % and +12 % at 3 to 9 (tt), 0 to 6 (ss_cold), 1 to 6 (ss_hot) and 5 to 12 (ff_cold), against 4 to 10, 2 to 7, 2 to 7 and 6 to 13 in release 4: the new edge's feedthrough is matched with one or two units less, and ss_cold at -12 % sat on code 0 with no code in hand. One more base unit moved to the fixed capacitor (base 24, fixed 6), which keeps DANODE's total. The six fixed units now sit point-symmetric about the array's centre ((4, 0), (4, 4), (0, 1), (8, 1), (0, 3), (8, 3)), which five could not. The spread bench then found 4 to 10, 2 to 7, 2 to 7 and 6 to 13, with no output at either edge (`signoff sim` of spread at each corner, extracted core), and the core passed DRC and LVS (`signoff run signoff/core.toml --only drc,lvs`). aval's search at ss_hot moved from code 3 to 4, the code that the detection bench holds.

## Threshold slope's post on a comparator that misses

The first CI run with the threshold slope failed the comp_out fault: at ss_cold the faulted comparator did not detect the 100 mV avalanche at the next code up, and aval's post stopped with "no rising crossing" instead of printing the 100 mV delay that the fault is aimed at, so the row had no value to fail. A next code that misses is now printed as next_code_detected 0, with no slope, and a gate whose trigger is missing still stops the post (tests/test_measure.py).

## Supply power at tt

The power bench at tt (`signoff sim`, extracted core) gave 2.62 mW for release 4, 2.77 mW with the faster comparator alone (its Y stage and the higher currents that the lower common mode allows), 2.47 mW with the new quench path and shifter bias alone (five dividers fewer: 0.21 mW of static VDD33 power; the gate driver's gate charge took 0.06 mW back), and 2.654 mW with both, the low hold and the trim array at base 24.

## Timestep too small on a threshold ramp

The first CI run of the release 5 design stopped one of falseout's 30 mismatch samples at tt (sample 10) with "timestep too small, trouble with node vdd" at 348.4 ns, during the search's threshold ramp for code 14, with ARM held and DET at 0.16 V and rising: the run was taking 1 ns steps, the longest that its `tran 1n` allows, while comp_out resolved. The deck repeats the stop exactly. A copy of it with steps of at most 0.5 ns ran through, and so did one with gmin at 1e-13 instead of 1e-12, so the stop is the known numerical sensitivity of a fast resolution inside one long step (see the power-up entry), not a circuit fault. The search's transient now takes steps of at most 0.5 ns. On sample 9 of the same run that cost 1.4 % of CPU time (42.5 against 41.9 s) and gave the same codes, with the trip of code 13 at 37.945 instead of 37.987 mV (plain ngspice on copies of the run's deck). On aval at tt, whose run goes on for about a microsecond of measuring gates after the search, it cost 18 % (59.2 against 50.2 s, copies of the next CI run's deck). The fresh-clone CI run of a8141e2, alone on the machine, took 72.2 CPU-minutes; the runs of a7ad2b1 (83.5, stopped in that sample) and 3ef7281 (104.3) shared the machine with the crossing runs, so their CPU times do not compare. A shorter step only on the threshold ramps, where comp_out resolves, would give most of that back, since one transient holds the search and the measuring gates; it was not tried.
