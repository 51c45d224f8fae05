* 1.2 V to VDD33 level shifter
.subckt lvlshift IN OUT OUTB BIAS VDD VDD33 VSS

* input inverter
xinvp inb IN VDD VDD sg13_lv_pmos w=2u l=0.13u     $ sized for the my gate
xinvn inb IN VSS VSS sg13_lv_nmos w=1u l=0.13u     $ half the pmos

* lv pull-downs under hv cascodes
xinx mx IN VSS VSS sg13_lv_nmos w=4u l=0.13u       $ keeps mx near ground
xiny my inb VSS VSS sg13_lv_nmos w=4u l=0.13u      $ as xinx
xcx x BIAS mx VSS sg13_hv_nmos w=10u l=0.45u ng=2  $ sets the x fall rate
xcy y BIAS my VSS sg13_hv_nmos w=10u l=0.45u ng=2  $ as xcx

* keepers
xkx x y VDD33 VDD33 sg13_hv_pmos w=0.5u l=0.4u       $ holds x against leakage, a tenth of the pull-down
xky y x VDD33 VDD33 sg13_hv_pmos w=0.5u l=0.4u       $ as xkx

* pull-ups, enabled while their own node is low
xpux x y sx VDD33 sg13_hv_pmos w=4u l=0.4u         $ x rise after y falls
xenx sx xd VDD33 VDD33 sg13_hv_pmos w=6u l=0.4u    $ wider, in series
xpuy y x sy VDD33 sg13_hv_pmos w=4u l=0.4u         $ as xpux
xeny sy yd VDD33 VDD33 sg13_hv_pmos w=6u l=0.4u    $ as xenx

* output inverters
xoutp OUT x VDD33 VDD33 sg13_hv_pmos w=9u l=0.4u   $ gate_drv's input, about 24 um of gate
xoutn OUT x VSS VSS sg13_hv_nmos w=3u l=0.45u      $ output fall
xoutbp OUTB y VDD33 VDD33 sg13_hv_pmos w=2u l=0.4u $ static loads only
xoutbn OUTB y VSS VSS sg13_hv_nmos w=1u l=0.45u    $ as xoutn

* enable delay
xdxp xd OUT VDD33 VDD33 sg13_hv_pmos w=1u l=0.4u   $ small delay stage
xdxn xd OUT VSS VSS sg13_hv_nmos w=0.5u l=0.45u    $ small delay stage
xdyp yd OUTB VDD33 VDD33 sg13_hv_pmos w=1u l=0.4u  $ small delay stage
xdyn yd OUTB VSS VSS sg13_hv_nmos w=0.5u l=0.45u   $ small delay stage
.ends
