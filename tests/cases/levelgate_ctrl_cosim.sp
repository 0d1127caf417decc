levelgate_ctrl in d_cosim with analog clock and enable
* ---------------------------------------------------------------------------
* levelgate_ctrl_cosim.sp    Controller in Icarus through d_cosim
* ---------------------------------------------------------------------------
* Run from the folder that holds levelgate_ctrl_cosim.vvp. clk rises at
* 100 ns + k 400 ns and enable rises at 1050 ns, so en rises on the clk
* falling edge at 2300 ns, rst falls on the falling edge at 8700 ns and
* dvalid rises on the rising edge at 9300 ns. bit_in rises at 300 ns and
* reaches dout on the rising edge at 500 ns.

.param vdd       = 1.2

* ---------------------------------------------------------------------------
* Stimulus
* ---------------------------------------------------------------------------
vclks   clks    0     pulse(0 {vdd} 100n 1n 1n 199n 400n)
rclk    clks    clk   50
varst   arst_n  0     pwl(0 0 50n 0 51n {vdd})
vens    ens     0     pwl(0 0 1050n 0 1051n {vdd})
vbit    dout    0     pulse(0 {vdd} 300n 1n 1n 799n 1600n)

* ---------------------------------------------------------------------------
* Controller
* ---------------------------------------------------------------------------
actl_in  [clk arst_n ens dout] [clk_d arst_n_d enable_d bit_d] ctl_in
actl     [clk_d arst_n_d enable_d bit_d] [en_d rst_d dout_d dvalid_d ovl_d] ctl
actl_out [en_d rst_d dout_d dvalid_d ovl_d] [ens_c rsts dout_reg dvalid ovl] ctl_out
ren      ens_c  en    50
rrst     rsts   rst   50
cen      en     0     20f
crst     rst    0     20f

.model ctl_in    adc_bridge in_low={vdd / 2} in_high={vdd / 2} rise_delay=1p fall_delay=1p
.model ctl       d_cosim simulation="ivlng" sim_args=["levelgate_ctrl_cosim.vvp"]
.model ctl_out   dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

.tran 2n 12u

.control
set num_threads=1
run
meas tran en_rise     when v(en)=0.6 rise=1
meas tran rst_fall    when v(rst)=0.6 fall=1
meas tran dvalid_rise when v(dvalid)=0.6 rise=1
meas tran dout_rise   when v(dout_reg)=0.6 rise=1
.endc
.end
