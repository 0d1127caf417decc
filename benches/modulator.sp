levelgate modulator on transistors at a DC input
* ---------------------------------------------------------------------------
* modulator.sp    Whole modulator at a DC input, bitstream and power
* ---------------------------------------------------------------------------
* en and rst are launched 1 ns after clk falling edges, as the controller
* launches them: en at 301 ns, rst falling 16 clocks later. The integrators
* leave reset at the clk rising edge at 6900 ns, and the 256 reads run from
* the edge after it (v0, 7300 ns) to 109,300 ns. rst_delay, which the bench
* script always sets, moves the fall of rst for the reset-phase cases.

.include circuits/levelgate_integrator1.spice
.include circuits/levelgate_integrator2.spice
.include circuits/levelgate_modulator.spice

.include benches/modulator_sources.inc

* ---------------------------------------------------------------------------
* Enable and reset
* ---------------------------------------------------------------------------
vens   ens   0     pulse(0 {vdd} 301n 1n 1n 1 2)
ren    ens   en    50
vrsts  rsts  0     pulse({vdd} 0 {6701n + rst_delay} 1n 1n 1 2)
rrst   rsts  rst   50

* ---------------------------------------------------------------------------
* Modulator and the register input that reads dout
* ---------------------------------------------------------------------------
xdut   vdd 0 vinp vinn vrefp vrefn vcm clk en rst dout levelgate_modulator
cdout  dout  0     20f

* At the default reltol the run stops with a timestep too small a few ns
* after some clk rising edges (design note 1.5). chgtol = 1e-16, which lets
* the step control follow the logic nodes, cleared most of these stops but
* not one at a clk edge at ff, -40 C and 1.32 V, so the bench keeps
* reltol = 1e-4. The step is capped at 20 ns: the measures need no finer
* grid in the quiet part of each phase, and a 2 ns cap added about a sixth
* to the Newton iterations (design note 1.5).
.option reltol=1e-4
.tran 20n 109.35u
.save v(clk) v(rst) v(dout) i(vdd)

.control
set wr_singlescale
set wr_vecnames
run
rusage totiter tranpoints accept rejected loadtime
wrdata modulator_trace.txt v(clk) v(rst) v(dout) i(vdd)
.endc
.end
