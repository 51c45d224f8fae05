* active quench and slow re-arm for one anode
.subckt quench SET QH ANODE SENSE BIAS VDD33 VSS

* anode switches
xmn ANODE gn SENSE VSS sg13_hv_nmos w=32u l=0.45u ng=8  $ on-resistance, even ng to share drains
xmp ANODE gp VDD33 VDD33 sg13_hv_pmos w=36u l=0.4u ng=6 $ anode to 2.5 V in about 170 ps at ss_hot against the SPAD on a stiff cathode

* MN off straight from SET, through an lv pull-down under a lifted hv cascode
* The cascode gate rests at BIAS and SET lifts it by about 0.7 V through xcboost, as in the
* quench latch. MN's gate then falls without waiting for the latch.
xsetn gm SET VSS VSS sg13_lv_nmos w=12u l=0.13u         $ the cascode sets the current
xsetc gn cg gm VSS sg13_hv_nmos w=24u l=0.45u ng=6      $ MN gate to 0.5 V about 190 ps after SET at ss_hot
xrcg cg BIAS VSS rppd w=0.5u l=400u                     $ 200 kOhm, the lift decays over 40 ns
xcboost cg boost cap_cmim w=10u l=10u                   $ about three times xsetc's gate
xrboost boost SET VSS rppd w=2u l=1u                    $ lifts cg 30 ps after SET, once xsetn holds gm low

* MN held off by QH, and slow on
xgnoff gn QH VSS VSS sg13_hv_nmos w=4u l=0.45u          $ holds gn once SET falls
xgnon gnr QH VDD33 VDD33 sg13_hv_pmos w=1u l=0.4u       $ switch only, xrslow limits
xrslow gnr gn VSS rppd w=0.5u l=150u                    $ slow MN turn-on

* full MN drive once the anode is discharged
xdetp adet ANODE VDD33 VDD33 sg13_hv_pmos w=0.3u l=1u   $ weak, low threshold
xdetn adet ANODE VSS VSS sg13_hv_nmos w=0.5u l=0.45u    $ small anode load
xdlyp alow adet VDD33 VDD33 sg13_hv_pmos w=0.6u l=0.4u  $ minimum
xdlyn alow adet VSS VSS sg13_hv_nmos w=0.3u l=0.45u     $ minimum
xfastq gnf QH VDD33 VDD33 sg13_hv_pmos w=2u l=0.4u      $ full gate drive
xfasta gn alow gnf VDD33 sg13_hv_pmos w=2u l=0.4u       $ as xfastq

* MN off, read from its own gate
xoffp mnoff gn VDD33 VDD33 sg13_hv_pmos w=6u l=0.4u     $ mnoff rise sets the non-overlap
xoffn mnoff gn VSS VSS sg13_hv_nmos w=3u l=0.45u        $ trips with gn near 1 V

* anode lift
* MN's falling gate pulls the anode below ground through its channel, and in a quench during
* the closing edge the anode then follows GDRV down until MP is on. comp rises early in MN's
* gate fall and lifts the anode through xccomp. It has its own inverter, so that the load
* stays off mnoff and QH, which time MP.
xcompp comp gn VDD33 VDD33 sg13_hv_pmos w=16u l=0.4u    $ trips high, as MN's gate starts to fall, and holds comp near VDD33 as the anode rises
xcompn comp gn VSS VSS sg13_hv_nmos w=0.6u l=0.45u      $ as xcompp
xccomp ANODE comp cap_cmim w=7.3u l=7.3u                $ about 80 fF, the anodes 0.295 V below ground at worst (function, ff_cold)

* MP gate, low only while QH is high and MN is off
xgpn1 gp mnoff gpm VSS sg13_hv_nmos w=16u l=0.45u       $ later input next to gp
xgpn2 gpm QH VSS VSS sg13_hv_nmos w=12u l=0.45u         $ series pair, MP's gate at half swing about 90 ps after mnoff
xgpp1 gp QH VDD33 VDD33 sg13_hv_pmos w=3u l=0.4u        $ MP off on re-arm, MN comes on over ns
xgpp2 gp mnoff VDD33 VDD33 sg13_hv_pmos w=3u l=0.4u     $ MP off whenever MN is on
.ends
