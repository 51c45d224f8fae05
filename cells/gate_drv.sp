* SPAD cathode gate driver, slew set by series rppd
.subckt gate_drv IN GDRV VDD33 VSS

* predriver
xprep drv IN VDD33 VDD33 sg13_hv_pmos w=6u l=0.4u       $ drives the output gates
xpren drv IN VSS VSS sg13_hv_nmos w=3u l=0.45u          $ as xprep

* output stage
xoutp up drv VDD33 VDD33 sg13_hv_pmos w=36u l=0.4u ng=4 $ small next to xrup
xoutn dn drv VSS VSS sg13_hv_nmos w=12u l=0.45u ng=4    $ small next to xrdn
xrup up GDRV VSS rppd w=10u l=6u                        $ sets the rise slew, about 430 ps at ss_hot on the drawn core
xrdn dn GDRV VSS rppd w=10u l=6u                        $ sets the fall slew
.ends
