Written by benches/crossings.py (`make crossings`); rerun it rather than editing this file.

# Crossing runs

Each block's shortest bench runs once at each crossing of the specification's ranges, with the core
extracted from its layout.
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
| edge | shift_bias, lvlshift, gate_drv | ff_hot_low |  | pass | swing_v 2.247 |
| falseout | sense_res, trim_cap | ff_hot_low |  | pass | th_code 9, th_trip_mv 39.65, residue_mv 2.874 |
| function | quench, quench_latch, flag, the whole afe | ff_hot_low |  | pass | th_code 9, th_trip_mv 39.65, outr_peak_v 0.4665, outd_peak_v 0.4387 |
| offset | comp_in, comp_out | ff_hot_low |  | ran, no row here | trip_mv 57.92, outr_trip_code15 0.3959, outd_trip_code15 0.3855 |
| threshold | comp_in's threshold array | ff_hot_low |  | pass | step_first_code 2, step_last_code 16, outr_trip_code6 0.4257, outd_trip_code6 0.4173, outr_trip_code39 0.3276, outd_trip_code39 0.3101 |
| startup | bias | ff_hot_low |  | pass |  |
| edge | shift_bias, lvlshift, gate_drv | ff_wcs_cold |  | pass | swing_v 2.749 |
| falseout | sense_res, trim_cap | ff_wcs_cold |  | pass | th_code 15, th_trip_mv 39.77, residue_mv 4.99 |
| function | quench, quench_latch, flag, the whole afe | ff_wcs_cold |  | fail | th_code 15, th_trip_mv 39.77, outr_peak_v 0.3062, outd_peak_v 0.3133 |
| offset | comp_in, comp_out | ff_wcs_cold |  | ran, no row here | trip_mv 39.62, outr_trip_code15 0.2472, outd_trip_code15 0.2425 |
| threshold | comp_in's threshold array | ff_wcs_cold |  | pass | step_first_code 6, step_last_code 25, outr_trip_code6 0.2678, outd_trip_code6 0.2631, outr_trip_code39 0.1974, outd_trip_code39 0.1921 |
| startup | bias | ff_wcs_cold |  | pass |  |
| edge | shift_bias, lvlshift, gate_drv | ss_bcs_cold |  | pass | swing_v 2.247 |
| falseout | sense_res, trim_cap | ss_bcs_cold |  | pass | th_code 13, th_trip_mv 38.7, residue_mv 3.438 |
| function | quench, quench_latch, flag, the whole afe | ss_bcs_cold |  | pass | th_code 14, th_trip_mv 41.01, outr_peak_v 0.3475, outd_peak_v 0.3182 |
| offset | comp_in, comp_out | ss_bcs_cold |  | ran, no row here | trip_mv 42.81, outr_trip_code15 0.2951, outd_trip_code15 0.2841 |
| threshold | comp_in's threshold array | ss_bcs_cold |  | pass | step_first_code 5, step_last_code 23, outr_trip_code6 0.317, outd_trip_code6 0.3078, outr_trip_code39 0.2434, outd_trip_code39 0.2248 |
| startup | bias | ss_bcs_cold |  | pass |  |
| edge | shift_bias, lvlshift, gate_drv | sf_low_cold |  | pass | swing_v 2.247 |
| falseout | sense_res, trim_cap | sf_low_cold |  | pass | th_code 16, th_trip_mv 39.99, residue_mv 3.015 |
| function | quench, quench_latch, flag, the whole afe | sf_low_cold |  | pass | th_code 16, th_trip_mv 39.99, outr_peak_v 0.309, outd_peak_v 0.2848 |
| offset | comp_in, comp_out | sf_low_cold |  | ran, no row here | trip_mv 37.06, outr_trip_code15 0.2599, outd_trip_code15 0.2489 |
| threshold | comp_in's threshold array | sf_low_cold |  | pass | step_first_code 7, step_last_code 27, outr_trip_code6 0.2797, outd_trip_code6 0.2696, outr_trip_code39 0.2125, outd_trip_code39 0.1983 |
| startup | bias | sf_low_cold |  | pass |  |
| edge | shift_bias, lvlshift, gate_drv | fs_low_cold |  | pass | swing_v 2.247 |
| falseout | sense_res, trim_cap | fs_low_cold |  | pass | th_code 15, th_trip_mv 39.72, residue_mv 3.087 |
| function | quench, quench_latch, flag, the whole afe | fs_low_cold |  | pass | th_code 15, th_trip_mv 39.72, outr_peak_v 0.3176, outd_peak_v 0.2978 |
| offset | comp_in, comp_out | fs_low_cold |  | ran, no row here | trip_mv 39.45, outr_trip_code15 0.2667, outd_trip_code15 0.2554 |
| threshold | comp_in's threshold array | fs_low_cold |  | pass | step_first_code 6, step_last_code 25, outr_trip_code6 0.2875, outd_trip_code6 0.2775, outr_trip_code39 0.2169, outd_trip_code39 0.2022 |
| startup | bias | fs_low_cold |  | pass |  |
| edge | shift_bias, lvlshift, gate_drv | ff_hot_high |  | pass | swing_v 2.749 |
| falseout | sense_res, trim_cap | ff_hot_high |  | pass | th_code 8, th_trip_mv 37.22, residue_mv 3.962 |
| function | quench, quench_latch, flag, the whole afe | ff_hot_high |  | fail | th_code 9, th_trip_mv 40.73, outr_peak_v 0.4864, outd_peak_v 0.48 |
| offset | comp_in, comp_out | ff_hot_high |  | ran, no row here | trip_mv 60.85, outr_trip_code15 0.4093, outd_trip_code15 0.3967 |
| threshold | comp_in's threshold array | ff_hot_high |  | pass | step_first_code 2, step_last_code 15, outr_trip_code6 0.4416, outd_trip_code6 0.4306, outr_trip_code39 0.3348, outd_trip_code39 0.3179 |
| startup | bias | ff_hot_high |  | pass |  |
| falseout | sense_res, trim_cap | ss_hot | 30 | pass | th_code 11, th_trip_mv 38.8, residue_mv 3.836 |
| falseout | sense_res, trim_cap | ff_cold | 30 | pass | th_code 12, th_trip_mv 38.62, residue_mv 3.987 |

## Rows

| bench | corner | samples | row | worst | limit | verdict | netlist |
|---|---|---|---|---|---|---|---|
| edge | ff_hot_low |  | gate_edge_rise | 350 | at most 500 ps | met | schematic |
| edge | ff_hot_low |  | gate_edge_fall | 330.2 | at most 500 ps | met | schematic |
| falseout | ff_hot_low |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | ff_hot_low |  | function | 1 | at least 1  | met | schematic |
| function | ff_hot_low |  | gdrv_beyond_rails | 0.1857 | at most 0.3 V | met | schematic |
| function | ff_hot_low |  | anode_below_vss | 0.2283 | at most 0.3 V | met | schematic |
| function | ff_hot_low |  | lv_device_voltage | 1.153 | at most 1.32 V | met | schematic |
| function | ff_hot_low |  | lv_device_voltage_held | 1.082 | at most 1.32 V | met | schematic |
| threshold | ff_hot_low |  | threshold_span_low | 13.63 | at most 20 mV | met | schematic |
| threshold | ff_hot_low |  | threshold_span_high | 171.7 | at least 100 mV | met | schematic |
| threshold | ff_hot_low |  | threshold_step | 3.468 | at most 4 mV | met | schematic |
| startup | ff_hot_low |  | bias_startup | 83.07 | at most 1000 ns | met | schematic |
| edge | ff_wcs_cold |  | gate_edge_rise | 324.9 | at most 500 ps | met | schematic |
| edge | ff_wcs_cold |  | gate_edge_fall | 303.5 | at most 500 ps | met | schematic |
| falseout | ff_wcs_cold |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | ff_wcs_cold |  | function | 1 | at least 1  | met | schematic |
| function | ff_wcs_cold |  | gdrv_beyond_rails | 0.2258 | at most 0.3 V | met | schematic |
| function | ff_wcs_cold |  | anode_below_vss | 0.3105 | at most 0.3 V | missed | schematic |
| function | ff_wcs_cold |  | lv_device_voltage | 1.399 | at most 1.32 V | missed, pending | schematic |
| function | ff_wcs_cold |  | lv_device_voltage_held | 1.321 | at most 1.32 V | missed, pending | schematic |
| threshold | ff_wcs_cold |  | threshold_span_low | 8.966 | at most 20 mV | met | schematic |
| threshold | ff_wcs_cold |  | threshold_span_high | 127.6 | at least 100 mV | met | schematic |
| threshold | ff_wcs_cold |  | threshold_step | 2.265 | at most 4 mV | met | schematic |
| startup | ff_wcs_cold |  | bias_startup | 28.03 | at most 1000 ns | met | schematic |
| edge | ss_bcs_cold |  | gate_edge_rise | 341.9 | at most 500 ps | met | schematic |
| edge | ss_bcs_cold |  | gate_edge_fall | 322.7 | at most 500 ps | met | schematic |
| falseout | ss_bcs_cold |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | ss_bcs_cold |  | function | 1 | at least 1  | met | schematic |
| function | ss_bcs_cold |  | gdrv_beyond_rails | 0.2129 | at most 0.3 V | met | schematic |
| function | ss_bcs_cold |  | anode_below_vss | 0.2131 | at most 0.3 V | met | schematic |
| function | ss_bcs_cold |  | lv_device_voltage | 1.183 | at most 1.32 V | met | schematic |
| function | ss_bcs_cold |  | lv_device_voltage_held | 1.087 | at most 1.32 V | met | schematic |
| threshold | ss_bcs_cold |  | threshold_span_low | 8.756 | at most 20 mV | met | schematic |
| threshold | ss_bcs_cold |  | threshold_span_high | 132.7 | at least 100 mV | met | schematic |
| threshold | ss_bcs_cold |  | threshold_step | 3.107 | at most 4 mV | met | schematic |
| startup | ss_bcs_cold |  | bias_startup | 85.41 | at most 1000 ns | met | schematic |
| edge | sf_low_cold |  | gate_edge_rise | 344.7 | at most 500 ps | met | schematic |
| edge | sf_low_cold |  | gate_edge_fall | 330.1 | at most 500 ps | met | schematic |
| falseout | sf_low_cold |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | sf_low_cold |  | function | 1 | at least 1  | met | schematic |
| function | sf_low_cold |  | gdrv_beyond_rails | 0.1857 | at most 0.3 V | met | schematic |
| function | sf_low_cold |  | anode_below_vss | 0.219 | at most 0.3 V | met | schematic |
| function | sf_low_cold |  | lv_device_voltage | 1.168 | at most 1.32 V | met | schematic |
| function | sf_low_cold |  | lv_device_voltage_held | 1.084 | at most 1.32 V | met | schematic |
| threshold | sf_low_cold |  | threshold_span_low | 6.642 | at most 20 mV | met | schematic |
| threshold | sf_low_cold |  | threshold_span_high | 121 | at least 100 mV | met | schematic |
| threshold | sf_low_cold |  | threshold_step | 2.601 | at most 4 mV | met | schematic |
| startup | sf_low_cold |  | bias_startup | 73.03 | at most 1000 ns | met | schematic |
| edge | fs_low_cold |  | gate_edge_rise | 356.4 | at most 500 ps | met | schematic |
| edge | fs_low_cold |  | gate_edge_fall | 322.3 | at most 500 ps | met | schematic |
| falseout | fs_low_cold |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | fs_low_cold |  | function | 1 | at least 1  | met | schematic |
| function | fs_low_cold |  | gdrv_beyond_rails | 0.2002 | at most 0.3 V | met | schematic |
| function | fs_low_cold |  | anode_below_vss | 0.2354 | at most 0.3 V | met | schematic |
| function | fs_low_cold |  | lv_device_voltage | 1.173 | at most 1.32 V | met | schematic |
| function | fs_low_cold |  | lv_device_voltage_held | 1.084 | at most 1.32 V | met | schematic |
| threshold | fs_low_cold |  | threshold_span_low | 7.491 | at most 20 mV | met | schematic |
| threshold | fs_low_cold |  | threshold_span_high | 128.1 | at least 100 mV | met | schematic |
| threshold | fs_low_cold |  | threshold_step | 2.439 | at most 4 mV | met | schematic |
| startup | fs_low_cold |  | bias_startup | 80.24 | at most 1000 ns | met | schematic |
| edge | ff_hot_high |  | gate_edge_rise | 313.8 | at most 500 ps | met | schematic |
| edge | ff_hot_high |  | gate_edge_fall | 297.4 | at most 500 ps | met | schematic |
| falseout | ff_hot_high |  | no_output_at_edges | 0 | at most 0  | met | schematic |
| function | ff_hot_high |  | function | 1 | at least 1  | met | schematic |
| function | ff_hot_high |  | gdrv_beyond_rails | 0.2307 | at most 0.3 V | met | schematic |
| function | ff_hot_high |  | anode_below_vss | 0.2758 | at most 0.3 V | met | schematic |
| function | ff_hot_high |  | lv_device_voltage | 1.405 | at most 1.32 V | missed, pending | schematic |
| function | ff_hot_high |  | lv_device_voltage_held | 1.332 | at most 1.32 V | missed, pending | schematic |
| threshold | ff_hot_high |  | threshold_span_low | 13.06 | at most 20 mV | met | schematic |
| threshold | ff_hot_high |  | threshold_span_high | 186.3 | at least 100 mV | met | schematic |
| threshold | ff_hot_high |  | threshold_step | 3.624 | at most 4 mV | met | schematic |
| startup | ff_hot_high |  | bias_startup | 73.2 | at most 1000 ns | met | schematic |
| falseout | ss_hot | 30 | no_output_at_edges_mismatch | 0 | at most 0  | met | schematic |
| falseout | ff_cold | 30 | no_output_at_edges_mismatch | 0 | at most 0  | met | schematic |
