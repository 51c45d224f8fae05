# priquench

priquench is a fast-gated active quenching front end for one SPAD pixel of a time-gated single-photon sensor (ranging, fluorescence lifetime) on IHP SG13G2. The gate edge drives the SPAD cathode and, from the same driver node, a dummy anode made of a trimmed cap_cmim. Both anodes return to ground through equal 90 Ohm sense resistors, so the edge feedthrough reaches the comparator as common mode and only the avalanche is differential. The comparator therefore runs at a 40 mV threshold with no masking at either gate edge, and a photon that arrives while the gate opens is detected as fast as one in mid-gate.

This is the second release. The comparator core is drawn by one klayout.db script (layout/core.py), passes DRC and LVS in its own configuration (signoff/core.toml), and is simulated from its extracted netlist in every bench of the front end. The blocks around it are still schematics.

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
|  SENSE_R, SENSE_D -[comp_in: hv PMOS pair, rppd loads, TH offset]- OUTR, OUTD -[comp_out]- DET
+=============================================================================================+
DET -[flag]- PHOTON, reset by ARM          Q -[lvlshift]- both quench cells
[bias] -> comp_in tail and threshold units, comp_out tail
```

`core` (cells/core.sp) holds both sense resistors, the trim array with its switches, comp_in and comp_out, from SENSE_R and SENSE_D to DET, and takes its trim lines at the VDD33 level. `afe` (cells/afe.sp) adds the gate path, the four static trim level shifters, the bias, the flag and the two quench cells on one level shifter. Every leaf block is one hand-written subcircuit in cells/, and no cell file includes another, so each deck includes core.sp and afe.sp itself and signoff puts the extracted core in place of core.sp.

## Layout of the core

layout/core.py places the kit's PCells and writes build/gds/core.gds (`make layout`). The real and dummy paths are drawn in common centroid:

- the two sense networks as four interleaved bars (R D D R), with SENSE_R and SENSE_D strapped on Metal3 and leaving to opposite sides,
- comp_in's input pair as one row of 32 fingers in units of two (R D D R D R R D ...) with a dummy at each end, the tail row beside it, the two loads as interleaved segments, the threshold units in one array around the NB line, and off twins of the threshold switches on OUTR so that both outputs carry the same capacitance,
- comp_out's pair as one interleaved device with dummy ends, its loads and mirrors in interleaved pairs,
- the trim array as one grid of 45 equal 1.72 um units (base 26, fixed 4, bits 1, 2, 4, 8, all on one centroid) inside a ring of 32 dummy units, with the bit switches in a row below.

SENSE_R and SENSE_D, and OUTR and OUTD, run as mirrored pairs of equal length. Every port and every net that a bench probes (OUTR, OUTD) is labelled in the top cell.

![core layout](doc/plots/core_layout.png)

doc/plots/core_layout.png is drawn from the GDS by layout/plot.py (`make plots`).

| port of afe | dir | level | use |
|---|---|---|---|
| VDD, VDD33, VSS | supply | 1.2 V, 3.3 V, 0 | lv logic and comp_out, hv blocks |
| GATE | in | 1.2 V | gate window, 10 ns high every 50 ns |
| ARM | in | 1.2 V | clears the flag and recharges both anodes, 20 to 30 ns after GATE rises |
| TRIM0..3 | in, static | 1.2 V | dummy code, binary, 4.7 fF a step |
| TH0..3 | in, static | 1.2 V | threshold, about 10 mV a step at typical |
| GDRV | out | 0 to VDD33 | to the HV coupling capacitor |
| ANODE | inout | 0 to VDD33 | SPAD anode |
| DET | out | 1.2 V | comparator output |
| PHOTON | out | 1.2 V | latched detection, cleared by ARM |

## Results

The figures below come from `signoff run` in the `.ci/run` of 2026-12-21 on a clean clone (signoff/priquench.toml ended SIGNOFF OPEN, signoff/core.toml SIGNOFF PASS), at the corners tt, ss_cold, ss_hot and ff_cold (slow corners with wcs passives, fast with bcs). In every bench the core is the netlist extracted from layout/core.py's GDS, and the blocks around it are schematics, so each figure is marked extracted. The worst corner is named.

| row | limit | worst value | at | source |
|---|---|---|---|---|
| cathode gate edge, rise 20-80 % | 500 ps | 436 ps (247 ps at ff_cold) | ss_hot | extracted |
| cathode gate edge, fall 80-20 % | 500 ps | 430 ps (262 ps at ff_cold) | ss_hot | extracted |
| detection delay, 100 mV | 1.5 ns | 1311 ps | ss_hot | extracted |
| detection delay, 150 mV | 1.5 ns | 996 ps | ss_hot | extracted |
| detection delay, 200 mV | 1.5 ns | 867 ps | ss_hot | extracted |
| detection spread, 100 to 200 mV | 500 ps | 474 ps | ss_cold | extracted |
| quench time, 100 mV | 3 ns (stretch 2 ns) | 2482 ps, stretch missed | ss_hot | extracted |
| quench time, 150 mV | 3 ns (stretch 2 ns) | 2147 ps, stretch missed | ss_hot | extracted |
| quench time, 200 mV | 3 ns (stretch 2 ns) | 2012 ps, stretch missed | ss_hot | extracted |
| outputs at either gate edge, trimmed | 0 | 0 at every corner | | extracted |
| the same over 30 mismatch samples (SPAD +-10 %) | 0 | 0 in every sample | tt | extracted |
| the same with the SPAD at +12 % and -12 % (project row) | 0 | 0 at every corner | | extracted |
| 150 mV avalanche 1 ns after the opening edge against mid-gate | 400 ps | 6.0 ps | ss_cold | extracted |
| threshold offset sigma, untrimmed, 30 samples | 8 mV | 3.99 mV | tt | extracted |
| supply power, 20 MHz gate, one detection in ten | 3 mW | 2.59 mW | tt | extracted |
| function, four gates with two avalanches | ok = 1 | 1 at every corner | | extracted |
| bias start-up | 1000 ns | 87 ns | ss_hot | extracted |
| threshold at code 1 (project row) | 20 mV or less | 7.8 mV | ss_hot | extracted |
| threshold at code 15 (project row) | 100 mV or more | 106.4 mV | ss_cold | extracted |
| highest voltage across an lv device (project row) | 1.32 V | 1.411 V, missed and listed | ff_cold | extracted |

The drawn core alone (signoff/core.toml, the same run) passes DRC and LVS, covers 10325 um2 (its bounding box) and carries 603 fF of extracted wiring capacitance. On bench bias references its offset sigma is 3.74 mV over 30 samples at tt, and its trip point is 9.4 mV or less at code 1 and 130 mV or more at code 15 over the four corners. Both planted faults were caught: the dummy quench cell on the real sense node by function_typical, and the dummy sense bar strapped to SENSE_R by LVS.

The detection rows name their avalanches by the amplitude A of the SPAD model, defined with no droop of the cathode. Because the cathode node droops during the build-up, the peaks on SENSE_R were 65 to 70 mV for the "100 mV" avalanche, 92 to 101 mV for 150 mV and 116 to 129 mV for 200 mV (aval's peak figures in the same run), so the rows are met with less signal than they name.

Every bench behind a 40 mV row measures the trip points of three codes at its own corner in its first trim-search transient and runs on the conservative side: falseout and spread at the highest code tripping at 40 mV or less, aval and edgearr at the lowest code tripping at 40 mV or more, function and power at the nearest. aval ran at 44.1, 45.6, 42.4 and 45.4 mV at tt, ss_cold, ss_hot and ff_cold. The residue left on the sense nodes at the opening edge after the trim search was 4.2 to 5.0 mV in aval's runs.

The lv device voltage row is missed where VDD is 1.32 V. The drains under the level shifters' hv cascodes stay at 1.26 V or less, but the flag's nets and the shifters' inputs overshoot a rail by 0.07 to 0.1 V for tens of ps at their own edges, which the row counts. It stands in signoff/pending with its figure. The 2 ns quench stretch is missed at ss_hot after three recorded attempts on the quench path (doc/design_notes.md). The crossing runs in doc/crossings.md were made on the schematic core before the comp_out current was raised, and have not been run again since. The model, the jitter estimate and the hold-off sequencer with its flow are not built yet, so their rows stand in signoff/pending.

## Running it

The tools are ngspice, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with numpy, scipy, pytest, and klayout with psutil for the kit's PCells, and `signoff`, the project's sign-off command, which this project requires and does not contain. The main job, the function bench at typical on a fresh machine, after drawing the core:

    make layout
    make demo

The tests:

    make check

Sign-off is `make signoff`, which draws the core and runs `signoff run` on signoff/priquench.toml and signoff/core.toml. Only SIGNOFF PASS on a run's last line is signed off. Until every item of signoff/pending is closed, priquench ends in SIGNOFF OPEN, and `.ci/run` prints that list. One bench at one corner runs with `make bench BENCH=aval CORNER=ss_hot`.

The crossing runs are outside CI. `make crossings` runs each block's shortest bench at the crossings of the specification's ranges (the corners are in benches/crossings.toml), plus falseout's 30 mismatch samples at ss_hot and ff_cold, and writes doc/crossings.md.

A whole `.ci/run` (tests, the layout, the core configuration with its 30 mismatch samples and the layout fault, then the front end with 30 mismatch samples for two rows and the circuit fault) took 2603 s on 8 cores, over the 30 minutes aimed at. Most of it is the pixel benches: every transient powers up for 250 ns, the first search transient adds the 261 ns threshold ramp, and falseout runs its trim search in each of 30 samples.

## Layout of the project

| folder | contents |
|---|---|
| cells/ | leaf blocks, then core.sp and afe.sp |
| layout/ | core.py, which draws the core, and plot.py, which renders its GDS |
| benches/ | ngspice decks, the SPAD and HV node models (spad.sp, hv_node.sp), the shared harness (pixel.sp) and trim search with the threshold code choice (trim_search.sp), measure.py, which turns their waveforms into figures, and the crossing runs (crossings.toml, crossings.py) |
| signoff/ | priquench.toml with its locked limits, core.toml for the drawn core, and pending |
| tests/ | pytest cases of the measurements; faults/ holds the planted faults |
| doc/ | design_review.rst, design_notes.md, crossings.md, plots/ |
