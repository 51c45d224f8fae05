# lv_device_voltage_held: attempt 1 of 3

Row: lv_device_voltage_held (highest voltage across the terminals of any lv device that lasts 200 ps or longer over the function run: for each device the largest level that its highest net minus its lowest stays at or above for a continuous 200 ps, worst device), at most 1.32 V.

The function run's static TH and TRIM pins from kit buffers on the chip's VDD instead of 1 kOhm from the ideal 1.32 V source (function bench, signoff sim at ff_cold, extracted core): 1.32092 V against 1.32093 V, set by OUTR and OUTD at -0.9 mV during the bias start-up while VDD is at 1.3200 V (doc/design_notes.md, lv device voltage held for 200 ps).

The whole account, with the attempts before and after this one, is in doc/design_notes.md.
