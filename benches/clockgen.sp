levelgate clock generator: phases, delays, reset release and supply current
* ---------------------------------------------------------------------------
* clockgen.sp    Clock generator timing and supply current
* ---------------------------------------------------------------------------

* supplies
vvdd  vdd  0    {vdd}
vhalf half 0    {vcm}
rhalf half 0    1meg

* clock, enable and reset through 50 ohm
vclk  clks 0    pulse(0 {vdd} 200n 1n 1n 199n 400n)
rclk  clks clk  50
ven   ens  0    pwl(0 0 300n 0 301n {vdd} 3100n {vdd} 3101n 0)
ren   ens  en   50
vrst  rsts 0    pwl(0 {vdd} 1405n {vdd} 1406n 0)
rrst  rsts rst  50

xdut vdd 0 clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rsti rsti_b rstc rstc_b
+ levelgate_clockgen

* ---------------------------------------------------------------------------
* Estimated loads of the switches and the comparator
* ---------------------------------------------------------------------------

xl1   p1     0  cap_cmim w=10u   l=10u
xl1b  p1_b   0  cap_cmim w=10u   l=10u
xl1d  p1d    0  cap_cmim w=8.1u  l=8.1u
xl1db p1d_b  0  cap_cmim w=8.1u  l=8.1u
xl2   p2     0  cap_cmim w=10u   l=10u
xl2b  p2_b   0  cap_cmim w=10u   l=10u
xl2d  p2d    0  cap_cmim w=6.3u  l=6.3u
xl2db p2d_b  0  cap_cmim w=6.3u  l=6.3u
xlri  rsti   0  cap_cmim w=8.1u  l=8.1u
xlrib rsti_b 0  cap_cmim w=8.1u  l=8.1u
xlrc  rstc   0  cap_cmim w=3.6u  l=3.6u
xlrcb rstc_b 0  cap_cmim w=3.6u  l=3.6u

.control
save v(vdd) v(half) i(vvdd) v(en) v(p1) v(p1_b) v(p1d) v(p1d_b) v(p2) v(p2_b) v(p2d) v(p2d_b)
+ v(rsti) v(rsti_b) v(rstc) v(rstc_b)
tran 1n 3400n
rusage totiter tranpoints loadtime

let mid  = v(half)[0]
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* steady cycles after the reset release
meas tran nov12 trig v(p1d) val=$&mid fall=1 td=2300n targ v(p2) val=$&mid rise=1 td=2300n > /dev/null
meas tran nov21 trig v(p2d) val=$&mid fall=1 td=2300n targ v(p1) val=$&mid rise=1 td=2300n > /dev/null
meas tran del1  trig v(p1)  val=$&mid fall=1 td=2300n targ v(p1d) val=$&mid fall=1 td=2300n > /dev/null
meas tran del2  trig v(p2)  val=$&mid fall=1 td=2300n targ v(p2d) val=$&mid fall=1 td=2300n > /dev/null

* high times
meas tran hp1  trig v(p1)  val=$&mid rise=1 td=2300n targ v(p1)  val=$&mid fall=1 td=2500n > /dev/null
meas tran hp1d trig v(p1d) val=$&mid rise=1 td=2300n targ v(p1d) val=$&mid fall=1 td=2500n > /dev/null
meas tran hp2  trig v(p2)  val=$&mid rise=1 td=2300n targ v(p2)  val=$&mid fall=1 td=2500n > /dev/null
meas tran hp2d trig v(p2d) val=$&mid rise=1 td=2300n targ v(p2d) val=$&mid fall=1 td=2500n > /dev/null

* 10-90 % edges of every phase output
* An edge whose measure fails leaves the count short, so edge_max_ns is then not set.
let edge  = 0
let edges = 0
foreach node p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
  meas tran tr trig v($node) val=$&low rise=1 td=2300n targ v($node) val=$&high rise=1 td=2300n > /dev/null
  meas tran tf trig v($node) val=$&high fall=1 td=2300n targ v($node) val=$&low fall=1 td=2300n > /dev/null
  let edges = edges + (tr gt 0) + (tf gt 0)
  let edge  = max(edge, max(tr, tf))
  unlet tr tf
end

* comparator preset released one clock after the integrators
meas tran trsti when v(rsti)=$&mid fall=1 > /dev/null
meas tran trstc when v(rstc)=$&mid fall=1 > /dev/null

* everything idle after en falls
meas tran ap1  find v(p1)    at=3350n > /dev/null
meas tran ap1d find v(p1d)   at=3350n > /dev/null
meas tran ap2  find v(p2)    at=3350n > /dev/null
meas tran ap2d find v(p2d)   at=3350n > /dev/null
meas tran bp1  find v(p1_b)  at=3350n > /dev/null
meas tran bp1d find v(p1d_b) at=3350n > /dev/null
meas tran bp2  find v(p2_b)  at=3350n > /dev/null
meas tran bp2d find v(p2d_b) at=3350n > /dev/null

meas tran iavg avg i(vvdd) from=2200n to=3000n > /dev/null

let nonoverlap_ns     = 1e9*min(nov12, nov21)
let p1d_delay_ns      = 1e9*del1
let p2d_delay_ns      = 1e9*del2
let high_min_ns       = 1e9*min(min(hp1, hp1d), min(hp2, hp2d))
let rstc_delay_cycles = (trstc - trsti)/400n
let phase_max         = max(max(ap1, ap1d), max(ap2, ap2d))
let bar_min           = min(min(bp1, bp1d), min(bp2, bp2d))
let en_off_ok         = (phase_max lt low) & (bar_min gt high)
let idd_ua            = -1e6*iavg
if edges = 16
  let edge_max_ns = 1e9*edge
end

echo nonoverlap_ns = $&nonoverlap_ns
echo p1d_delay_ns = $&p1d_delay_ns
echo p2d_delay_ns = $&p2d_delay_ns
echo high_min_ns = $&high_min_ns
echo edge_max_ns = $&edge_max_ns
echo rstc_delay_cycles = $&rstc_delay_cycles
echo en_off_ok = $&en_off_ok
echo idd_ua = $&idd_ua
.endc

.end
