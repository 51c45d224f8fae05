# lv_device_voltage: attempt 2 of 3

Row: lv_device_voltage (highest voltage across the terminals of any lv device over the function run (level shifter drains under the hv cascodes, comp_in's threshold switches and units, comp_out, flag, bias)), at most 1.32 V.

The flag's set NOR at x1 drive (flag probe deck, signoff sim at ff_cold and ss_hot): set gate 1.409 V at ff_cold, DET to Q 202 ps at ss_hot; the quench shifter's input inverter and the PHOTON buffer stay near 1.403 V, and the kit's sg13g2_buf_2 ARM driver peaks at 1.3675 V on its own.

The whole account, with the attempts before and after this one, is in doc/design_notes.md.
