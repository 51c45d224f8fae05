# lv_device_voltage_held: attempt 3 of 3

Row: lv_device_voltage_held (highest voltage across the terminals of any lv device that lasts 200 ps or longer over the function run: for each device the largest level that its highest net minus its lowest stays at or above for a continuous 200 ps, worst device), at most 1.32 V.

On top of attempt 2, the flag's set NOR at x1 drive, for a smaller gate-drain kick on QB (function bench, signoff sim at ff_cold, extracted core): 1.32019 V, still the flag's Q and QB, with the instantaneous figure up from 1.418 to 1.476 V.

The whole account, with the attempts before and after this one, is in doc/design_notes.md.
