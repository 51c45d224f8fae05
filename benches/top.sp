* top testbench: priquench with the SPAD, its HV node, clock, drivers and loads
.include spad.sp
.include hv_node.sp
* The core is never included here. It comes extracted from the netlist that the command
* bench puts first, and a later definition would be ignored.
.include ../cells/afe.sp
.include ../cells/priquench.sp

.param amp=0.15 spad_cj=200f trimcode=7 thcode=4 ramp=20n
.param tgate=250n period=50n clock=10n launch=200p release=185n holdoff_change=335n
.param trig1=1 trig2=2
.func bit(code, weight) {floor(code/weight)-2*floor(code/(2*weight))}

* supplies through their pads, ramped from zero as in pixel.sp
vvdd vdd_pad 0 pwl(0 0 {ramp} {vdd})
rvdd vdd_pad vdd 0.5
cvdd vdd 0 50p
vvdd33 vdd33_pad 0 pwl(0 0 {ramp} {vdd33})
rvdd33 vdd33_pad vdd33 0.5
cvdd33 vdd33 0 50p

* 100 MHz clock, and GATE_IN high for one clock period in five from 50 ns
* GATE_IN leaves its source 200 ps after a rising clock edge, as from a flip-flop, so that
* the next edge captures it high. The gate at tgate is the first one released after reset.
vclk clk_src 0 pulse(0 {vdd} {clock-launch} 100p 100p {clock/2-100p} {clock})
xclkdrv clk clk_src vdd 0 sg13g2_buf_2
vgatein gate_in_src 0 pulse(0 {vdd} {period} 100p 100p {clock-100p} {period})
xgateindrv gate_in gate_in_src vdd 0 sg13g2_buf_2

* reset released between two gate periods, HOLDOFF from 0 to 1 between two gates
vrst rst_n_src 0 pwl(0 0 {release} 0 {release+100p} {vdd})
xrstdrv rst_n rst_n_src vdd 0 sg13g2_buf_1
vholdoff holdoff0_src 0 pwl(0 0 {holdoff_change} 0 {holdoff_change+100p} {vdd})
xholdoffdrv holdoff0 holdoff0_src vdd 0 sg13g2_buf_1
rholdoff1 holdoff1 0 1k
rholdoff2 holdoff2 0 1k
rholdoff3 holdoff3 0 1k

* static codes from kit buffers on the chip's VDD, as from the configuration register
vtrim0 trim0_src 0 pwl(0 0 {ramp} {vdd*bit(trimcode,1)})
xtrim0drv trim0_pin trim0_src vdd 0 sg13g2_buf_1
vtrim1 trim1_src 0 pwl(0 0 {ramp} {vdd*bit(trimcode,2)})
xtrim1drv trim1_pin trim1_src vdd 0 sg13g2_buf_1
vtrim2 trim2_src 0 pwl(0 0 {ramp} {vdd*bit(trimcode,4)})
xtrim2drv trim2_pin trim2_src vdd 0 sg13g2_buf_1
vtrim3 trim3_src 0 pwl(0 0 {ramp} {vdd*bit(trimcode,8)})
xtrim3drv trim3_pin trim3_src vdd 0 sg13g2_buf_1
vth0 th0_src 0 pwl(0 0 {ramp} {vdd*bit(thcode,1)})
xth0drv th0_pin th0_src vdd 0 sg13g2_buf_1
vth1 th1_src 0 pwl(0 0 {ramp} {vdd*bit(thcode,2)})
xth1drv th1_pin th1_src vdd 0 sg13g2_buf_1
vth2 th2_src 0 pwl(0 0 {ramp} {vdd*bit(thcode,4)})
xth2drv th2_pin th2_src vdd 0 sg13g2_buf_1
vth3 th3_src 0 pwl(0 0 {ramp} {vdd*bit(thcode,8)})
xth3drv th3_pin th3_src vdd 0 sg13g2_buf_1
vth4 th4_src 0 pwl(0 0 {ramp} {vdd*bit(thcode,16)})
xth4drv th4_pin th4_src vdd 0 sg13g2_buf_1
vth5 th5_src 0 pwl(0 0 {ramp} {vdd*bit(thcode,32)})
xth5drv th5_pin th5_src vdd 0 sg13g2_buf_1

* SPAD, HV node and its restorer, closed from 5 ns after a gate to 5 ns before the next
vrestore restore 0 pulse(1 0 {tgate-5n} 100p 100p 20n {period})
xhv gdrv cathode restore hv_node
xspad cathode anode trig spad amp={amp} cj={spad_cj}
vtrig trig 0 pwl(0 0 {trig1} 0 {trig1+20p} 1 {trig1+100p} 1 {trig1+120p} 0 {trig2} 0 {trig2+20p} 1 {trig2+100p} 1 {trig2+120p} 0)

xtop gate_in clk rst_n holdoff0 holdoff1 holdoff2 holdoff3 trim0_pin trim1_pin trim2_pin trim3_pin
+ th0_pin th1_pin th2_pin th3_pin th4_pin th5_pin gdrv anode det photon vdd vdd33 0 priquench

* next stages
xdetload det_next det vdd 0 sg13g2_buf_1
xphotonload photon_next photon vdd 0 sg13g2_buf_1
