* bench references for the core alone, each one unit of the device that it biases, at the bias block's currents
ipb33 PB33 0 20u
xpb33 PB33 PB33 VDD33 VDD33 sg13_hv_pmos w=4u l=1.5u
inb VDD NB 24.5u
xnb1 NB NB 0 0 sg13_lv_nmos w=2u l=4u
xnb2 NB NB 0 0 sg13_lv_nmos w=2u l=4u
ipb12 PB12 0 36.75u
xpb12 PB12 PB12 VDD VDD sg13_lv_pmos w=4u l=0.5u
cpb33 PB33 VDD33 1p
cnb NB 0 1p
cpb12 PB12 VDD 1p
