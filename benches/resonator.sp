levelgate resonator gain of integrator 1 with a forced x2
* ---------------------------------------------------------------------------
* resonator.sp    Signed resonator gain g of the first integrator
* ---------------------------------------------------------------------------
* The input sits at vcm and the DAC is held off, so x1 moves only by the
* resonator and by charge injection. x2 is forced to +0.3 V for the first
* half and to -0.3 V for the second; the difference of the two x1 slopes
* removes the injection, and g = (slope2 - slope1) / 0.6 V.
* Integrator 2 loads x1 as in the modulator, its own output left free.

.include circuits/levelgate_integrator1.spice
.include circuits/levelgate_integrator2.spice

* ---------------------------------------------------------------------------
* Supply, references and forced x2
* ---------------------------------------------------------------------------
vdd    vdd   0     {vdd}
vcms   vcms  0     {vcm}
rcm    vcms  vcm   50
vrps   vrps  0     {vcm + 0.3}
rrp    vrps  vrefp 50
vrns   vrns  0     {vcm - 0.3}
rrn    vrns  vrefn 50
rinp   vcm   vinp  50
rinn   vcm   vinn  50
* x2 flips in p2 of cycle 24, while Cg is away from x2
vx2ps  x2ps  0     pwl(0 {vcm + 0.15} 10u {vcm + 0.15} 10.001u {vcm - 0.15})
rx2p   x2ps  x2p   50
vx2ns  x2ns  0     pwl(0 {vcm - 0.15} 10u {vcm - 0.15} 10.001u {vcm + 0.15})
rx2n   x2ns  x2n   50

* ---------------------------------------------------------------------------
* Clock, bias and control
* ---------------------------------------------------------------------------
vclks  clks  0     pulse(0 {vdd} 100n 1n 1n 199n 400n)
rclk   clks  clk   50
vens   ens   0     pulse(0 {vdd} 10n 1n 1n 1 2)
ren    ens   en    50
vrsts  rsts  0     pulse({vdd} 0 1720n 1n 1n 1 2)
rrst   rsts  rst   50
* DAC held off: dacp = dacn = 0
vdoff  doff  0     0
rdoff  doff  dacoff 50
vdon   don   0     {vdd}
rdon   don   dacoffb 50

xclock vdd 0 clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ rsti rsti_b rstc rstc_b levelgate_clockgen
xbias  vdd 0 en ib_ota1 ib_ota2 ib_cmp ib_smp levelgate_bias

* ---------------------------------------------------------------------------
* Integrators
* ---------------------------------------------------------------------------
xint1  vdd 0 vinp vinn vrefp vrefn vcm x1p x1n x2p x2n ib_ota1 ib_smp en
+ rsti p1 p1_b p1d p1d_b p2 p2_b dacoff dacoffb dacoff dacoffb
+ levelgate_integrator1
xint2  vdd 0 x1p x1n vrefp vrefn vcm y2p y2n ib_ota2 en
+ rsti p1 p1_b p1d p1d_b p2 p2_b p2d dacoff dacoffb dacoff dacoffb
+ levelgate_integrator2
* the comparator input that x2 drives in the modulator
cy2p   y2p   0     20f
cy2n   y2n   0     20f

* The x1 readings lie late in p1, where nothing moves, so the step is
* capped at 10 ns instead of the 2 ns that the tstep alone would set.
.tran 2n 17.2u 0 10n
.save v(x1p) v(x1n)

.control
run
rusage totiter tranpoints loadtime
* x1 read late in p1 of cycles 6, 22, 26 and 42
let x1 = v(x1p) - v(x1n)
meas tran x1a find x1 at=2.65u
meas tran x1b find x1 at=9.05u
meas tran x1c find x1 at=10.65u
meas tran x1d find x1 at=17.05u
let slope1 = (x1b - x1a) / 16
let slope2 = (x1d - x1c) / 16
let g_milli = 1000 * (slope2 - slope1) / 0.6
let offset_uv = 1e6 * (slope1 + slope2) / 2
print g_milli offset_uv
.endc
.end
