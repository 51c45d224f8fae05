* quench state on the VDD33 side, set by the flag's Q and cleared by ARM
.subckt quench_latch SET RESET QH BIAS BIASQ VDD33 VSS

* lv pull-downs under hv cascodes
xsetn mx SET VSS VSS sg13_lv_nmos w=12u l=0.13u     $ wide, the lifted cascode sets the current
xresetn my RESET VSS VSS sg13_lv_nmos w=2u l=0.13u  $ re-arm is not timed
xcx x cg mx VSS sg13_hv_nmos w=24u l=0.45u ng=6     $ x to half swing about 90 ps after SET at ss_hot
xcy y BIAS my VSS sg13_hv_nmos w=4u l=0.45u ng=2    $ re-arm, on the shifters' bias, which is up by the first ARM

* x cascode gate, lifted while SET is high
* xcx's gate rests at BIASQ and SET lifts it by about 0.7 V through xcboost, since at rest
* the cascode passes too little current at ss_hot. mx is low whenever the gate is up.
xrcg cg BIASQ VSS rppd w=0.5u l=400u                $ 200 kOhm, the lift decays over 40 ns
xcboost cg boost cap_cmim w=10u l=10u               $ about three times xcx's gate
xrboost boost SET VSS rppd w=2u l=1u                $ lifts cg 30 ps after SET, once xsetn holds mx low

* weak cross-coupled pair
xkx x y VDD33 VDD33 sg13_hv_pmos w=0.5u l=0.4u      $ a tenth of the pull-down
xky y x VDD33 VDD33 sg13_hv_pmos w=0.5u l=0.4u      $ as xkx
xhx x y VSS VSS sg13_hv_nmos w=0.5u l=0.45u         $ holds x low once SET falls
xhy y x VSS VSS sg13_hv_nmos w=0.5u l=0.45u         $ holds y low once RESET falls
xcy0 y VSS cap_cmim w=6u l=6u                       $ y rises after x as VDD33 ramps, so the latch powers up cleared

* pull-ups, enabled while their own node is low
xpux x y sx VDD33 sg13_hv_pmos w=4u l=0.4u
xenx sx xd VDD33 VDD33 sg13_hv_pmos w=6u l=0.4u
xpuy y x sy VDD33 sg13_hv_pmos w=2u l=0.4u          $ y is not timed
xeny sy yd VDD33 VDD33 sg13_hv_pmos w=3u l=0.4u

* output to both quench cells
xoutp QH x VDD33 VDD33 sg13_hv_pmos w=16u l=0.4u    $ about 50 um of gate and 50 fF of compensation
xoutn QH x VSS VSS sg13_hv_nmos w=3u l=0.45u

* enable delays
xdxp xd QH VDD33 VDD33 sg13_hv_pmos w=1u l=0.4u
xdxn xd QH VSS VSS sg13_hv_nmos w=0.5u l=0.45u
xdyp yb y VDD33 VDD33 sg13_hv_pmos w=0.6u l=0.4u
xdyn yb y VSS VSS sg13_hv_nmos w=0.3u l=0.45u
xdyp2 yd yb VDD33 VDD33 sg13_hv_pmos w=0.6u l=0.4u
xdyn2 yd yb VSS VSS sg13_hv_nmos w=0.3u l=0.45u
.ends
