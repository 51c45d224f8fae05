# lv_device_voltage_held: attempt 2 of 3

Row: lv_device_voltage_held (highest voltage across the terminals of any lv device that lasts 200 ps or longer over the function run: for each device the largest level that its highest net minus its lowest stays at or above for a continuous 200 ps, worst device), at most 1.32 V.

On top of attempt 1, VDD ramped 30 ns after VDD33 so that the bias starts before the threshold switches turn on (function bench, signoff sim at ff_cold, extracted core): 1.32038 V, now set by the flag's Q 3 mV over VDD and QB 3 mV under VSS for about 200 ps as DET falls after a detection; ARM is then low until 50 ns, which the bench's ARM-high check refuses.

The whole account, with the attempts before and after this one, is in doc/design_notes.md.
