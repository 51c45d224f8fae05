# priquench

priquench is a fast-gated active quenching front end for one SPAD pixel of a time-gated single-photon sensor (ranging, fluorescence lifetime) on IHP SG13G2. The gate edge drives the SPAD cathode and, from the same driver node, a dummy anode made of a trimmed cap_cmim. Both anodes return to ground through equal 90 Ohm sense resistors, so the edge feedthrough reaches the comparator as common mode and only the avalanche is differential. The comparator therefore runs at a 40 mV threshold with no masking at either gate edge, and a photon that arrives while the gate opens is detected as fast as one in mid-gate.

This is the fifth release. It goes beyond the specification on the margin of the main figure, the quench time at the worst corner. comp_out has short mirrors and comp_in shorter loads, so a 100 mV avalanche is detected in under 1 ns at ss_hot. The flag's Q now sets a quench latch on the VDD33 side and turns MN off directly through a lifted hv cascode, without waiting for a level shifter, and MP comes on as soon as MN's gate is down. The latch holds the quench until ARM, while the flag holds PHOTON. The gate driver sets its slew in its output devices' gate drive instead of through series resistors, and a low hold keeps GDRV down when a quench meets the closing edge. The six level shifters share one cascode bias string. The trim array moved one more unit to its fixed part (base 24, fixed 6) to keep codes in hand at both ends with the new edge. The mismatch rows run at ss_hot, where the delays have their least margin, and cover the 100 mV delay and quench time as well as the spread. New rows of the project's own hold DET to the anode at 2.5 V (800 ps), supply power at 2.7 mW, margins on the 100 mV delay (1100 ps) and the spread (400 ps), and, for the function run's late photon, GDRV within 0.3 V of its rails and the anodes within 0.3 V of VSS; a photon at another time in the gate's last nanosecond fails both, GDRV at tt and ff_cold and the anodes at ff_cold. aval prints the 100 mV delay's slope against the threshold.

The comparator core is drawn by one klayout.db script (layout/core.py), passes DRC and LVS in its own configuration (signoff/core.toml), and is simulated from its extracted netlist in every bench of the front end. The top, priquench, puts a hold-off sequencer in SystemVerilog in front of the front end, and runs it inside ngspice through d_cosim in the function bench at every corner. A Python model of the detection delay takes its parameters from block runs of the extracted core at each corner, and the datasheet (doc/datasheet.md) gives the results per corner with their curves.

## Block diagram

```
                                      bench: V_BD --restorer--+--R_HV-- V_HV
                                                              |
GATE -[lvlshift]-[gate_drv]- GDRV --+-- C_HV (bench) - CATHODE -|SPAD|- ANODE -[quench]- SENSE_R
                                    |                                  DANODE -[quench]- SENSE_D
TRIM0..3 -[lvlshift x 4]- T0..T3B   |                                    |
                             |      |                                    |
+=== core, drawn by layout/core.py ===========================================================+
|                            +------+-[trim_cap: base + 4-bit trim]-------+                   |
|  SENSE_R, SENSE_D -[sense_res x 2]- VSS                                                     |
|  SENSE_R, SENSE_D -[comp_in: hv PMOS pair, rppd loads, TH0..5 offset]- OUTR, OUTD -[comp_out]- DET
+=============================================================================================+
DET -[flag]- PHOTON, reset by ARM    Q -[quench_latch]- QH, held until ARM    Q, QH -> both quench cells
[shift_bias] -> cascodes of every level shifter, of the quench latch and of both quench cells
[bias] -> comp_in tail and threshold units, comp_out tail

priquench: GATE_IN, CLK, RST_N, HOLDOFF0..3 -[hold-off sequencer]- GATE, ARM (through kit buffers) -> afe
```

`priquench` (cells/priquench.sp) is afe with the hold-off sequencer (rtl/holdoff_sequencer.sv) in front of it. `core` (cells/core.sp) holds both sense resistors, the trim array with its switches, comp_in and comp_out, from SENSE_R and SENSE_D to DET, and takes its trim lines at the VDD33 level. `afe` (cells/afe.sp) adds the gate path, the four static trim level shifters, the shared cascode bias, the bias, the flag, the quench latch and the two quench cells. The flag's Q turns both MN off and sets the quench latch, whose QH turns both MP on once MN is off and holds the quench on the VDD33 side until ARM; the gate driver's low hold also reads QH. Every leaf block is one hand-written subcircuit in cells/, and no cell file includes another, so each deck includes afe.sp (and priquench.sp) itself and the extracted core always comes from the netlist that signoff supplies. The command benches (function, model, jitter) include that netlist first and fail unless its core is the extraction.

## Hold-off sequencer

CLK runs at 100 MHz, five cycles a gate period, and GATE_IN is high for one of them. The sequencer passes GATE_IN to GATE through an AND with an enable that changes only while GATE_IN is low, so GATE keeps GATE_IN's edges. Ten ns after the gate closes, on the decision edge, it samples PHOTON. After a released gate with PHOTON high and HOLDOFF = N (N > 0) it withholds the next N gates and raises ARM for one clock in the last withheld period; otherwise ARM follows every gate (20 to 30 ns after GATE rose). After RST_N the first gate period is withheld and its ARM clears the flag, whose power-up state is unknown.

| register | width | reset | function |
|---|---|---|---|
| gate_seen | 1 | 0 | GATE_IN of the last clock, which marks the decision edge |
| enable | 1 | 0 | ANDed with GATE_IN into GATE |
| count | 4 | 1 | gates still to withhold |
| arm | 1 | 1 | ARM, one clock at a time after reset |

In ngspice the sequencer runs in Icarus through d_cosim (build/rtl/holdoff_cosim.vvp, `make rtl`), with one input and one output vector. The first node of each d_cosim vector is its most significant bit.

## Layout of the core

layout/core.py places the kit's PCells and writes build/gds/core.gds (`make layout`). The real and dummy paths are drawn in common centroid:

- the two sense networks as four interleaved bars (R D D R), with SENSE_R and SENSE_D strapped on Metal3 and leaving to opposite sides,
- comp_in's input pair as one row of 32 fingers in units of two (R D D R D R R D ...) with a dummy at each end, the tail row beside it, the two loads as interleaved segments, the 18 threshold devices (bits 0 to 5 and the pedestal) in two rows of nine around the NB strap, each bit point-symmetric about the array's centre, and off twins of the threshold switches on OUTR so that both outputs carry the same capacitance,
- comp_out's pair as one interleaved device with dummy ends, its loads and mirrors in interleaved pairs,
- the trim array as one grid of 45 equal 1.72 um units (base 24, fixed 6, bits 1, 2, 4, 8, the base, the fixed units and the bits on one centroid) inside a ring of 32 dummy units, with the bit switches in a row below.

SENSE_R and SENSE_D, and OUTR and OUTD, run as mirrored pairs of equal length. Every port and every net that a bench probes (OUTR, OUTD) is labelled in the top cell.

![core layout](doc/plots/core_layout.png)

doc/plots/core_layout.png is drawn from the GDS by layout/plot.py (`make plots`).

| port of afe | dir | level | use |
|---|---|---|---|
| VDD, VDD33, VSS | supply | 1.2 V, 3.3 V, 0 | lv logic and comp_out, hv blocks |
| GATE | in | 1.2 V | gate window, 10 ns high every 50 ns |
| ARM | in | 1.2 V | clears the flag and recharges both anodes, 20 to 30 ns after GATE rises |
| TRIM0..3 | in, static | 1.2 V | dummy code, binary, 4.7 fF a step |
| TH0..5 | in, static | 1.2 V | threshold, binary, about 2.8 mV a step at typical; 40 mV lies near code 15 at tt, 18 at ss_cold, 12 at ss_hot |
| GDRV | out | 0 to VDD33, up to 0.3 V beyond them for the function run's late photon; a photon at another time in the gate's last nanosecond takes it further (tt, ff_cold) | to the HV coupling capacitor |
| ANODE | inout | 0 to VDD33, down to 0.3 V below VSS for the function run's late photon; a photon at another time in the gate's last nanosecond takes it lower (ff_cold) | SPAD anode |
| DET | out | 1.2 V | comparator output |
| PHOTON | out | 1.2 V | latched detection, cleared by ARM |

## Results

The figures below come from `signoff run` in the `.ci/run` of 2026-12-22 on commit 3ef7281 in a clean clone with an empty HOME (signoff/priquench.toml ended SIGNOFF OPEN on the two lv rows, which carry out_of_reach, and signoff/core.toml SIGNOFF PASS), at the corners tt, ss_cold, ss_hot and ff_cold (slow corners with wcs passives, fast with bcs). In every analog bench the core is the netlist extracted from layout/core.py's GDS and the blocks around it are schematics, so those figures are marked extracted. The model's figures are marked model, and the sequencer's come from Icarus and the OpenROAD flow. doc/datasheet.md has every row at every corner.

| row | limit | worst value | at | source |
|---|---|---|---|---|
| cathode gate edge, rise 20-80 % | 500 ps | 424 ps (286 ps at ff_cold) | ss_hot | extracted |
| cathode gate edge, fall 80-20 % | 500 ps | 410 ps (267 ps at ff_cold) | ss_hot | extracted |
| detection delay, 100 mV | 1.5 ns | 954 ps | ss_hot | extracted |
| the same with 400 ps of margin (project row) | 1100 ps | 954 ps | ss_hot | extracted |
| detection delay, 150 mV | 1.5 ns | 739 ps | ss_hot | extracted |
| detection delay, 200 mV | 1.5 ns | 649 ps | ss_hot | extracted |
| detection spread, 100 to 200 mV | 500 ps (project row: 400 ps) | 305 ps | ss_hot | extracted |
| quench time, 100 mV | 3 ns (stretch 2 ns) | 1693 ps, stretch met | ss_hot | extracted |
| quench time, 150 mV | 3 ns (stretch 2 ns) | 1468 ps, stretch met | ss_hot | extracted |
| quench time, 200 mV | 3 ns (stretch 2 ns) | 1373 ps, stretch met | ss_hot | extracted |
| DET to the anode at 2.5 V, 100, 150 and 200 mV (project rows) | 800 ps | 739, 729 and 724 ps | ss_hot | extracted |
| spread over 10 mismatch samples, each at its own 40 mV code (project row) | 500 ps | 333 ps | ss_hot | extracted |
| 100 mV delay over the same samples (project row) | 1500 ps | 1002 ps | ss_hot | extracted |
| 100 mV quench time over the same samples (project row) | 3000 ps (stretch 2000 ps) | 1764 ps, stretch met | ss_hot | extracted |
| outputs at either gate edge, trimmed | 0 | 0 at every corner | | extracted |
| the same over 30 mismatch samples (SPAD +-10 %) | 0 | 0 in every sample | tt | extracted |
| the same with the SPAD at +12 % and -12 % (project row) | 0 | 0 at every corner | | extracted |
| 150 mV avalanche 1 ns after the cathode's 50 % point against mid-gate | 400 ps | 1.7 ps | ss_hot | extracted |
| threshold offset sigma, untrimmed, 30 samples | 8 mV | 4.38 mV | tt | extracted |
| supply power, 20 MHz gate, one detection in ten | 3 mW (project row: 2.7 mW) | 2.648 mW | tt | extracted |
| function of priquench with its sequencer | ok = 1 | 1 at every corner | | extracted |
| GDRV above VDD33 or below VSS over the function run, for its late photon only (project row) | 0.3 V | 0.237 V; a photon at another time in the gate's last nanosecond fails (tt, ff_cold) | ff_cold | extracted |
| ANODE or DANODE below VSS over the function run, for its late photon only (project row) | 0.3 V | 0.295 V; a photon at another time in the gate's last nanosecond fails (ff_cold) | ff_cold | extracted |
| bias start-up | 1000 ns | 85 ns | ss_hot | extracted |
| threshold at the lowest nonzero code (project row) | 20 mV or less | 10.7 mV | ss_hot | extracted |
| threshold at the top code, 63 (project row) | 100 mV or more | 117 mV | ss_cold | extracted |
| largest threshold step, 20 to 60 mV (project row) | 4 mV | 3.25 mV | ss_hot | extracted |
| highest voltage across an lv device (project row) | 1.32 V | 1.407 V, out of reach and listed | ff_cold | extracted |
| the same, held for 200 ps (project row) | 1.32 V | 1.32081 V, out of reach and listed | ff_cold | extracted |
| model against the transistors, 150 mV mid-gate | 100 ps | 6.5 ps | ss_hot | model and extracted |
| model delay over 100 to 200 mV (project row) | 1.5 ns | 940 ps | ss_hot | model |
| model spread over 100 to 200 mV (project row) | 500 ps | 293 ps | ss_hot | model |
| model arrival-time delta (project row) | 400 ps | 1.1 ps | ss_hot | model |
| model's smallest detected amplitude against the transistors, 10 mV either side (project row) | 0 disagreements | 0 at every corner | | model and extracted |
| circuit jitter, estimate from .noise (stretch) | 20 ps | 0.28 ps rms | tt | .noise, extracted |
| sequencer testbench failures | 0 | 0 | | Icarus |
| unknown outputs after reset | 0 | 0 | | Icarus |
| flow violations | 0 | 0 | | OpenROAD flow |
| setup slack, slow corner, 5 % derate | 0 ns or more | 1.90 ns | | OpenROAD flow |
| hold slack, fast corner, 5 % derate | 0 ns or more | 0.112 ns | | OpenROAD flow |

Every figure of the release's targets is met in this run: the 2 ns quench stretch at every corner (1693 ps at ss_hot and 100 mV, from 2534 ps in release 4), the 100 mV delay under 1100 ps (954 ps), DET to the anode under 800 ps (739 ps), the nominal spread under 400 ps (305 ps), the mismatch rows at ss_hot, supply power under 2.7 mW (2.648 mW) and both waveform rows under 0.3 V for the function run's late photon, which the bench aims 0.6 ns ahead of GDRV's closing edge. The anode row has the least margin, 5 mV at ff_cold, where that photon is quenched while GDRV is still falling. The two waveform rows hold for that photon's time only: a photon at another time in the gate's last nanosecond fails both, GDRV at tt and ff_cold and the anodes at ff_cold. No requirement sets these rows, and no bench of the project places a photon at other times in the last nanosecond. At ss_hot the 100 mV quench is 954 ps from onset to DET and 739 ps from DET to the anode, of which 223 ps to the flag's Q, 441 ps to MN's gate at 0.5 V, 564 ps to MP's gate at half swing and 175 ps more for MP to lift the anode (doc/datasheet.md, quench time at ss_hot). Over the ten mismatch samples at ss_hot the spread ran from 272 to 333 ps, the 100 mV delay from 908 to 1002 ps and the 100 mV quench from 1644 to 1764 ps.

The function bench runs in two steps at each corner. The trim and threshold code search runs on afe, then one 490 ns transient of priquench at those codes, with the sequencer in Icarus. It resets the sequencer, lets the post-reset gate be withheld, and then runs a mid-gate photon and a dark gate at HOLDOFF = 0, a photon in the last nanosecond of a gate at HOLDOFF = 1, the withheld gate after it, and a dark gate. ok was 1 at every corner: PHOTON rose in exactly the lit gates, GDRV stayed low in the withheld ones and crossed mid-swing once at each released edge, both anodes were recharged before each released gate, DET stayed quiet outside ARM, and each avalanche was quenched within 3 ns and stayed below breakdown. Both circuit faults, the layout fault and the logic fault were caught: the dummy quench cell on the real sense node by function_typical (ok = 0), comp_out's PB12 reference drawn at the tail's ten units by detection_delay_100mv (the 100 mV detection at 2.3 to 2.8 ns at ss_hot and ss_cold), the dummy sense bar strapped to SENSE_R by LVS, and ARM decided one clock early by logic_bench.

The threshold has six binary bits over an always-on pedestal unit, so the 40 mV benches choose among codes about 2.5 mV apart: aval ran at 41.2, 40.5, 41.6 and 41.2 mV at tt, ss_cold, ss_hot and ff_cold. aval also runs its 100 mV avalanche at the next code up, and the 100 mV delay changes by 12.9, 15.4, 20.2 and 11.3 ps per mV of threshold at those corners. The trim codes at -12 % and +12 % of the SPAD capacitance were 4 and 10 at tt, 2 and 7 at ss_cold and ss_hot, and 6 and 13 at ff_cold.

The model (model/) computes the detection delay from a lumped anode network driven by the SPAD's avalanche, comp_in as a limited gain with a pole and a right-half-plane zero, and comp_out as an integrator with a fitted leak and a latency. The model bench fits these to block runs of the extracted core, the anode network and the quench path at the corner, and compares the model with the transistors on the 150 mV mid-gate case: 3.4, 5.4, 6.5 and 0.9 ps at tt, ss_cold, ss_hot and ff_cold. The smallest avalanche that the model detects within the gate is 61.9, 65.4, 66.5 and 61.1 mV, and at each corner afe detected an avalanche 10 mV above it and missed one 10 mV below it. At ss_hot single transistor runs put the boundary between 65.9 and 66.5 mV (doc/design_notes.md).

The jitter is an estimate from .noise, since ngspice has no periodic noise analysis and its devices make no noise in a transient. The jitter bench runs .noise on the core at its trip point (default solver), integrates the input-referred noise up to the comparator's band edge (298 to 1363 MHz), and divides by the sense node's slope at the threshold crossing of a 150 mV avalanche (1.01 to 1.20 mV/ps). comp_in's rppd loads give 10 to 17 % of the noise and the sense resistors 1.7 to 2.9 %. The SPAD's own timing spread is not counted.

The flow's violation count adds the router's DRC errors, antenna nets, Liberty's slew, capacitance and fanout limits, and KLayout's DRC of the final GDS. The KLayout count leaves out the density and coverage rules, which hold for a filled chip and not for a bare block; that exclusion is written in flow/flow.py. Setup and hold slack come from OpenSTA on the routed block with one corner's Liberty loaded at a time.

The drawn core alone (signoff/core.toml, the same run) passes DRC and LVS and covers 10908 um2 (its bounding box). On bench bias references its offset sigma is 4.57 mV over 30 samples at tt, and it trips at 12.2 mV or less at code 1 and 151 mV or more at code 63 over the four corners.

The detection rows name their avalanches by the amplitude A of the SPAD model, defined with no droop of the cathode. Because the cathode node droops during the build-up, the peaks on SENSE_R were 72 to 75 mV for the "100 mV" avalanche, 103 to 110 mV for 150 mV and 132 to 143 mV for 200 mV (aval's peak figures in the same run), so the rows are met with less signal than they name. Every bench behind a 40 mV row measures the trip points of the codes either side of 40 mV at its own corner after its power-up and runs on the conservative side: falseout and spread at the highest code tripping at 40 mV or less, aval, edgearr, detection and the model bench at the lowest code tripping at 40 mV or more, function and power at the nearest.

The lv device voltage row is missed where VDD is 1.32 V. The drains under the level shifters' hv cascodes stayed at 1.26 V or less in the third release's analysis, but the flag's nets and the shifters' inputs overshoot a rail by 0.07 to 0.1 V for tens of ps at their own edges, which the row counts, and the kit's own standard cells do the same. The held row, which counts only levels that last 200 ps, is missed at ff_cold by 0.81 mV, with VDD itself at 1.32 V there. Both rows carry out_of_reach with three recorded attempts each (doc/attempts/ and doc/design_notes.md) and stand in signoff/pending with their figures. No other row or stretch row is missed at the sign-off corners.

The crossing runs (`make crossings` on 3ef7281, doc/crossings.md) passed every bench at the six crossings and falseout's 30 samples at ss_hot and ff_cold, except for the lv rows where VDD is 1.32 V and anode_below_vss at ff_wcs_cold, fast MOS with wcs passives at -20 C: 0.3105 V against 0.3 V. That miss stands in signoff/pending as crossing_anode_below_vss.

## Running it

The tools are ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (/opt/orfs/flow when unset), KLayout, Python 3, and `signoff`, the project's sign-off command, which this project requires and does not contain. The Python packages (numpy, scipy, pytest, klayout with psutil for the kit's PCells, matplotlib for the datasheet's plots) are listed in requirements.txt, and `make venv` installs them into build/venv behind a stamp file. Every target that runs Python depends on it, so both commands below work in a fresh clone with an empty HOME. The main job, the function bench of priquench at typical, draws the core and compiles the sequencer first:

    make demo

The tests:

    make check

Sign-off is `make signoff`, which draws the core, compiles the sequencer and runs `signoff run` on signoff/priquench.toml and signoff/core.toml. Only SIGNOFF PASS on a run's last line is signed off. While signoff/pending lists a row, priquench ends in SIGNOFF OPEN, and `.ci/run` prints that list. One bench at one corner runs with `make bench BENCH=model CORNER=ss_hot`. `make logic` runs the sequencer's Icarus benches and `make flow` its OpenROAD flow outside signoff. `make datasheet` redraws the datasheet's plots from a sign-off run (RUN=build/signoff/priquench by default), and `python3 doc/datasheet_plots.py --table RUN` prints its results table.

The crossing runs are outside CI. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (the corners are in benches/crossings.toml), plus falseout's 30 mismatch samples at ss_hot and ff_cold, and writes doc/crossings.md. They were last run on 3ef7281 (Results above).

A whole `.ci/run` of a8141e2 (build, tests, the layout, the core configuration with its 30 mismatch samples and the layout fault, then the front end with 30 mismatch samples for two rows and ten at ss_hot for four more, the model, jitter, logic and flow benches, and three faults), alone on the machine, took 744 s on 8 cores and 72.2 CPU-minutes (user 4296 s, system 37 s), as `.ci/run` prints them; on two cores that is at least 36 minutes. It gave the same verdicts as the run of 3ef7281 above, which shared the machine with the crossing runs and took 1288 s and 104.3 CPU-minutes, so CPU time measured beside other runs is not comparable. Release 4's run took 143.3 CPU-minutes with its mismatch samples at ss_cold and ss_hot; the ss_hot rows now replace the ss_cold one. The search's transient takes steps of at most 0.5 ns since this release (doc/design_notes.md, timestep too small on a threshold ramp), which cost aval 18 % of its CPU time at tt (59.2 against 50.2 s on a copy of its deck). Most of the time is in the pixel benches, which power up once each and run at reltol 1e-3 with trtol 1 (doc/design_notes.md, power-up stops at reltol 1e-3), and in the 30 and 10 mismatch samples.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf blocks, then core.sp, afe.sp and priquench.sp |
| rtl/ | the hold-off sequencer and its d_cosim wrapper |
| layout/ | core.py, which draws the core, and plot.py, which renders its GDS |
| benches/ | ngspice decks, the SPAD and HV node models (spad.sp, hv_node.sp), the shared harnesses (pixel.sp for afe, top.sp for priquench), the threshold and trim search that each pixel bench runs once after its power-up (trim_search.sp), the threshold bench (threshold.sp with threshold.py), the core's own decks (core_trip.sp, core_span.sp, core_references.sp), measure.py, which turns the waveforms into figures, the command benches (function.py, model_bench.py, jitter.py, logic.py) with their deck templates, the sequencer's testbenches (logic/) and the crossing runs (crossings.toml, crossings.py) |
| model/ | the delay model, its fits to block runs and its deck handling |
| flow/ | the OpenROAD flow script for the sequencer, its configuration and constraints |
| signoff/ | priquench.toml with its locked limits, core.toml for the drawn core, and pending |
| tests/ | pytest cases of the measurements, the model and the readers; faults/ holds the planted faults |
| doc/ | datasheet.md, design_review.rst, design_notes.md, crossings.md, datasheet_plots.py, plots/, and attempts/ with the records of the three attempts on each row that carries out_of_reach |
| requirements.txt | the Python packages that make venv installs |
