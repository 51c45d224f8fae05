* sense resistor, one anode's return to ground
.subckt sense_res SENSE VSS
* 90 Ohm nominal: two 180 Ohm rppd bars in parallel, small enough to hold the ff_cold edge spike to 225 mV
xr1 SENSE VSS VSS rppd w=4u l=2.5u
xr2 SENSE VSS VSS rppd w=4u l=2.5u
.ends
