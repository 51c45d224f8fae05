* HV node bench model
* C_HV couples the gate driver onto the cathode. The restorer closes 1 kOhm to V_BD between
* gates (RESTORE above 0.5 V), and R_HV is the DC path from the HV supply.
.subckt hv_node GDRV CATHODE RESTORE
.param vbd=15 chv=0.96p
chv GDRV CATHODE {chv}
vhv hv 0 {vbd}
rhv hv CATHODE 10meg
srestore CATHODE restored RESTORE 0 restorer
rrestore restored hv 1k
.model restorer sw vt=0.5 vh=0.1 ron=1 roff=1e12
.ends
