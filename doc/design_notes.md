# Design notes

Each entry is a design failure met on the way, with its cause and its fix. Figures are from the schematic unless an entry says otherwise.

## Dummy residue of plus and minus 22 mV at every trim code

A trial of the trim array alone (ideal 300 ps ramp on GDRV, both anodes on 90 Ohm, tt) left a residue of about +24 and -22 mV at the best code, against a 10 mV budget. The dummy's fixed capacitor had been sized so that both anodes carried the same capacitance to ground. The real anode, however, sees its junction in series with the cathode node (C_HV plus 100 fF), so its effective capacitance is about 35 fF lower than the junction's, and its time constant on the sense resistor was about 3 ps shorter. A ramp's corners turn that difference into a bipolar residue of about the spike times the ratio of the time constants. The fixed capacitor was cut from 52 fF to 17 fF, which brought the best code to about plus and minus 10 mV on the same ideal ramp.

## Trim units lagging GDRV by 30 ps

In the same trial the trim plates lagged GDRV by about 30 ps, which also shows up as a bipolar residue. The transmission gates were widened four times (2.4 um NMOS and 4.8 um PMOS for each unit), which removed about a third of the residue. The rest is the series-junction effect above.

## Level shifter divider that stopped the operating point

A lower static current was tried in the level shifter's cascode divider, with rppd bars of 900 and 1100 um. With six such dividers in the front end the operating point failed at tt (source stepping and the transient fallback both stopped with timestep too small), while the block had run alone. The bars were kept at 225 and 275 um (about 13 uA), with the ratio moved from 0.5 to 0.45 of VDD33 so that the lv drains under the cascodes stay under 1.32 V at ff_cold.

## Operating point lost at ss_cold and ss_hot

Every pixel bench stopped at the ss corners with the operating point unsolved (gmin and source stepping failed, then the transient fallback failed at its first step), while the blocks converged one at a time. Dropping blocks showed two causes. The level shifters' latch nodes were held high only by 0.3/2 um keepers, whose current at ss and -20 C is close to the pull-downs' leakage, so six nearly floating nodes shared one Newton solve. The keepers are now 0.5/0.4 um, about a tenth of the pull-down. The threshold units in comp_in had bare switches, so an idle unit's source node floated. Each unit is now steered between OUTD and VDD, which also keeps the mirror settled when the code changes.
