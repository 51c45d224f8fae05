# lv_device_voltage: attempt 1 of 3

Row: lv_device_voltage (highest voltage across the terminals of any lv device over the function run (level shifter drains under the hv cascodes, comp_in's threshold switches and units, comp_out, flag, bias)), at most 1.32 V.

5 fF and then 10 fF added on the flag's QB (flag probe deck, signoff sim at ff_cold and ss_hot): set gate 1.450 and 1.430 V against 1.477 V at ff_cold, DET to Q 218 and 232 ps against 204 ps at ss_hot (doc/design_notes.md, lv device voltage over 1.32 V at ff_cold).

The whole account, with the attempts before and after this one, is in doc/design_notes.md.
