* active quench and slow re-arm for one anode
.subckt quench QH QHB ANODE SENSE VDD33 VSS

* anode switches
xmn ANODE gn SENSE VSS sg13_hv_nmos w=32u l=0.45u ng=8  $ on-resistance, even ng to share drains
xmp ANODE gp VDD33 VDD33 sg13_hv_pmos w=24u l=0.4u ng=4 $ anode to 2.5 V in 0.4 ns

* MN gate, fast off and slow on
xgnoff gn QH VSS VSS sg13_hv_nmos w=8u l=0.45u          $ MN off within 150 ps
xgnon gnr QH VDD33 VDD33 sg13_hv_pmos w=1u l=0.4u       $ switch only, xrslow limits
xrslow gnr gn VSS rppd w=0.5u l=150u                    $ slow MN turn-on

* full MN drive once the anode is discharged
xdetp adet ANODE VDD33 VDD33 sg13_hv_pmos w=0.3u l=1u   $ weak, low threshold
xdetn adet ANODE VSS VSS sg13_hv_nmos w=0.5u l=0.45u    $ small anode load
xdlyp alow adet VDD33 VDD33 sg13_hv_pmos w=0.6u l=0.4u  $ minimum
xdlyn alow adet VSS VSS sg13_hv_nmos w=0.3u l=0.45u     $ minimum
xfastq gnf QH VDD33 VDD33 sg13_hv_pmos w=2u l=0.4u      $ full gate drive
xfasta gn alow gnf VDD33 sg13_hv_pmos w=2u l=0.4u       $ as xfastq

* local QH inverse
* QHB from the level shifter falls 160 to 190 ps after QH, later than gn, so MP is
* enabled from this copy of QH instead. QHB stays on the pull-down, which clears mpon
* on re-arm once qhn has turned the pull-up off.
xqinvp qhn QH VDD33 VDD33 sg13_hv_pmos w=0.6u l=0.4u   $ re-arm edge only
xqinvn qhn QH VSS VSS sg13_hv_nmos w=1.5u l=0.45u       $ low before gn falls, light on QH

* MP enable once MN is off
xnorp1 en1 qhn VDD33 VDD33 sg13_hv_pmos w=6u l=0.4u     $ series pair, mpon rise
xnorp2 mpon gn en1 VDD33 sg13_hv_pmos w=6u l=0.4u       $ series pair, last input next to mpon
xnorn1 mpon QHB VSS VSS sg13_hv_nmos w=1u l=0.45u       $ minimum
xnorn2 mpon gn VSS VSS sg13_hv_nmos w=1u l=0.45u        $ minimum

* MP gate driver
xgpp gp mpon VDD33 VDD33 sg13_hv_pmos w=4u l=0.4u       $ MP off on re-arm, MN comes on over ns
xgpn gp mpon VSS VSS sg13_hv_nmos w=8u l=0.45u          $ MP on fast
.ends
