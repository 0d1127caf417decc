levelgate modulator with its controller in the loop
* ---------------------------------------------------------------------------
* modulator_ctrl.sp    Modulator run by levelgate_ctrl through d_cosim
* ---------------------------------------------------------------------------
* The controller runs in Icarus through d_cosim. enable is requested at
* 10 ns, and en leaves on the clk falling edge after the third rising edge
* (1100 ns). rst falls 16 cycles later (7500 ns), also on a falling edge.
* The run ends just after the falling edge that follows the 32nd rising edge
* after the release (20300 ns), where the last register read is taken.

.include circuits/levelgate_integrator1.spice
.include circuits/levelgate_integrator2.spice
.include circuits/levelgate_modulator.spice

* +0.5 of full scale keeps dout moving
.param dc = 0.5

.include benches/modulator_sources.inc

* ---------------------------------------------------------------------------
* Enable request
* ---------------------------------------------------------------------------
vens   ens   0     pulse(0 {vdd} 10n 1n 1n 1 2)
varst  arst_n 0    pwl(0 0 50n 0 51n {vdd})

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
* Inputs and outputs are vectors, most significant bit first.
actl_in  [clk arst_n ens bit] [clk_d arst_n_d enable_d bit_d] ctl_in
actl     [clk_d arst_n_d enable_d bit_d] [en_d rst_d dout_d dvalid_d ovl_d] ctl
actl_out [en_d rst_d dout_d dvalid_d ovl_d] [ens_c rsts dout dvalid ovl] ctl_out
ren      ens_c  en    50
rrst     rsts   rst   50

.model ctl_in    adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model ctl       d_cosim simulation="ivlng" sim_args=["$ROOT/build/levelgate_ctrl_cosim.vvp"]
.model ctl_out   dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* ---------------------------------------------------------------------------
* Modulator
* ---------------------------------------------------------------------------
xdut   vdd 0 vinp vinn vrefp vrefn vcm clk en rst bit levelgate_modulator
cbit   bit    0     20f

* the step control of the modulator bench
.option reltol=1e-4

.tran 2n 20.4u
.save v(clk) v(en) v(rst) v(dout) v(dvalid) v(bit)

.control
set wr_singlescale
set wr_vecnames
* Any A device makes ngspice cut trtol from 7 to 1 for the whole circuit,
* which took the modulator from 615 to 1,035 timepoints a cycle. xtrtol
* keeps the default that the benches driven from sources run with.
set xtrtol=7
run
rusage totiter tranpoints loadtime
wrdata controller_trace.txt v(clk) v(en) v(rst) v(dout) v(dvalid) v(bit)
.endc
.end
