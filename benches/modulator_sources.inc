* ---------------------------------------------------------------------------
* modulator_sources.inc    Supply, references, input and clock of the modulator
* ---------------------------------------------------------------------------

* supply and references
vdd    vdd   0     {vdd}
vcms   vcms  0     {vcm}
rcm    vcms  vcm   50
vrps   vrps  0     {vcm + 0.3}
rrp    vrps  vrefp 50
vrns   vrns  0     {vcm - 0.3}
rrn    vrns  vrefn 50

* input, dc of full scale (0.6 V differential)
vinps  vinps 0     {vcm + 0.3 * dc}
rinp   vinps vinp  50
vinns  vinns 0     {vcm - 0.3 * dc}
rinn   vinns vinn  50

* clock, rising at 100 ns + k 400 ns
vclks  clks  0     pulse(0 {vdd} 100n 1n 1n 199n 400n)
rclk   clks  clk   50
