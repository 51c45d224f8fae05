Written by benches/crossings.py (`make crossings`); rerun it rather than editing this file.

# Crossing runs

Each block's shortest bench runs once at each crossing of the specification's ranges, on the schematic.
falseout also runs its 30 mismatch samples at ss_hot and ff_cold. Rows that the specification states
at typical only are left out.

| corner | MOS | vdd (V) | vdd33 (V) | temperature (C) | resistors and capacitors |
|---|---|---|---|---|---|
| ff_hot_low | ff | 1.08 | 2.97 | 85 | bcs |
| ff_wcs_cold | ff | 1.32 | 3.63 | -20 | wcs |
| ss_bcs_cold | ss | 1.08 | 2.97 | -20 | bcs |
| sf_low_cold | sf | 1.08 | 2.97 | -20 | typ |
| fs_low_cold | fs | 1.08 | 2.97 | -20 | typ |
| ff_hot_high | ff | 1.32 | 3.63 | 85 | bcs |

## Benches

| bench | blocks | corner | samples | verdict | other figures of the nominal run |
|---|---|---|---|---|---|
| edge | lvlshift, gate_drv | ff_hot_low |  | pass | swing_v 2.246 |
| falseout | sense_res, trim_cap | ff_hot_low |  | pass | th_code 3, th_trip_mv 36.61, residue_mv 2.658 |
| function | quench, flag, the whole afe | ff_hot_low |  | pass | th_code 3, th_trip_mv 36.61, outr_peak_v 0.5325, outd_peak_v 0.5124 |
| offset | comp_in, comp_out | ff_hot_low |  | pass | trip_mv 49.52, outr_trip_code2 0.4866, outd_trip_code2 0.4763, outr_trip_code4 0.4556, outd_trip_code4 0.4423, outr_trip_code10 0.3762, outd_trip_code10 0.3477 |
| startup | bias | ff_hot_low |  | pass |  |
| edge | lvlshift, gate_drv | ff_wcs_cold |  | pass | swing_v 2.749 |
| falseout | sense_res, trim_cap | ff_wcs_cold |  | pass | th_code 4, th_trip_mv 33.78, residue_mv 6.897 |
| function | quench, flag, the whole afe | ff_wcs_cold |  | fail | th_code 5, th_trip_mv 42.66, outr_peak_v 0.3627, outd_peak_v 0.3663 |
| offset | comp_in, comp_out | ff_wcs_cold |  | pass | trip_mv 33.47, outr_trip_code2 0.307, outd_trip_code2 0.3014, outr_trip_code4 0.286, outd_trip_code4 0.2804, outr_trip_code10 0.2262, outd_trip_code10 0.2201 |
| startup | bias | ff_wcs_cold |  | pass |  |
| edge | lvlshift, gate_drv | ss_bcs_cold |  | pass | swing_v 2.246 |
| falseout | sense_res, trim_cap | ss_bcs_cold |  | pass | th_code 4, th_trip_mv 39.27, residue_mv 2.311 |
| function | quench, flag, the whole afe | ss_bcs_cold |  | pass | th_code 4, th_trip_mv 39.27, outr_peak_v 0.3975, outd_peak_v 0.3712 |
| offset | comp_in, comp_out | ss_bcs_cold |  | pass | trip_mv 38.92, outr_trip_code2 0.3589, outd_trip_code2 0.3521, outr_trip_code4 0.3355, outd_trip_code4 0.3275, outr_trip_code10 0.2709, outd_trip_code10 0.2582 |
| startup | bias | ss_bcs_cold |  | pass |  |
| edge | lvlshift, gate_drv | sf_low_cold |  | pass | swing_v 2.246 |
| falseout | sense_res, trim_cap | sf_low_cold |  | pass | th_code 4, th_trip_mv 33.73, residue_mv 3.922 |
| function | quench, flag, the whole afe | sf_low_cold |  | pass | th_code 5, th_trip_mv 42.73, outr_peak_v 0.3567, outd_peak_v 0.3289 |
| offset | comp_in, comp_out | sf_low_cold |  | pass | trip_mv 33.42, outr_trip_code2 0.3176, outd_trip_code2 0.3095, outr_trip_code4 0.2966, outd_trip_code4 0.2881, outr_trip_code10 0.2378, outd_trip_code10 0.2281 |
| startup | bias | sf_low_cold |  | pass |  |
| edge | lvlshift, gate_drv | fs_low_cold |  | pass | swing_v 2.246 |
| falseout | sense_res, trim_cap | fs_low_cold |  | pass | th_code 4, th_trip_mv 35.26, residue_mv 3.092 |
| function | quench, flag, the whole afe | fs_low_cold |  | pass | th_code 5, th_trip_mv 44.66, outr_peak_v 0.3661, outd_peak_v 0.3344 |
| offset | comp_in, comp_out | fs_low_cold |  | pass | trip_mv 34.94, outr_trip_code2 0.3269, outd_trip_code2 0.3187, outr_trip_code4 0.3052, outd_trip_code4 0.2962, outr_trip_code10 0.2438, outd_trip_code10 0.2328 |
| startup | bias | fs_low_cold |  | pass |  |
| edge | lvlshift, gate_drv | ff_hot_high |  | pass | swing_v 2.749 |
| falseout | sense_res, trim_cap | ff_hot_high |  | pass | th_code 3, th_trip_mv 36.46, residue_mv 2.823 |
| function | quench, flag, the whole afe | ff_hot_high |  | fail | th_code 3, th_trip_mv 36.46, outr_peak_v 0.5567, outd_peak_v 0.5605 |
| offset | comp_in, comp_out | ff_hot_high |  | pass | trip_mv 50.22, outr_trip_code2 0.5069, outd_trip_code2 0.4903, outr_trip_code4 0.4734, outd_trip_code4 0.4548, outr_trip_code10 0.382, outd_trip_code10 0.3588 |
| startup | bias | ff_hot_high |  | pass |  |
| falseout | sense_res, trim_cap | ss_hot | 30 | pass | th_code 3, th_trip_mv 33.18, residue_mv 3.669 |
| falseout | sense_res, trim_cap | ff_cold | 30 | pass | th_code 4, th_trip_mv 39.22, residue_mv 2.761 |

## Rows

| bench | corner | samples | row | worst | limit | verdict | netlist |
|---|---|---|---|---|---|---|---|
| edge | ff_hot_low |  | gate_edge_rise | 280.4 | at most 500 ps | met | schematic |
| edge | ff_hot_low |  | gate_edge_fall | 303.1 | at most 500 ps | met | schematic |
| falseout | ff_hot_low |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | ff_hot_low |  | function | 1 | at least 1  | met | schematic |
| function | ff_hot_low |  | lv_device_voltage | 1.158 | at most 1.32 V | met | schematic |
| offset | ff_hot_low |  | threshold_span_low | 10.06 | at most 20 mV | met | schematic |
| offset | ff_hot_low |  | threshold_span_high | 158.5 | at least 100 mV | met | schematic |
| startup | ff_hot_low |  | bias_startup | 82.09 | at most 1000 ns | met | schematic |
| edge | ff_wcs_cold |  | gate_edge_rise | 255.9 | at most 500 ps | met | schematic |
| edge | ff_wcs_cold |  | gate_edge_fall | 264.3 | at most 500 ps | met | schematic |
| falseout | ff_wcs_cold |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | ff_wcs_cold |  | function | 1 | at least 1  | met | schematic |
| function | ff_wcs_cold |  | lv_device_voltage | 1.415 | at most 1.32 V | missed, pending | schematic |
| offset | ff_wcs_cold |  | threshold_span_low | 6.69 | at most 20 mV | met | schematic |
| offset | ff_wcs_cold |  | threshold_span_high | 122.5 | at least 100 mV | met | schematic |
| startup | ff_wcs_cold |  | bias_startup | 23.25 | at most 1000 ns | met | schematic |
| edge | ss_bcs_cold |  | gate_edge_rise | 307.2 | at most 500 ps | met | schematic |
| edge | ss_bcs_cold |  | gate_edge_fall | 288.4 | at most 500 ps | met | schematic |
| falseout | ss_bcs_cold |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | ss_bcs_cold |  | function | 1 | at least 1  | met | schematic |
| function | ss_bcs_cold |  | lv_device_voltage | 1.241 | at most 1.32 V | met | schematic |
| offset | ss_bcs_cold |  | threshold_span_low | 7.865 | at most 20 mV | met | schematic |
| offset | ss_bcs_cold |  | threshold_span_high | 136.1 | at least 100 mV | met | schematic |
| startup | ss_bcs_cold |  | bias_startup | 84.11 | at most 1000 ns | met | schematic |
| edge | sf_low_cold |  | gate_edge_rise | 271.3 | at most 500 ps | met | schematic |
| edge | sf_low_cold |  | gate_edge_fall | 285.7 | at most 500 ps | met | schematic |
| falseout | sf_low_cold |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | sf_low_cold |  | function | 1 | at least 1  | met | schematic |
| function | sf_low_cold |  | lv_device_voltage | 1.204 | at most 1.32 V | met | schematic |
| offset | sf_low_cold |  | threshold_span_low | 5.927 | at most 20 mV | met | schematic |
| offset | sf_low_cold |  | threshold_span_high | 121.5 | at least 100 mV | met | schematic |
| startup | sf_low_cold |  | bias_startup | 62.7 | at most 1000 ns | met | schematic |
| edge | fs_low_cold |  | gate_edge_rise | 301.6 | at most 500 ps | met | schematic |
| edge | fs_low_cold |  | gate_edge_fall | 275 | at most 500 ps | met | schematic |
| falseout | fs_low_cold |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | fs_low_cold |  | function | 1 | at least 1  | met | schematic |
| function | fs_low_cold |  | lv_device_voltage | 1.217 | at most 1.32 V | met | schematic |
| offset | fs_low_cold |  | threshold_span_low | 6.365 | at most 20 mV | met | schematic |
| offset | fs_low_cold |  | threshold_span_high | 127.9 | at least 100 mV | met | schematic |
| startup | fs_low_cold |  | bias_startup | 75.79 | at most 1000 ns | met | schematic |
| edge | ff_hot_high |  | gate_edge_rise | 253.2 | at most 500 ps | met | schematic |
| edge | ff_hot_high |  | gate_edge_fall | 278.1 | at most 500 ps | met | schematic |
| falseout | ff_hot_high |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | ff_hot_high |  | function | 1 | at least 1  | met | schematic |
| function | ff_hot_high |  | lv_device_voltage | 1.4 | at most 1.32 V | missed, pending | schematic |
| offset | ff_hot_high |  | threshold_span_low | 8.106 | at most 20 mV | met | schematic |
| offset | ff_hot_high |  | threshold_span_high | 178.9 | at least 100 mV | met | schematic |
| startup | ff_hot_high |  | bias_startup | 65.64 | at most 1000 ns | met | schematic |
| falseout | ss_hot | 30 | no_output_at_edges_mismatch | 0 | at most 0  | met | schematic |
| falseout | ff_cold | 30 | no_output_at_edges_mismatch | 0 | at most 0  | met | schematic |
