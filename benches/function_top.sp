* function, second run: priquench with the hold-off sequencer at the searched codes
.include "@HEADER@"
.include "@NETLIST@"
.include "@STDCELLS@"
.include "@ROOT@/benches/top.sp"

* The compiled sequencer is linked into the run folder, because ngspice lowers the case of
* a path in sim_args. The delay stands for the flip-flops' clock to output.
.model holdoff_cosim d_cosim simulation="ivlng" sim_args=["./holdoff_cosim.vvp"] delay=100p

* a mid-gate photon in the first released gate, and one in the last nanosecond of the third
* GDRV's closing edge starts about 0.3 ns after the first run's opening-edge delay, most of
* it the sequencer's path, and the late trigger leads it by late_lead.
.param trimcode=@TRIM_CODE@ thcode=@TH_CODE@ edge_delay={@EDGE_DELAY_PS@*1e-12} late_lead=600p
.param trig1={tgate+5n} trig2={tgate+2*period+10n+edge_delay+300p-late_lead}

.control
* the nets of benches/measure.py's function and lv parts, among them one that only the
* extracted core has (xout_z; the schematic's is xout.z)
save @SAVED@
tran 1n 490n
set wr_singlescale
set wr_vecnames
wrdata function.dat @SAVED@
.endc
.end
