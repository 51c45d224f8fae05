Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and who had only the specification and the plan. They worked concrete cases by hand with the kit's parameters. A second reading of the plan and the specification added the cases S1 to S4. The plan for the releases after the specification (margin, drawn blocks, self-calibration) was reviewed in the same way against the landed project, which added R17 to R20, and the runs of release 3 gave the cases C1 to C6. The review of release 4 gave R21 to R24 and the findings F1 to F4 from its runs, and release 5's targets are the rows T1 to T9, with the finding F5 on its runs. Each finding below names the test or run that now covers it, or the release that brings that test.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - #
     - failing case
     - severity
     - fix, or reason for none
     - covered by
   * - R1
     - tt, code 4, full switch 1.1 V: comp_in's outputs sit at 0.4 to 0.55 V at trip, where neither an lv NMOS pair nor (at 1.08 V, -20 C) an lv PMOS pair works, and the threshold drift lifts the full switch above 1.2 V.
     - high
     - Full switch 0.75 V typical and 0.95 V worst, trip levels 0.25 to 0.5 V, comp_out with an lv PMOS pair.
     - function bench (outr_peak_v, outd_peak_v), offset bench (output levels at trip at codes 2, 4 and 10) at every corner.
   * - R2
     - ff_cold, code 4, R_S 150 Ohm: the closing-edge dip of -0.34 V drives the real side of the pair into triode and shifts the threshold toward detection.
     - high
     - R_S of 90 Ohm (82 to 98 Ohm over the corners), the pair's n-well on VDD33, the 0.75 V full switch, codes 2 to 10.
     - no_output_at_edges at ff_cold, and falseout at the fast-MOS crossing with wcs resistors (doc/crossings.md).
   * - R3
     - HOLDOFF = 2: the first released gate opens with the flag set and the anode high, and the sequencer can lock up.
     - high
     - ARM in the last held period, ARM once after RST_N, hold-off started by PHOTON sampled 5 ns or more after the gate closes, ARM high from t = 0 in every bench.
     - The logic bench (logic_bench, benches/logic/holdoff_tb.sv against its own cycle model: PHOTON high at reset, HOLDOFF 0, 1 and 15, photons rising after the gate closed, consecutive detections), the reset test (logic_reset), the planted fault arm_one_clock_early caught by logic_bench, and the function bench on priquench at every corner (the withheld gate after reset, HOLDOFF 0 and 1, ARM in the held period).
   * - R4
     - ss_cold, 100 mV avalanche: an hv NMOS level-shifter pull-down with 0.26 V of overdrive makes the quench take 2.6 to 3.0 ns.
     - high
     - Quench path budgeted at ss_cold, a fast level shifter with lv input devices, quench started by MN turning off.
     - quench_time rows at ss_cold and ss_hot (aval bench).
   * - R5
     - ff_cold, 150 ps edges: the residue after trim is 22 mV at 200 Ohm against a 30 mV threshold, and the function bench had no trim search.
     - high
     - R_S of 90 Ohm, a residue budget of 10 mV with the untrimmable terms counted, a trim search in every pixel bench that gates.
     - no_output_at_edges and its mismatch row, function at ff_cold; each bench prints residue_mv and trim_code.
   * - R6
     - Any corner: a dummy equal to C_j injects 30 % too much, and unequal anode capacitances leave 6 mV.
     - medium
     - Driven dummy capacitance k x C_j at mid-code, and a fixed capacitor from DANODE to VSS that matches the real anode's effective capacitance (see the design notes).
     - falseout's residue_mv at every corner.
   * - R7
     - ARM after a detection with MN switched in 150 ps: both sense nodes jump 1.5 to 2.5 V.
     - medium
     - MN turns off fast and on over 2 to 5 ns, equal anode capacitance, ARM reset-dominant. DET may pulse during ARM.
     - function bench (det_during_arm, recharge_ok, output peaks).
   * - R8
     - tt, 150 mV avalanche: a diode clamp leaves the cathode 0.36 to 0.48 V low at the next gate.
     - medium
     - Bench restorer, a 1 kOhm switch to V_BD closed between gates. Every gating bench prints the cathode's gate-off error.
     - function bench (gate_off_ok, gate_off_error_mv), and gate_off_error_mv in edge, aval and falseout.
   * - R9
     - 16-code trim searches at every corner and sample: 670 transients, 8 to 36 minutes before measuring.
     - medium
     - Bisection on the signed residue over a 4 ns window, then the neighbouring code, six short runs.
     - CI wall time recorded in the README.
   * - R10
     - Trim of 15 steps: plus and minus 12 % and an LSB under 1.6 % contradict each other.
     - low
     - Superseded by S1: an LSB of 3 % of the driven capacitance, codes giving 0.79 to 1.24 of it.
     - trim_code printed by every searching bench.
   * - R11
     - The quenched SPAD sits about 0.3 V below breakdown, not 0.8 V.
     - low
     - The plan states it.
     - function bench (below_breakdown_ok) from each quench to the next gate.
   * - S1
     - ff_cold die (cmim 0.9) with a SPAD at +12 %: the dummy needs 1.24 times its mid-code value and the top code gave about 1.12, so the opening edge leaves about 35 mV.
     - high
     - Trim LSB of 4.7 fF (3 % of the driven capacitance), so the codes span 0.79 to 1.24 of it. Half an LSB is about 2.4 mV.
     - trim_code and residue_mv in the searching benches. The project row no_output_at_edges_spad_spread runs falseout with the SPAD at plus and minus 12 % at every corner.
   * - S2
     - No configuration of kind analog, so every row passes with a schematic core and an LVS error in the drawn core would go unseen.
     - high
     - The core is drawn by layout/core.py and checked in signoff/core.toml (kind analog), and every afe bench simulates its extraction.
     - DRC, LVS and the core's rows in signoff/core.toml, and the layout fault that LVS catches.
   * - S3
     - The 40 mV rows run at whatever threshold code 4 gives at a corner, and no row holds the 20 to 100 mV range.
     - medium
     - Two rows of the project's own hold the span at every corner: the trip point at code 1 must be 20 mV or less and at the top code (15, and 63 since the six-bit threshold of C1) 100 mV or more. The 40 mV rows run at a code chosen from trip points measured in their own run (A1).
     - threshold bench (trip_code1_mv, trip_code63_mv, and the interface levels at codes 6 and 39) and offset bench (code 15) at every corner.
   * - S4
     - No bench runs the hold-off sequencer with the transistor front end, so a sequencer that raises ARM one clock early passes every row.
     - medium
     - The function bench instantiates priquench with the sequencer through d_cosim at every corner, with HOLDOFF 0 and 1, a photon in the last nanosecond of a gate, a withheld gate and a dark gate.
     - function and function_typical (benches/function.py). A sequencer that raises ARM one clock early is the planted fault arm_one_clock_early, which logic_bench catches.
   * - R12
     - Function bench on priquench at tt with the trim search as a .control loop: the VVP simulation of the sequencer cannot be reused after reset, so GATE and ARM freeze from the second transient on.
     - high
     - The function bench is a command bench with two ngspice runs a corner, the search and code choice on afe, then one transient of priquench at those codes.
     - function and function_typical at every corner (benches/function.py).
   * - R13
     - A trip-point ramp of 1.2 us a code copied into every searching bench, plus a 200 ns power-up in every transient, takes CI to about 54 minutes.
     - high
     - The trip points of three candidate codes are measured inside the first search transient, after its residue window, on a slow current ramp into ANODE with ARM held high (261 ns). Each bench prints th_code and th_trip_mv. The power-up could not be cut, because the threshold current needs 223 ns to settle within 0.5 % at ss_cold, so the first gate moved from 200 to 250 ns instead (design notes).
     - CI wall time in the README.
   * - R14
     - afe.sp included core.sp, so a deck that includes afe.sp before the extracted netlist simulates the schematic core while the results say extracted.
     - high
     - No cell file includes another; each deck includes core.sp and afe.sp itself, and signoff replaces the core with its extracted netlist.
     - signoff's note on schematic cells in each run of signoff/priquench.toml no longer names the core. The model, jitter and function command benches fail unless their netlist's core is the Magic extraction, no deck includes cells/core.sp, and a net that exists only in the extraction is found in the afe run.
   * - R15
     - A slip in comp_out slows detection, and the model's block simulations slow with it, so model_agreement cannot catch it.
     - medium
     - Rows of the project's own on the model's curves at every corner: model_delay (1.5 ns over 100 to 200 mV), model_spread (500 ps) and model_arrival (400 ps from the cathode's 50 % point plus 1 ns to mid-gate).
     - Those rows, and the planted fault comp_out_reference_one_unit (comp_out's tail reference at one unit instead of three). model_delay caught it at ss_hot (1728 ps) while model_agreement passed; since release 4 the fault is aimed at detection_delay_100mv, which aval runs in about half the model bench's time (1794 ps at ss_hot).
   * - R16
     - A misplaced input-pair finger leaves DRC, LVS and every figure unchanged, so it is no catchable layout fault.
     - medium
     - The planted layout fault is a connectivity slip (the dummy sense network's strap landing on SENSE_R) that LVS must catch, and every net that a bench probes is labelled in the core's top cell.
     - The [[fault]] in signoff/core.toml, with make layout as its build and fails = "lvs".
   * - A1
     - The 40 mV rows ran at code 4, whose trip point moves from about 33 to 44 mV over the corners.
     - medium
     - Each searching bench measures the trip points of its candidate codes at its own corner and runs falseout and spread at the highest code tripping at 40 mV or less, aval and edgearr at the lowest at 40 mV or more, and function and power at the nearest.
     - th_code and th_trip_mv printed by aval, edgearr, falseout, spread, function and power at every corner.
   * - A2
     - The crossings of the ranges had never been run, so a block could fail at a fast hot corner at low supply, or with passives against the transistors.
     - medium
     - make crossings runs each block's shortest bench at six crossing corners and falseout's mismatch samples at ss_hot and ff_cold, outside CI.
     - doc/crossings.md, generated by benches/crossings.py.
   * - A3
     - The lv drains under the level shifters' hv cascodes were last measured at 1.35 V, before the divider ratio changed.
     - medium
     - The function bench prints the highest voltage across any lv device's terminals. The drains under the cascodes peak at 1.26 V. Where VDD is 1.32 V the flag's nets and the shifters' inputs overshoot a rail by 0.07 to 0.1 V for tens of ps at their own edges, so the row is missed there (1.41 V at ff_cold in the last CI run) and listed in signoff/pending.
     - The project row lv_device_voltage at every corner, and the crossing runs.
   * - A4
     - The offset and start-up benches drove comp_in and comp_out directly, not the block that is drawn.
     - low
     - Both benches instantiate core with its bias.
     - offset and startup at every corner, and core_trip on the extracted core alone in signoff/core.toml.
   * - R17
     - A fifth, half-weight threshold bit gives about 5.2 mV at tt and 6.3 mV at ff hot, and any 5-bit code held to 4 mV at ff hot reaches only 65 to 80 mV at ss_cold. At a 3 mV step 40 mV lies near code 16, where the three-code search window and function.py's 4-bit check stop every 40 mV bench.
     - high
     - Six binary threshold bits (TH0 to TH5) with a pedestal of four codes, about 2.8 mV a code at tt. The benches find their code by bisection on DET at a held 40 mV over every code, so no window and no code width is assumed (threshold_bits in pixel.sp, THRESHOLD_BITS in model/decks.py).
     - threshold_step, threshold_span_low and threshold_span_high (threshold bench) at every corner, core_threshold_span_low and _high in signoff/core.toml, and th_code printed by every searching bench.
   * - R18
     - Two base units out of the trim array move the codes at plus and minus 12 % to 3 to 14, not 2 to 13.
     - medium
     - One base unit moved to the fixed capacitor (base 25 and fixed 5 units), which keeps the array's geometry and DANODE's total.
     - trim_code printed by spread at every corner (2 to 13 there).
   * - R19
     - The settled start that the CI budget relied on fails on this circuit: the operating point at full supply has failed before, and ngspice's transient operating point has no supply ramp and runs d_cosim's event queue ahead.
     - high
     - The 20 ns ramped power-up stays, once a run. The search steps the threshold and trim codes between the gates of one transient with stop, alter and resume, and the measuring gates follow in the same run (edgearr and function use one more run at the found codes).
     - The CPU time that .ci/run prints, recorded in the README.
   * - R20
     - At the best trim code the residue is bipolar at both edges, so the edge that trips first does not give its sign, and a threshold at or below zero makes DET rest high.
     - high
     - Belongs to self-calibration, which comes with release 7.
     - Release 7's function bench.
   * - C1
     - aval over ten mismatch samples at ss_cold gave spreads of 373 to 554 ps, following the trip point of each sample's chosen code at about 30 ps per mV, because a 7 to 12.5 mV step lets the code land anywhere within one step above 40 mV.
     - high
     - The six-bit threshold of R17, so the chosen code lands within about 3 mV of 40 mV, and a row of the project's own over mismatch samples. It ran once over 30 samples (353 to 464 ps); CI runs the first ten seeds, which is what its CPU budget leaves room for.
     - detection_spread_mismatch (detection bench, 10 samples at ss_cold in CI, 364 to 453 ps in the run of fd849af).
   * - C2
     - A 70 mV avalanche is not detected with the chosen 44 mV code at tt, yet the model's curve gave it 1.8 ns, because its comp_out law never forgot a signal that fell back under the trip.
     - high
     - comp_out's law has a fitted leak, the core block runs decaying pulses as well as steps, the model predicts the smallest amplitude detected within the gate and its curves start there.
     - model_sensitivity (model bench, afe 10 mV above and below the model's amplitude at every corner), and min_amplitude_mv in the datasheet.
   * - C3
     - CI used 314 CPU-minutes, which cannot land within 120 minutes on a 2-core machine.
     - high
     - One power-up a run (R19), reltol 1e-3 with trtol 1 and a 50 ps time-step grid over each timed avalanche in the pixel benches (trtol 1 because at the default of 7 about one power-up in 16 stopped at ff_cold, doc/design_notes.md), the threshold measured along one ramp in its own bench, and the jitter bench's code found by bisection.
     - The CPU and wall time that .ci/run prints, recorded in the README.
   * - C4
     - In a fresh clone with an empty HOME, make check stopped with "No module named pytest", because only .ci/run built the venv.
     - medium
     - make venv builds build/venv from requirements.txt behind a stamp file, and check, demo, layout and the benches' targets depend on it. .ci/run calls the same target.
     - make check in .ci/run, on a fresh clone with an empty HOME.
   * - C5
     - lv_device_voltage counts edge kicks of tens of ps (1.419 V at ff_cold) that the kit's own standard cells make too.
     - medium
     - out_of_reach on lv_device_voltage with its three attempts, and lv_device_voltage_held for levels that last 200 ps. At ff_cold, where VDD is 1.32 V, that row is missed by under 1 mV and carries three attempts of its own.
     - lv_device_voltage and lv_device_voltage_held (function bench) at every corner, and their tests in tests/test_measure.py.
   * - C6
     - The trim codes at plus and minus 12 % ran from 1 to 12, so the bottom of the range had one code in hand.
     - low
     - As R18.
     - trim_code printed by spread at every corner.
   * - R21
     - Release 4's CI used 143.3 of the 150 CPU-minutes, so a release that adds mismatch rows at ss_hot beside the ss_cold one, or a fault aimed at a four-corner row, has no CI time left.
     - high
     - The ss_hot mismatch rows replace the ss_cold one, and the three ss_hot rows share the detection bench's ten samples; the faults stay aimed at a one-corner row (function_typical) and at aval.
     - The CPU and wall time that .ci/run prints, recorded in the README (72.2 CPU-minutes and 744 s in the run of a8141e2, alone on the machine).
   * - R22
     - A calibration level taken from VDD33 puts V_CAL at 36.0 mV at 2.97 V and 44.0 mV at 3.63 V, and a resistor of another width than the sense bars drifts with the res corners.
     - high
     - Belongs to the calibration: V_REF from a reference pin, R_CAL a string of the sense bar's own unit drawn beside the sense bars, its switch under 0.2 % of R_CAL.
     - Release 7's calibration bench at every corner and over mismatch.
   * - R23
     - Code 15 trips at 34.4 mV at ss_cold and 49.2 mV at ss_hot, about 0.16 mV/K at 40 mV, so a pixel calibrated cold loses a step after 17 to 20 K of warming.
     - medium
     - Belongs to the calibration: recalibration on request, and the drift per kelvin in the datasheet.
     - Release 7's function bench and datasheet.
   * - R24
     - Once both quench cells move into a drawn leaf, tests/faults/dummy_on_real_sense.patch no longer applies to what the benches simulate.
     - medium
     - Belongs to the drawn quench path: the fault moves to the level above that stays a schematic, or becomes a layout edit with a build step.
     - Release 6's faults.
   * - F1
     - Release 4's aval at ss_hot over ten fixed-seed mismatch samples, each at its own 40 mV code: spread 409 to 504 ps, 100 mV delay 1239 to 1440 ps, quench 2414 to 2631 ps, while detection_spread_mismatch ran at ss_cold, where the nominal spread was no longer worst.
     - high
     - A faster comparator (short comp_out mirrors) and quench path; detection_spread_mismatch moved to ss_hot, with rows of the project's own on the same samples for the 100 mV delay (1500 ps) and quench (3000 ps, 2000 ps as a stretch).
     - detection_spread_mismatch, detection_delay_mismatch, quench_time_mismatch and quench_time_mismatch_stretch (detection bench, ten samples at ss_hot; in the CI run of 3ef7281: spread 272 to 333 ps, 100 mV delay 908 to 1002 ps, quench 1644 to 1764 ps).
   * - F2
     - The offset moves a sample's 40 mV code by several codes, and at 100 mV each mV of threshold cost about 20 ps of delay below a sample's own code and 20 to 50 ps above it.
     - medium
     - aval prints the 100 mV delay at the next code up and its slope per mV between the two codes' trip points, and the datasheet gives it beside the delay. Release 7's calibration level lets each pixel find its own code.
     - threshold_slope_ps_per_mv, delay_100mv_next_code_ps and next_code_step_mv from aval at every corner (12.9, 15.4, 20.2 and 11.3 ps/mV at tt, ss_cold, ss_hot and ff_cold in the CI run of 3ef7281), and their tests in tests/test_measure.py.
   * - F3
     - The model's smallest detected amplitude at ss_hot was 80.3 mV while afe detected 75 mV and missed 70 mV.
     - medium
     - comp_out's law fitted by a grid and a polish on the network's own avalanches, the network steps after the edge has settled, the transistor cases in settled gates, and the input pair's coupling of the sense nodes in the network (doc/design_notes.md).
     - model_sensitivity (10 mV either side) and the model rows at every corner; the bracket at ss_hot in doc/design_notes.md (model 66.5 mV, transistors between 65.9 and 66.5 mV, single runs of the bench's model_sense deck).
   * - F4
     - In release 4's function run GDRV peaked 0.75 V above VDD33 at tt (0.86 V at ff_cold in release 3) at each in-gate quench, and the anode and DANODE dipped to -0.43 V at tt (-0.57 V at ff_cold in release 3) when MN turned off.
     - medium
     - The gate driver's output devices drive GDRV directly, with the slew set in their gate drive, and a low hold keeps GDRV down when a quench meets the closing edge; an inverter on MN's gate lifts each anode through 80 fF as MN turns off.
     - gdrv_beyond_rails and anode_below_vss (function bench, every corner; GDRV 0.237 V and the anodes 0.295 V at worst, both at ff_cold, in the CI run of 3ef7281).
   * - F5
     - A photon elsewhere in the gate's last nanosecond: GDRV over 0.3 V above VDD33 (tt, ff_cold), anodes below -0.3 V (ff_cold).
     - low
     - None; no requirement sets these rows, claimed for the function run's photon time only.
     - Not covered.
   * - T1
     - Quench time 2534 ps at ss_hot and 100 mV in release 4, against the 2 ns stretch.
     - high
     - Detection in under 1 ns and DET to the anode in under 0.75 ns at ss_hot (F1, T3).
     - quench_time_100mv_stretch, _150mv_stretch and _200mv_stretch (aval, every corner; 1693 ps at ss_hot and 100 mV in the CI run of 3ef7281).
   * - T2
     - 100 mV detection delay 1361 ps at ss_hot in release 4, against a 1100 ps target.
     - high
     - comp_out's short mirrors and 1:1 Y stage, comp_in's loads at 32 um (doc/design_notes.md, detection in 0.97 ns at ss_hot).
     - detection_delay_100mv_margin (aval, every corner; 954 ps at ss_hot).
   * - T3
     - DET to the anode at 2.5 V about 1170 ps at ss_hot in release 4, against 800 ps.
     - high
     - The flag's Q sets a quench latch on the VDD33 side and turns MN off through a lifted hv cascode; MP's gate is a NAND of QH and MN's own gate (doc/design_notes.md, quench path).
     - det_to_quench_100mv, _150mv and _200mv (aval, every corner; 739, 729 and 724 ps at ss_hot).
   * - T4
     - Nominal detection spread 471.5 ps at ss_hot in release 4, against 400 ps.
     - medium
     - As T2.
     - detection_spread_margin (aval, every corner; 305 ps at ss_hot).
   * - T5
     - Spread over the ten samples at ss_hot 504 ps in release 4, against 500 ps.
     - high
     - As F1.
     - detection_spread_mismatch (333 ps at worst).
   * - T6
     - 100 mV delay and quench over the same samples 1440 and 2631 ps in release 4, against 1500 and 3000 ps, with 2000 ps as a target for the quench.
     - high
     - As F1.
     - detection_delay_mismatch, quench_time_mismatch and quench_time_mismatch_stretch (1002 and 1764 ps at worst).
   * - T7
     - Supply power 2.62 mW at tt in release 4, against 2.7 mW once the comparator's speed is paid for.
     - medium
     - One shared cascode bias string for the six level shifters and one for the quench cascodes, in place of six dividers; the gate driver's slew in the output gates instead of series resistors.
     - supply_power_margin (power bench, tt; 2.648 mW).
   * - T8
     - GDRV beyond its rails 0.86 V (ff_cold, release 3), against 0.3 V.
     - medium
     - As F4.
     - gdrv_beyond_rails (0.237 V at ff_cold).
   * - T9
     - ANODE or DANODE below VSS 0.57 V (ff_cold, release 3), against 0.3 V.
     - medium
     - As F4; in the function run the late photon's quench during the closing edge sets the worst case, about 5 mV under the limit at ff_cold (doc/design_notes.md).
     - anode_below_vss (0.295 V at ff_cold); missed at the crossing ff_wcs_cold (0.3105 V, doc/crossings.md), listed in signoff/pending.
