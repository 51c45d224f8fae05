* SPAD cathode gate driver, slew set by the output stage's gate drive
.subckt gate_drv IN QH GDRV VDD33 VSS

* xoutp gate: off at once, on through xrgp
xpgp gpo IN VDD33 VDD33 sg13_hv_pmos w=6u l=0.4u        $ takes xoutp off ahead of the falling edge
xpgn gpm IN VSS VSS sg13_hv_nmos w=3u l=0.45u
xrgp gpm gpo VSS rppd w=1u l=22u                        $ sets the rise slew, about 410 ps at ss_hot on the drawn core

* xoutn gate: off at once, on through xrgn after a delay
* The rising edge starts only once xoutp's gate has fallen by a threshold, so the falling
* edge waits about as long behind ind. This keeps the closing edge's start where it was
* against the opening edge's midpoint, by which the benches place the late photon.
xngn gno IN VSS VSS sg13_hv_nmos w=3u l=0.45u           $ takes xoutn off ahead of the rising edge
xngp1 gnm1 IN VDD33 VDD33 sg13_hv_pmos w=8u l=0.4u
xngp2 gnm ind gnm1 VDD33 sg13_hv_pmos w=8u l=0.4u
xrgn gnm gno VSS rppd w=1u l=40u                        $ sets the fall slew, about 400 ps at ss_hot
xrdly IN ind VSS rppd w=0.5u l=52u                      $ about 130 ps with xngp2's gate

* output stage
* Once its gate is through, each output device holds GDRV against the anodes' quench step,
* which couples through the SPAD and the trim array.
xoutp GDRV gpo VDD33 VDD33 sg13_hv_pmos w=112u l=0.4u ng=16 $ GDRV within 0.3 V of VDD33 at ff_cold for the function run's late photon
xoutn GDRV gno VSS VSS sg13_hv_nmos w=48u l=0.45u ng=8      $ the closing edge's drive

* low hold: on while IN is low, GDRV has begun to fall and the quench latch is set
* A quench during the closing edge lifts both anodes by 3.6 V in about 150 ps, which couples
* through the SPAD and the trim array into GDRV while xoutn is still slewing, and at ff_cold
* it lifted GDRV from 1.53 back to 1.78 V, a second crossing of mid-swing. QH leads the anodes'
* rise by about 50 ps. The hold also waits for GDRV to fall by a PMOS threshold, so a closing
* edge starts when it would without the hold, also in a gate that was quenched earlier (within
* 13 ps, and 256 against 273 ps from 80 to 20 % at ff_cold). IN releases the hold at once,
* before xoutp turns on.
xqhp qhb QH VDD33 VDD33 sg13_hv_pmos w=1u l=0.4u        $ minimum, a small load on QH
xqhn qhb QH VSS VSS sg13_hv_nmos w=3u l=0.45u           $ skewed for qhb's fall, which starts the hold
xhp0 hn0 IN VDD33 VDD33 sg13_hv_pmos w=20u l=0.4u       $ series three; the late quench at ff_cold lifts GDRV by 0.12 V (1.57 to 1.69 V) against 0.25 V without the hold
xhp1 hn1 GDRV hn0 VDD33 sg13_hv_pmos w=20u l=0.4u       $ on once GDRV is a threshold below VDD33
xhp2 hg qhb hn1 VDD33 sg13_hv_pmos w=20u l=0.4u         $ the last to switch, next to hg
xhn0 hg IN VSS VSS sg13_hv_nmos w=3u l=0.45u            $ releases the hold before xoutp's gate has fallen
xhn1 hg GDRV VSS VSS sg13_hv_nmos w=0.5u l=1u           $ weak, so that the stack wins once GDRV is 1.5 V down
xhn2 hg qhb VSS VSS sg13_hv_nmos w=1u l=0.45u           $ minimum, the hold's release on re-arm is not timed
xhold GDRV hg VSS VSS sg13_hv_nmos w=32u l=0.45u ng=4   $ holds GDRV on its way down against the quench step (function, ff_cold)
.ends
