levelgate clock generator: phases, delays, reset release and supply current
* ---------------------------------------------------------------------------
* clockgen.sp    Clock generator timing, reset release and supply current
* ---------------------------------------------------------------------------

* rst falls rst_delay ns after the clk rising edge at 1400.5 ns, both taken
* at mid-supply. The release cases are 0.3 ns (early in clk high), 350 ns
* (150 ns after the falling edge) and 395 ns (5 ns before the next rising
* edge). The timing rows run at 5 ns.
.param rst_delay = 5

* supplies
vvdd  vdd  0    {vdd}
vhalf half 0    {vcm}
rhalf half 0    1meg

* clock, enable and reset through 50 ohm
vclk  clks 0    pulse(0 {vdd} 200n 1n 1n 199n 400n)
rclk  clks clk  50
ven   ens  0    pwl(0 0 300n 0 301n {vdd} 3100n {vdd} 3101n 0)
ren   ens  en   50
vrst  rsts 0    pwl(0 {vdd} {1400n + rst_delay*1n} {vdd} {1401n + rst_delay*1n} 0)
rrst  rsts rst  50

* wire estimates of the control inputs, 20 fF each
xwclk clk  0    cap_cmim w=3.65u l=3.65u
xwen  en   0    cap_cmim w=3.65u l=3.65u
xwrst rst  0    cap_cmim w=3.65u l=3.65u

xdut vdd 0 clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rsti rsti_b rstc rstc_b
+ levelgate_clockgen

* ---------------------------------------------------------------------------
* Next stages in the modulator
* ---------------------------------------------------------------------------
* Each line stands for the gates that a clock output drives in the
* integrators, the OTAs, the sampler, the comparator and the DAC drive,
* summed by type and length, with drain and source at the level where the
* channel sits when the device is on.

* p1
xlp1s   half p1    half 0   sg13_lv_nmos w=62u l=0.3u ng=20 $ xmbvp/n 2 x 16u, xmgtpn/nn, xmgbpv/nv 4 x 0.5u, OTA xsrp1n/rn1n, xsbp1/bn1 8 x 0.5u, int2 xmdpv/nv 2 x 4u, xmbvp/n 2 x 8u
xlp1in  0    p1    0    0   sg13_lv_nmos w=0.5u l=0.13u     $ sampler xinv1n
xlp1ip  vdd  p1    vdd  vdd sg13_lv_pmos w=1u l=0.13u       $ sampler xinv1p
xlp1h   0    p1    0    0   sg13_hv_nmos w=4u l=0.45u       $ sampler xlsb1
xwp1    p1   0     cap_cmim w=3.65u l=3.65u                 $ wire estimate, 20 fF

* p1_b
xlp1bg  half p1_b  half vdd sg13_lv_pmos w=2u l=0.3u        $ xmgtpp/np 2 x 1u
xlp1bo  half p1_b  half vdd sg13_lv_pmos w=4u l=0.13u       $ OTA xsrp1p/rn1p 4 x 1u
xlp1bt  0    p1_b  0    0   sg13_lv_nmos w=2u l=0.13u       $ comparator xlt
xlp1br  vdd  p1_b  vdd  vdd sg13_lv_pmos w=1u l=0.13u       $ comparator xlrm/rp 2 x 0.5u
xwp1b   p1_b 0     cap_cmim w=3.65u l=3.65u                 $ wire estimate, 20 fF

* p1d
xlp1ds  half p1d   half 0   sg13_lv_nmos w=8u l=0.3u        $ int2 xmtpn/nn 2 x 4u
xlp1dn  0    p1d   0    0   sg13_lv_nmos w=2u l=0.13u       $ sampler xdrbfn
xlp1dp  vdd  p1d   vdd  vdd sg13_lv_pmos w=4u l=0.13u       $ sampler xdrbfp
xwp1d   p1d  0     cap_cmim w=2.58u l=2.58u                 $ wire estimate, 10 fF

* p1d_b
xlp1dbs half p1d_b half vdd sg13_lv_pmos w=16u l=0.3u ng=4  $ int2 xmtpp/np 2 x 8u
xlp1dbo 0    p1d_b 0    0   sg13_lv_nmos w=2u l=0.13u       $ sampler xoffp/n 2 x 1u
xlp1dbn 0    p1d_b 0    0   sg13_lv_nmos w=2u l=0.13u       $ sampler xdrafn
xlp1dbp vdd  p1d_b vdd  vdd sg13_lv_pmos w=4u l=0.13u       $ sampler xdrafp
xwp1db  p1d_b 0    cap_cmim w=2.58u l=2.58u                 $ wire estimate, 10 fF

* p2
xlp2s   half p2    half 0   sg13_lv_nmos w=54u l=0.3u ng=18 $ xmbsp/n 2 x 16u, xmgtpv/nv, xmgbps/ns 4 x 0.5u, OTA xsrp2n/rn2n, xsbp2/bn2 8 x 0.5u, int2 xmbsp/n 2 x 8u
xlp2in  0    p2    0    0   sg13_lv_nmos w=0.5u l=0.13u     $ sampler xinv2n
xlp2ip  vdd  p2    vdd  vdd sg13_lv_pmos w=1u l=0.13u       $ sampler xinv2p
xlp2h   0    p2    0    0   sg13_hv_nmos w=4u l=0.45u       $ sampler xlsa1
xwp2    p2   0     cap_cmim w=3.65u l=3.65u                 $ wire estimate, 20 fF

* p2_b
xlp2bo  half p2_b  half vdd sg13_lv_pmos w=4u l=0.13u       $ OTA xsrp2p/rn2p 4 x 1u
xwp2b   p2_b 0     cap_cmim w=3.65u l=3.65u                 $ wire estimate, 20 fF

* p2d, p2d_b stays inside the clock generator
xlp2ds  half p2d   half 0   sg13_lv_nmos w=16u l=0.3u ng=4  $ int2 xmtpv/nv 2 x 8u
xlp2dn  0    p2d   0    0   sg13_lv_nmos w=2u l=0.13u       $ DAC drive xmnap1/nan1 2 x 1u
xlp2dp  vdd  p2d   vdd  vdd sg13_lv_pmos w=2u l=0.13u       $ DAC drive xmpap1/pan1 2 x 1u
xwp2d   p2d  0     cap_cmim w=2.58u l=2.58u                 $ wire estimate, 10 fF

* rsti, rsti_b stays inside the clock generator
xlrsi   half rsti  half 0   sg13_lv_nmos w=14u l=0.3u ng=6  $ int1 xmrp/n 2 x 4u, int2 xmrp/n 2 x 2u, OTA xsxp/xn 4 x 0.5u
xwrsi   rsti 0     cap_cmim w=3.65u l=3.65u                 $ wire estimate, 20 fF

* rstc, rstc_b stays inside the clock generator
xlrcn   0    rstc  0    0   sg13_lv_nmos w=0.3u l=0.13u     $ comparator xbn3
xlrcp   vdd  rstc  vdd  vdd sg13_lv_pmos w=1.2u l=0.13u     $ comparator xbp3
xwrsc   rstc 0     cap_cmim w=1.83u l=1.83u                 $ wire estimate, 5 fF

.control
save v(vdd) v(clk) v(rst) i(vvdd) v(en) v(p1) v(p1_b) v(p1d) v(p1d_b) v(p2) v(p2_b) v(p2d)
+ v(p2d_b) v(rsti) v(rstc)
* The edges take their own steps, so the quiet half-periods need no cap
* below 20 ns.
tran 1n 3400n 0 20n
rusage totiter tranpoints loadtime

let mid  = 0.5*v(vdd)[0]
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

* reset release against the clk rising edges that follow rst falling
meas tran trst  when v(rst)=$&mid fall=1 > /dev/null
meas tran trsti when v(rsti)=$&mid fall=1 > /dev/null
meas tran trstc when v(rstc)=$&mid fall=1 > /dev/null
let rsti_edges = 0
let rstc_edges = 0
let edge_i     = 0
let edge_c     = 0
foreach count 1 2 3 4 5 6 7 8
  meas tran tclk when v(clk)=$&mid rise=$count > /dev/null
  let rsti_edges = rsti_edges + ((tclk gt trst) & (tclk lt trsti))
  let rstc_edges = rstc_edges + ((tclk gt trsti) & (tclk lt trstc))
  let edge_i     = max(edge_i, tclk*(tclk lt trsti))
  let edge_c     = max(edge_c, tclk*(tclk lt trstc))
  unlet tclk
end

* preset released only after p1 has risen in its cycle
let tedge = edge_c
meas tran tp1r when v(p1)=$&mid rise=1 td=$&tedge > /dev/null

* both held high while rst is high, sampled 10 ns before it falls
let tpre = trst - 10n
meas tran rsih find v(rsti) at=$&tpre > /dev/null
meas tran rsch find v(rstc) at=$&tpre > /dev/null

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

let nonoverlap_ns       = 1e9*min(nov12, nov21)
let p1d_delay_ns        = 1e9*del1
let p2d_delay_ns        = 1e9*del2
let high_min_ns         = 1e9*min(min(hp1, hp1d), min(hp2, hp2d))
let rstc_delay_cycles   = (trstc - trsti)/400n
let rsti_release_cycles = rsti_edges
let rstc_release_cycles = rstc_edges
let rsti_edge_delay_ns  = 1e9*(trsti - edge_i)
let rstc_edge_delay_ns  = 1e9*(trstc - edge_c)
let rstc_after_p1_ns    = 1e9*(trstc - tp1r)
let reset_held_ok       = (rsih gt high) & (rsch gt high)
let phase_max           = max(max(ap1, ap1d), max(ap2, ap2d))
let bar_min             = min(min(bp1, bp1d), min(bp2, bp2d))
let en_off_ok           = (phase_max lt low) & (bar_min gt high)
let idd_ua              = -1e6*iavg
if edges = 16
  let edge_max_ns = 1e9*edge
end

echo nonoverlap_ns = $&nonoverlap_ns
echo p1d_delay_ns = $&p1d_delay_ns
echo p2d_delay_ns = $&p2d_delay_ns
echo high_min_ns = $&high_min_ns
echo edge_max_ns = $&edge_max_ns
echo rstc_delay_cycles = $&rstc_delay_cycles
echo rsti_release_cycles = $&rsti_release_cycles
echo rstc_release_cycles = $&rstc_release_cycles
echo rsti_edge_delay_ns = $&rsti_edge_delay_ns
echo rstc_edge_delay_ns = $&rstc_edge_delay_ns
echo rstc_after_p1_ns = $&rstc_after_p1_ns
echo reset_held_ok = $&reset_held_ok
echo en_off_ok = $&en_off_ok
echo idd_ua = $&idd_ua
.endc

.end
