# priquench datasheet

priquench is the front end of one SPAD pixel in a time-gated single-photon sensor (ranging, fluorescence lifetime) on IHP SG13G2. It opens the SPAD for 10 ns every 50 ns by swinging its cathode by the 2.5 V excess bias, detects an avalanche on the anode with a 40 mV differential comparator, quenches it by pulling the anode to VDD33, and holds the pixel off for a programmable number of gates after each detection.

The gate edge drives the SPAD cathode and, from the same node, a dummy anode made of a trimmed cap_cmim. Both anodes return to ground through equal 90 Ohm sense resistors, so the edge feedthrough reaches the comparator as common mode and only the avalanche is differential. No logic masks the comparator near either edge, so a photon that arrives while the gate is still opening is detected about as fast as one in mid-gate. The comparator core, from the two sense nodes to DET, is drawn by layout/core.py and every figure below is simulated on its extracted netlist.

## Ports

| port | direction | level | function |
|---|---|---|---|
| VDD, VDD33, VSS | supply | 1.2 V, 3.3 V, 0 | logic, comp_out and the sequencer; hv blocks |
| CLK | in | 1.2 V | 100 MHz, five cycles a gate period |
| GATE_IN | in | 1.2 V | gate window, one CLK period high every five, launched by a rising CLK edge |
| RST_N | in | 1.2 V | asynchronous reset of the sequencer, active low |
| HOLDOFF0..3 | in | 1.2 V | gates withheld after a detection, 0 to 15 |
| TRIM0..3 | in, static | 1.2 V | dummy capacitance code, 4.7 fF a step |
| TH0..5 | in, static | 1.2 V | threshold code, binary, about 2.8 mV a step at typical |
| GDRV | out | 0 to VDD33, up to 0.3 V beyond them for the function run's late photon; a photon at another time in the gate's last nanosecond takes it further (tt, ff_cold) | to the SPAD cathode's coupling capacitor |
| ANODE | inout | 0 to VDD33, down to 0.3 V below VSS for the function run's late photon; a photon at another time in the gate's last nanosecond takes it lower (ff_cold) | SPAD anode |
| DET | out | 1.2 V | comparator output, rises on detection |
| PHOTON | out | 1.2 V | latched detection, cleared by the sequencer's ARM |

## Operating conditions

| quantity | min | typ | max | unit |
|---|---|---|---|---|
| VDD | 1.08 | 1.2 | 1.32 | V |
| VDD33 | 2.97 | 3.3 | 3.63 | V |
| temperature | -20 | 27 | 85 | C |
| CLK | | 100 | | MHz |
| gate width, period | | 10, 50 | | ns |
| SPAD breakdown voltage (bench model) | | 15 | | V |
| SPAD excess bias, k x VDD33 | 2.25 | 2.5 | 2.75 | V |
| SPAD junction capacitance, with trim | 176 | 200 | 224 | fF |
| avalanche amplitude A on 90 Ohm, no droop | 100 | 150 | 200 | mV |

The SPAD is the bench model of benches/spad.sp (graded junction capacitance, series resistance set for the amplitude A, latching current). The cathode node droops during the avalanche's build-up, so the peak on SENSE_R is about two thirds of A (65 to 70 mV for A = 100 mV in the sign-off run).

## Operation

A gate period starts when GATE_IN rises. The sequencer passes it to GATE unless the pixel is held off, and the gate driver swings GDRV, the cathode and the dummy's driven plates together. An avalanche lifts SENSE_R above SENSE_D, comp_in and comp_out raise DET, and the flag sets PHOTON and Q. Q turns the recharge switch MN off at once through an hv cascode and sets the quench latch on the VDD33 side, whose output QH turns the quench switch MP on as soon as MN's own gate is down, so both anodes rise to VDD33 and the SPAD falls below breakdown. The latch holds the quench until ARM, while the flag holds PHOTON. If the quench comes while GDRV is falling at the gate's close, a low hold in the gate driver, enabled by QH, keeps GDRV from being lifted back by the anodes' step.

| time after GATE_IN rises | event |
|---|---|
| 0.24 to 0.31 ns | GATE rises at afe (through the sequencer and a kit buffer) |
| later than GATE by the delay of the gate path | the cathode crosses half its swing, after the gate level shifter, the gate driver and the HV node; edge_arrival's early avalanche and the arrival curve's first point come 1 ns after it. No run of the project records its time after GATE_IN. |
| 10 ns | gate closes |
| 20 ns | decision edge: PHOTON sampled, 10 ns after the gate closed |
| 20 to 30 ns | ARM, unless a hold-off starts: clears the flag and recharges both anodes over 2 to 5 ns |

With HOLDOFF = N and PHOTON high at a decision edge, the next N gates are withheld, the flag stays set, and ARM comes in the last withheld period, so the first released gate finds both anodes recharged. After RST_N the first gate period is withheld and its ARM clears the flag, whose state at power-up is unknown. HOLDOFF = 0 gives ARM after every gate.

The threshold code sets an offset current in comp_in: six binary units over an always-on pedestal unit, so code 0 already trips a few mV above zero. A 40 mV threshold is near code 13 at tt, 17 at ss_cold, 12 at ss_hot and 13 at ff_cold, and each bench picks its code from trip points measured in its own run (threshold against code below). The trim code sets the dummy's driven capacitance. Its best value depends on the SPAD and on the cmim corner, and the benches find it by bisection on the sign of the opening-edge residue.

## Results

The table below was printed by `doc/datasheet_plots.py --table` from the sign-off run of signoff/priquench.toml in `.ci/run` on commit 3ef7281 (2026-12-22, a clean clone with an empty HOME). Every afe figure is simulated with the comparator core extracted from its layout (Magic, capacitance only) and the other blocks as schematics, which signoff's own table calls "schematic" because those blocks are not drawn. Model rows come from the model bench, whose parameters are fitted to block runs of the extracted core at the same corner. The jitter is an estimate from .noise, because ngspice has no periodic noise analysis. The logic rows come from Icarus and the flow rows from the stock OpenROAD flow, which reports its own slow and fast corners, so these stand under tt. no_output_at_edges_mismatch and threshold_offset_sigma ran 30 fixed-seed mismatch samples at tt (with the SPAD capacitance spread over plus and minus 10 % in the first), and detection_spread_mismatch ten at ss_cold.

| row | limit | tt | ss_cold | ss_hot | ff_cold | source |
|---|---|---|---|---|---|---|
| gate_edge_rise | <= 500 ps | 344.9 | 385.8 | 424 | 285.9 | extracted core |
| gate_edge_fall | <= 500 ps | 325.6 | 364 | 410 | 267.3 | extracted core |
| detection_delay_100mv | <= 1500 ps | 742.2 | 882.8 | 953.6 | 661.4 | extracted core |
| detection_delay_150mv | <= 1500 ps | 582.5 | 685.1 | 739.2 | 520.8 | extracted core |
| detection_delay_200mv | <= 1500 ps | 513.6 | 603.1 | 649 | 459.5 | extracted core |
| detection_spread | <= 500 ps | 228.5 | 279.7 | 304.6 | 201.9 | extracted core |
| quench_time_100mv | <= 3000 ps | 1218 | 1543 | 1693 | 992.9 | extracted core |
| quench_time_150mv | <= 3000 ps | 1051 | 1338 | 1468 | 849.2 | extracted core |
| quench_time_200mv | <= 3000 ps | 977.8 | 1250 | 1373 | 784.3 | extracted core |
| quench_time_100mv_stretch | <= 2000 ps (stretch) | 1218 | 1543 | 1693 | 992.9 | extracted core |
| quench_time_150mv_stretch | <= 2000 ps (stretch) | 1051 | 1338 | 1468 | 849.2 | extracted core |
| quench_time_200mv_stretch | <= 2000 ps (stretch) | 977.8 | 1250 | 1373 | 784.3 | extracted core |
| no_output_at_edges | <= 0 | 0 | 0 | 0 | 0 | extracted core |
| no_output_at_edges_mismatch | <= 0 | 0 (worst of 30 samples) |  |  |  | extracted core |
| edge_arrival | <= 400 ps | 1.424 | 1.334 | 1.743 | 0.812 | extracted core |
| threshold_offset_sigma | <= 8 mV | 4.383 (sigma of the samples) |  |  |  | extracted core |
| supply_power | <= 3 mW | 2.648 |  |  |  | extracted core |
| function_typical | >= 1 | 1 |  |  |  | extracted core |
| function | >= 1 | 1 | 1 | 1 | 1 | extracted core |
| bias_startup | <= 1000 ns | 73.12 | 78.53 | 84.79 | 40.35 | extracted core |
| model_agreement | <= 100 ps | 3.44 | 5.42 | 6.549 | 0.8768 | model |
| jitter_stretch | <= 20 ps (stretch) | 0.2758 | 0.1767 | 0.2556 | 0.2683 | .noise, extracted core |
| logic_bench | <= 0 | 0 |  |  |  | Icarus |
| logic_reset | <= 0 | 0 |  |  |  | Icarus |
| flow_violations | <= 0 | 0 |  |  |  | OpenROAD flow |
| flow_setup_slack | >= 0 ns | 1.903 |  |  |  | OpenROAD flow |
| flow_hold_slack | >= 0 ns | 0.1124 |  |  |  | OpenROAD flow |
| gdrv_beyond_rails | <= 0.3 V | 0.2145 | 0.2044 | 0.1983 | 0.2367 | extracted core |
| anode_below_vss | <= 0.3 V | 0.2526 | 0.2177 | 0.2119 | 0.2951 | extracted core |
| supply_power_margin | <= 2.7 mW | 2.648 |  |  |  | extracted core |
| detection_spread_mismatch | <= 500 ps |  |  | 332.5 (worst of 10 samples) |  | extracted core |
| detection_delay_mismatch | <= 1500 ps |  |  | 1002 (worst of 10 samples) |  | extracted core |
| quench_time_mismatch | <= 3000 ps |  |  | 1764 (worst of 10 samples) |  | extracted core |
| quench_time_mismatch_stretch | <= 2000 ps (stretch) |  |  | 1764 (worst of 10 samples) |  | extracted core |
| detection_delay_100mv_margin | <= 1100 ps | 742.2 | 882.8 | 953.6 | 661.4 | extracted core |
| detection_spread_margin | <= 400 ps | 228.5 | 279.7 | 304.6 | 201.9 | extracted core |
| det_to_quench_100mv | <= 800 ps | 475.3 | 660.1 | 738.9 | 331.4 | extracted core |
| det_to_quench_150mv | <= 800 ps | 468.7 | 652.4 | 729.3 | 328.4 | extracted core |
| det_to_quench_200mv | <= 800 ps | 464.1 | 647.1 | 723.9 | 324.9 | extracted core |
| no_output_at_edges_spad_spread | <= 0 | 0 | 0 | 0 | 0 | extracted core |
| threshold_span_low | <= 20 mV | 8.948 | 6.392 | 10.73 | 9.878 | extracted core |
| threshold_span_high | >= 100 mV | 148 | 117.1 | 148.4 | 149.1 | extracted core |
| threshold_step | <= 4 mV | 2.863 | 2.649 | 3.249 | 2.664 | extracted core |
| lv_device_voltage | <= 1.32 V | 1.285 | 1.174 | 1.161 | 1.407 | extracted core |
| lv_device_voltage_held | <= 1.32 V | 1.202 | 1.087 | 1.085 | 1.321 | extracted core |
| model_delay | <= 1500 ps | 732.4 | 869.8 | 939.7 | 656.6 | model |
| model_spread | <= 500 ps | 219 | 268.4 | 293.3 | 197.2 | model |
| model_arrival | <= 400 ps | 0.8389 | 0.7342 | 1.053 | 0.4524 | model |
| model_sensitivity | <= 0 | 0 | 0 | 0 | 0 | model |

Every row is met except the two lv device rows at ff_cold, including the 2 ns quench stretch rows. lv_device_voltage is the highest instantaneous voltage between any two terminals of an lv device over the function run, 1.407 V at ff_cold. The devices' static levels stay below 1.32 V, but at VDD = 1.32 V the flag's nets and the level shifters' inputs overshoot a rail by 0.07 to 0.1 V for some tens of ps at their own edges, as the kit's standard cells do on their own (an sg13g2_buf_2 output reaches 1.3675 V). lv_device_voltage_held counts only levels that last 200 ps: 1.32081 V at ff_cold, where VDD itself is 1.32 V, from nodes that sit 0.4 to 3 mV outside the rails. Both rows carry out_of_reach with the records of three attempts each (doc/attempts/, doc/design_notes.md) and stand in signoff/pending with these figures.

edge_arrival places a 150 mV avalanche 1 ns after the cathode's 50 % point, which comes later than GATE by the delay of the gate path (timing table above), and compares its delay with a mid-gate one. gdrv_beyond_rails and anode_below_vss hold for the function run's late photon, which the bench aims 0.6 ns ahead of GDRV's closing edge. A photon at another time in the gate's last nanosecond fails both: GDRV at tt and ff_cold, the anodes at ff_cold. No requirement sets these two rows, and no bench of the project places a photon at other times in the last nanosecond.

### Quench time at ss_hot

The 100 mV quench time at ss_hot, 1693 ps, is 954 ps from the avalanche's onset to DET and 739 ps from DET to the anode at 2.5 V. The steps of the quench path, from DET at half swing, in a copy of this run's aval deck at ss_hot with the inner nodes saved (plain ngspice, same result to 0.1 ps):

| step | from DET |
|---|---|
| DET's inverter in the flag at half swing | 69 ps |
| the flag's Q at half swing | 223 ps |
| the quench latch's x at half swing | 316 ps |
| QH at half swing | 424 ps |
| MN's gate at 0.5 V (straight from Q through the lifted cascode) | 441 ps |
| MN's off signal (an inverter on its gate) at half swing | 490 ps |
| MP's gate at half swing | 564 ps |
| the anode at 2.5 V | 739 ps |

DET to the anode at 2.5 V is 475, 660, 739 and 331 ps at 100 mV at tt, ss_cold, ss_hot and ff_cold (det_to_quench_100mv), under the project's 800 ps at every corner, and 5 to 15 ps shorter at 150 and 200 mV.

### Threshold and trim codes

The threshold has six binary bits over an always-on pedestal unit. Its largest step between neighbouring codes from 20 to 60 mV is 2.86, 2.65, 3.25 and 2.66 mV at tt, ss_cold, ss_hot and ff_cold (threshold_step, threshold bench on the extracted core with afe's bias, untrimmed), and the lowest nonzero code trips at 10.7 mV or less and the top code (63) at 117 mV or more. The 40 mV rows ran at the code whose trip point they measured at their own corner: aval at codes 13, 17, 12 and 13, tripping at 41.2, 40.5, 41.6 and 41.2 mV at tt, ss_cold, ss_hot and ff_cold. The trim codes that spread found for the SPAD at -12 % and +12 % of its capacitance were 4 and 10 at tt, 2 and 7 at ss_cold and ss_hot, and 6 and 13 at ff_cold.

| 100 mV delay against the threshold | tt | ss_cold | ss_hot | ff_cold |
|---|---|---|---|---|
| at aval's code | 742 ps | 883 ps | 954 ps | 661 ps |
| at the next code up | 775 ps | 913 ps | 1007 ps | 689 ps |
| the two codes' trip points 2.53, 1.94, 2.65 and 2.46 mV apart, so per mV | 12.9 ps | 15.4 ps | 20.2 ps | 11.3 ps |

The slope is printed by aval (threshold_slope_ps_per_mv), from one more 100 mV avalanche at the next code up, whose trip point the search measures on the same ramp. A pixel whose offset puts its 40 mV code one or two codes high pays that slope per mV; release 4 measured about 20 ps per mV below a sample's own code at ss_hot.

### Mismatch at ss_hot

Over the ten mismatch samples at ss_hot (detection bench), each at its own 40 mV code (codes 9 to 14, trips of 40.2 to 42.3 mV), the spread was 272 to 333 ps, the 100 mV delay 908 to 1002 ps and the 100 mV quench time 1644 to 1764 ps, with DET to the anode 736 to 762 ps, against 305, 954, 1693 and 739 ps for nominal devices.

### Detection, model and jitter

The detection rows name the avalanche by its amplitude A with no cathode droop. The peaks on SENSE_R were 72 to 75 mV for A = 100 mV, 103 to 110 mV for 150 mV and 132 to 143 mV for 200 mV in the same run, so the rows are met with less signal than they name.

The smallest avalanche that the model detects within the gate is 61.9, 65.4, 66.5 and 61.1 mV at tt, ss_cold, ss_hot and ff_cold (A, at the code aval chose). At each corner the transistors (afe with the extracted core) detected an avalanche 10 mV above that amplitude and missed one 10 mV below it, as the model says (model_sensitivity). At ss_hot single runs of the bench's transistor deck put the transistors' boundary between 65.9 and 66.5 mV (doc/design_notes.md). The model agrees with the 150 mV mid-gate transistor case within 7 ps at every corner (model_agreement). Its spread over 100 to 200 mV is 268 ps at ss_cold and 293 ps at ss_hot, against the transistors' 280 and 305 ps. Its quench time is 1824 ps at 100 mV and ss_hot against the transistors' 1693 ps, because its quench block runs without the avalanche's current, which helps lift the anode once MN is off. The jitter estimate is 0.18 to 0.28 ps rms, from 186 to 321 uV of input-referred noise over a band up to 298 to 1363 MHz and a sense-node slope of 1.01 to 1.20 mV/ps at the threshold. The rppd loads of comp_in give 10 to 17 % of that noise and the sense resistors 1.7 to 2.9 %. It counts the comparator only, not the SPAD's own timing spread.

The drawn core alone (signoff/core.toml, same run) passes DRC and LVS and covers 10908 um2. On bench bias references its offset sigma is 4.57 mV over 30 samples at tt, and it trips at 12.2 mV or less at code 1 and 151 mV or more at code 63 over the four corners.

## Curves

Each plot is drawn by doc/datasheet_plots.py (`make datasheet`) from the waveforms and logs of the same sign-off run.

![delay against amplitude](plots/delay_amplitude.png)

Detection delay at mid-gate against avalanche amplitude. The lines are the model and the points the extracted transistor runs of the aval bench at 100, 150 and 200 mV. Each line starts at the smallest amplitude that the model detects within the gate (61 to 67 mV over the corners), and below about 100 mV the delay climbs steeply as the peak on SENSE_R nears the threshold.

![delay against arrival time](plots/delay_arrival.png)

Detection delay of a 150 mV avalanche against its onset after GATE, from the cathode's 50 % point plus 1 ns to mid-gate. The points are the edgearr bench's two transistor runs. The delay moves by 1.8 ps at most over that range at every corner, because the edge feedthrough is common mode.

![opening edge](plots/opening_edge.png)

The opening edge at tt on the real and dummy sense nodes, trimmed, with their difference. Each node sees an 87 mV spike, and the difference stays within about 4 mV of zero, against the 40 mV threshold.

![threshold against code](plots/threshold_code.png)

Trip point against threshold code at each corner (threshold bench, untrimmed, nominal devices, extracted core with afe's bias): every code from the last below 20 mV to the first above 60 mV on slow ramps, then codes 39 and 63. The step between neighbours is 3.25 mV at most.

![trim residue against code](plots/trim_residue.png)

The opening-edge residue (positive and negative peaks of SENSE_R minus SENSE_D, summed) at the trim codes that falseout's search visited at each corner. It falls steadily with the code, so the search probes two codes, goes to the code below the zero on the line through them, and checks the neighbours. The cmim corners move the zero from between codes 4 and 5 at ss to near 10 at ff_cold.

![core layout](plots/core_layout.png)

The comparator core as drawn by layout/core.py (layout/plot.py renders the GDS).
