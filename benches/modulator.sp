levelgate modulator on transistors at a DC input
* ---------------------------------------------------------------------------
* modulator.sp    Whole modulator at a DC input, bitstream and power
* ---------------------------------------------------------------------------
* en rises at 10 ns, rst is held for 16 clocks and falls rst_delay after the
* 17th clk rising edge. The post script reads dout at the 256 rising edges of
* clk that follow.

.include circuits/levelgate_integrator1.spice
.include circuits/levelgate_integrator2.spice
.include circuits/levelgate_modulator.spice

* ---------------------------------------------------------------------------
* Supply, references and input
* ---------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vcms   vcms  0     {vcm}
rcm    vcms  vcm   50
vrps   vrps  0     {vcm + 0.3}
rrp    vrps  vrefp 50
vrns   vrns  0     {vcm - 0.3}
rrn    vrns  vrefn 50
* dc is of full scale, 0.6 V differential
vinps  vinps 0     {vcm + 0.3 * dc}
rinp   vinps vinp  50
vinns  vinns 0     {vcm - 0.3 * dc}
rinn   vinns vinn  50

* ---------------------------------------------------------------------------
* Clock and control
* ---------------------------------------------------------------------------
vclks  clks  0     pulse(0 {vdd} 100n 1n 1n 199n 400n)
rclk   clks  clk   50
vens   ens   0     pulse(0 {vdd} 10n 1n 1n 1 2)
ren    ens   en    50
* 20 ns as a controller will do it; the reset_phase row moves it
.param rst_delay = 20n
vrsts  rsts  0     pulse({vdd} 0 {6500n + rst_delay} 1n 1n 1 2)
rrst   rsts  rst   50

* ---------------------------------------------------------------------------
* Modulator and the register that reads dout
* ---------------------------------------------------------------------------
xdut   vdd 0 vinp vinn vrefp vrefn vcm clk en rst dout levelgate_modulator
cdout  dout  0     20f

* At the default reltol the transient stalls with a timestep of 1e-21 s a
* few ns after a clk rising edge, once in some tens of cycles. reltol 1e-4
* carries the whole run through at the cost of twice the timepoints.
* rshunt alone did not remove the stall; it stays because every run at every
* corner was made with it.
.option reltol=1e-4 rshunt=1e10

.tran 2n 109u
.save v(clk) v(rst) v(dout) i(vdd)

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints loadtime
wrdata modulator_trace.txt v(clk) v(rst) v(dout) i(vdd)
.endc
.end
