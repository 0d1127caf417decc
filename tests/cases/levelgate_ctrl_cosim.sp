levelgate_ctrl in d_cosim with analog clock and enable
* ---------------------------------------------------------------------------
* levelgate_ctrl_cosim.sp    Controller in Icarus through d_cosim
* ---------------------------------------------------------------------------
* Run from the folder that holds levelgate_ctrl_cosim.vvp. clk rises at
* 100 ns + k 400 ns and enable rises at 1050 ns, so en rises on the clk edge
* at 2100 ns, rst falls on the edge at 8500 ns and dvalid on the one at
* 9300 ns. bit_in rises at 300 ns and reaches dout on the edge at 500 ns.

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
vclk     clk     0  pulse(0 1.2 100n 1n 1n 199n 400n)
varst    arst_n  0  pwl(0 0 50n 0 51n 1.2)
venable  enable  0  pwl(0 0 1050n 0 1051n 1.2)
vbit     bit_in  0  pulse(0 1.2 300n 1n 1n 399n 800n)

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
actrl_in  [clk arst_n enable bit_in] [clk_d arst_n_d enable_d bit_in_d] ctrl_in
actrl     [clk_d arst_n_d enable_d bit_in_d] [en_d rst_d dout_d dvalid_d ovl_d] ctrl
actrl_out [en_d rst_d dout_d dvalid_d ovl_d] [en rst dout dvalid ovl] ctrl_out

.model ctrl_in  adc_bridge in_low=0.6 in_high=0.6
.model ctrl     d_cosim simulation="ivlng" sim_args=["levelgate_ctrl_cosim.vvp"]
.model ctrl_out dac_bridge out_low=0 out_high=1.2

.tran 2n 12u

.control
set num_threads=1
run
meas tran en_rise     when v(en)=0.6 rise=1
meas tran rst_fall    when v(rst)=0.6 fall=1
meas tran dvalid_rise when v(dvalid)=0.6 rise=1
meas tran dout_rise   when v(dout)=0.6 rise=1
.endc
.end
