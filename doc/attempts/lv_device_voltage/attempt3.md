# lv_device_voltage: attempt 3 of 3

Row: lv_device_voltage (highest voltage across the terminals of any lv device over the function run (level shifter drains under the hv cascodes, comp_in's threshold switches and units, comp_out, flag, bias)), at most 1.32 V.

DET from a x1 driver, a slower edge (flag probe deck, signoff sim at ff_cold and ss_hot): set gate 1.462 V at ff_cold, DET to Q 212 ps at ss_hot.

The whole account, with the attempts before and after this one, is in doc/design_notes.md.
