* priquench top: hold-off sequencer in front of the analog front end
.subckt priquench GATE_IN CLK RST_N HOLDOFF0 HOLDOFF1 HOLDOFF2 HOLDOFF3 TRIM0 TRIM1 TRIM2 TRIM3 TH0 TH1 TH2 TH3 TH4 TH5 GDRV ANODE DET PHOTON VDD VDD33 VSS

* sequencer, rtl/holdoff_cosim.sv through d_cosim
* The deck defines the model holdoff_cosim, because the path to the compiled vvp depends on
* the folder that ngspice runs in. The first node of each vector is its most significant bit
* (din[7] and dout[1]).
ainputs [HOLDOFF3 HOLDOFF2 HOLDOFF1 HOLDOFF0 PHOTON GATE_IN RST_N CLK]
+ [holdoff3_d holdoff2_d holdoff1_d holdoff0_d photon_d gate_in_d rst_n_d clk_d] sequencer_in
asequencer [holdoff3_d holdoff2_d holdoff1_d holdoff0_d photon_d gate_in_d rst_n_d clk_d] [arm_d gate_d] holdoff_cosim
aoutputs [arm_d gate_d] [arm_seq gate_seq] sequencer_out

* One threshold with no band, so that a slow input never reaches the sequencer as x, which
* Verilog would take as a clock edge.
.model sequencer_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p
.model sequencer_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p

* outputs through kit cells
xgatebuf GATE gate_seq VDD VSS sg13g2_buf_2    $ x2 for the gate level shifter's input and its wire
xarmbuf ARM arm_seq VDD VSS sg13g2_buf_1       $ x1, one NOR input in the flag

xafe GATE ARM TRIM0 TRIM1 TRIM2 TRIM3 TH0 TH1 TH2 TH3 TH4 TH5 GDRV ANODE DET PHOTON VDD VDD33 VSS afe

* estimated wiring between the sequencer and afe
cwire_gate GATE VSS 5f
cwire_arm ARM VSS 5f
cwire_photon PHOTON VSS 5f
.ends
