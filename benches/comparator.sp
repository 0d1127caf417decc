levelgate comparator: 1 mV decisions, kickback, preset, offset and supply current
* ---------------------------------------------------------------------------
* comparator.sp    Comparator resolve time, kickback, preset and offset
* ---------------------------------------------------------------------------

* supplies, the comparator on its own source, the switch level of the
* loads and the doubler output that feeds the sampler's reference branch
vvdd  vdd  0    {vdd}
vvddc vddc 0    {vdd}
vcm   cm   0    {vcm}
vhalf half 0    {vcm}
vdbl  vdbl 0    {1.8*vdd}

* rst falls 5 ns after the clk rising edge at 600.5 ns, so rsti falls after
* the edge at 1000.5 ns, rstc once p1 has risen after the edge at 1400.5 ns,
* and the decision at 1.6 us is the first free one. The offset search moves
* rst to 105 ns and adds trial to the differential input.
.param rst_fall = 605n
.param trial    = 0

* clock, enable and reset through 50 ohm
vclk  clks 0    pulse(0 {vdd} 200n 1n 1n 199n 400n)
rclk  clks clk  50
ven   ens  0    pwl(0 0 100n 0 101n {vdd})
ren   ens  en   50
vrst  rsts 0    pwl(0 {vdd} {rst_fall} {vdd} {rst_fall + 1n} 0)
rrst  rsts rst  50

* wire estimates of the control inputs, 20 fF each
xwclk clk  0    cap_cmim w=3.65u l=3.65u
xwen  en   0    cap_cmim w=3.65u l=3.65u
xwrst rst  0    cap_cmim w=3.65u l=3.65u

xclk  vdd 0 clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rsti rsti_b rstc rstc_b
+ levelgate_clockgen
xbias vdd 0 en ib_ota1 ib_ota2 ib_cmp ib_smp levelgate_bias

* ---------------------------------------------------------------------------
* Input: x2 from OTA2
* ---------------------------------------------------------------------------

* Half of the differential input on each side, for the decisions at 0.8 us,
* 1.2 us, ... 4.4 us. Each value is applied 100 ns into the p2 before its
* decision. The decisions under reset see -1 mV against the preset, and the
* first free one at 1.6 us must take q from the preset down.
vdp   srcq cm   pwl(0 -0.5m 1300n -0.5m 1301n -0.5m 1700n -0.5m 1701n 0.5m
+                 2100n 0.5m 2101n -0.5m 2500n -0.5m 2501n 0.5m 2900n 0.5m
+                 2901n -155m 3300n -155m 3301n 0.5m 3700n 0.5m 3701n 155m
+                 4100n 155m 4101n -0.5m)
vdn   srcm cm   pwl(0 0.5m 1300n 0.5m 1301n 0.5m 1700n 0.5m 1701n -0.5m
+                 2100n -0.5m 2101n 0.5m 2500n 0.5m 2501n -0.5m 2900n -0.5m
+                 2901n 155m 3300n 155m 3301n -0.5m 3700n -0.5m 3701n -155m
+                 4100n -155m 4101n 0.5m)

vtp   srcp srcq {trial/2}
vtn   srcn srcm {-trial/2}

* OTA2 output resistance, and on each output Ci2 in series with the summing
* node, about 0.5 pF before the OTA responds
rinp  srcp inp  5k
rinn  srcn inn  5k
xcip  inp  cm   cap_cmim w=18.2u l=18.2u
xcin  inn  cm   cap_cmim w=18.2u l=18.2u

xdut vddc 0 inp inn p1 p1_b ib_cmp rstc q q_b levelgate_comparator

* ---------------------------------------------------------------------------
* Loads
* ---------------------------------------------------------------------------
* The clock outputs carry the gates they drive in the modulator, summed by
* type and length as in the clock generator bench, less the comparator's own.

xlp1s   half p1    half 0   sg13_lv_nmos w=62u l=0.3u ng=20
xlp1in  0    p1    0    0   sg13_lv_nmos w=0.5u l=0.13u
xlp1ip  vdd  p1    vdd  vdd sg13_lv_pmos w=1u l=0.13u
xlp1h   0    p1    0    0   sg13_hv_nmos w=4u l=0.45u
xwp1    p1   0     cap_cmim w=3.65u l=3.65u
xlp1bg  half p1_b  half vdd sg13_lv_pmos w=2u l=0.3u
xlp1bo  half p1_b  half vdd sg13_lv_pmos w=4u l=0.13u
xwp1b   p1_b 0     cap_cmim w=3.65u l=3.65u
xlp1ds  half p1d   half 0   sg13_lv_nmos w=8u l=0.3u
xlp1dn  0    p1d   0    0   sg13_lv_nmos w=2u l=0.13u
xlp1dp  vdd  p1d   vdd  vdd sg13_lv_pmos w=4u l=0.13u
xwp1d   p1d  0     cap_cmim w=2.58u l=2.58u
xlp1dbs half p1d_b half vdd sg13_lv_pmos w=16u l=0.3u ng=4
xlp1dbo 0    p1d_b 0    0   sg13_lv_nmos w=2u l=0.13u
xlp1dbn 0    p1d_b 0    0   sg13_lv_nmos w=2u l=0.13u
xlp1dbp vdd  p1d_b vdd  vdd sg13_lv_pmos w=4u l=0.13u
xwp1db  p1d_b 0    cap_cmim w=2.58u l=2.58u
xlp2s   half p2    half 0   sg13_lv_nmos w=54u l=0.3u ng=18
xlp2in  0    p2    0    0   sg13_lv_nmos w=0.5u l=0.13u
xlp2ip  vdd  p2    vdd  vdd sg13_lv_pmos w=1u l=0.13u
xlp2h   0    p2    0    0   sg13_hv_nmos w=4u l=0.45u
xwp2    p2   0     cap_cmim w=3.65u l=3.65u
xlp2bo  half p2_b  half vdd sg13_lv_pmos w=4u l=0.13u
xwp2b   p2_b 0     cap_cmim w=3.65u l=3.65u
xlp2ds  half p2d   half 0   sg13_lv_nmos w=16u l=0.3u ng=4
xlp2dn  0    p2d   0    0   sg13_lv_nmos w=2u l=0.13u
xlp2dp  vdd  p2d   vdd  vdd sg13_lv_pmos w=2u l=0.13u
xwp2d   p2d  0     cap_cmim w=2.58u l=2.58u
xlrsi   half rsti  half 0   sg13_lv_nmos w=14u l=0.3u ng=6
xwrsi   rsti 0     cap_cmim w=3.65u l=3.65u
xwrsc   rstc 0     cap_cmim w=1.83u l=1.83u

* bias inputs of the OTAs and the sampler, as in the bias bench
xd1   ib_ota1 ib_ota1 vdd vdd sg13_lv_pmos w=7.6u l=1u ng=2
xe1   ib_ota1 en      vdd vdd sg13_lv_pmos w=1u l=0.13u
xd2   ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=7.6u l=1u ng=2
xe2   ib_ota2 en      vdd vdd sg13_lv_pmos w=1u l=0.13u
xd4c  ref  vdd  ib_smp 0    sg13_hv_nmos w=20u l=0.5u
xd4d  ref  ref  vdbl   vdbl sg13_hv_pmos w=1u l=2u ng=1

* DAC drive inputs on q and q_b, not built yet: an inverter each and wire
xqn   qd   q    0    0   sg13_lv_nmos w=0.5u l=0.13u
xqp   qd   q    vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xqbn  qbd  q_b  0    0   sg13_lv_nmos w=0.5u l=0.13u
xqbp  qbd  q_b  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xwq   q    0    cap_cmim w=3.6u l=3.6u
xwqb  q_b  0    cap_cmim w=3.6u l=3.6u

.control
* A 1 mV decision rests on about 7 mV at the latch, which the default
* tolerance does not resolve.
option reltol=1e-4
save v(vdd) v(cm) v(p1) v(q) v(q_b) v(inp) v(inn) v(srcp) v(srcn) i(vvddc)
* The decisions and kickback lie on the latch edges, where the step is far
* below 1 ns anyway, so only the quiet stretches gain from the 5 ns cap.
tran 1n 4700n 0 5n
rusage totiter tranpoints loadtime

let mid  = 0.5*v(vdd)[0]
let low  = 0.1*v(vdd)[0]
let high = 0.9*v(vdd)[0]

* preset holds q high against a -1 mV input, and still after its release,
* which must not pass on the decision taken under reset at 1.2 us
meas tran qpre  find v(q)   at=1350n > /dev/null
meas tran qbpre find v(q_b) at=1350n > /dev/null
meas tran qrel  find v(q)   at=1550n > /dev/null
let q_preset_ok = (qpre gt high) & (qbpre lt low) & (qrel gt high)

* 1 mV decisions, each one a transition of q in the expected direction
let found   = 0
let resolve = 0
foreach start 1550n 2350n 4350n
  meas tran tq trig v(p1) val=$&mid fall=1 td=$start targ v(q) val=$&mid fall=1 td=$start > /dev/null
  let found   = found + (tq gt 0)
  let resolve = max(resolve, tq)
  unlet tq
end
foreach start 1950n 2750n 3550n
  meas tran tq trig v(p1) val=$&mid fall=1 td=$start targ v(q) val=$&mid rise=1 td=$start > /dev/null
  let found   = found + (tq gt 0)
  let resolve = max(resolve, tq)
  unlet tq
end

* every decision after the release, q read 150 ns after p1 falls
let right = 0
foreach sample 1750n 2550n 3350n 4550n
  meas tran qs find v(q) at=$sample > /dev/null
  let right = right + (qs lt low)
  unlet qs
end
foreach sample 2150n 2950n 3750n 4150n
  meas tran qs find v(q) at=$sample > /dev/null
  let right = right + (qs gt high)
  unlet qs
end

* kickback on x2 and on each side, away from the input steps at 100 ns into
* each period
let phase = time - 400n*floor(time/400n)
let quiet = (time gt 1500n) & ((phase lt 95n) | (phase gt 150n))
let kickp = vecmax(abs(v(inp) - v(srcp))*quiet)
let kickn = vecmax(abs(v(inn) - v(srcn))*quiet)
let kickd = vecmax(abs(v(inp) - v(inn) - v(srcp) + v(srcn))*quiet)

meas tran iavg avg i(vvddc) from=1600n to=4400n > /dev/null

let decisions_ok     = right eq 8
let kickback_mv      = 1e3*kickd
let kickback_side_mv = 1e3*max(kickp, kickn)
let idd_ua           = -1e6*iavg

if found = 6
  let resolve_ns = 1e9*resolve
  echo resolve_ns = $&resolve_ns
end
echo decisions_ok = $&decisions_ok
echo kickback_mv = $&kickback_mv
echo kickback_side_mv = $&kickback_side_mv
echo q_preset_ok = $&q_preset_ok
echo idd_ua = $&idd_ua

* ---------------------------------------------------------------------------
* Input offset
* ---------------------------------------------------------------------------
* Bisection over trial on the first free decision (0.8 us with rst at 105 ns),
* where the pattern gives -1 mV, so offset = trial - 1 mV at the threshold.
* The bracket must hold one decision each way and every decision must be
* at a CMOS level, or no figure is given. A transient that fails leaves q
* undefined, which counts as undecided.
set lower = -31m
set upper = 33m
set seen_low = 0
set seen_high = 0
set clean = 1
alterparam rst_fall = 105n
repeat 8
  let middle = ($lower + $upper)/2
  set middle = "$&middle"
  alterparam trial = $middle
  reset
  tran 1n 960n
  let qhigh = 0.9*v(vdd)[0]
  let qlow  = 0.1*v(vdd)[0]
  meas tran qtrial find v(q) at=950n > /dev/null
  echo offset search: trial $middle gives q at $&qtrial V
  set decided = 0
  if qtrial gt qhigh
    set upper = "$middle"
    set seen_high = 1
    set decided = 1
  end
  if qtrial lt qlow
    set lower = "$middle"
    set seen_low = 1
    set decided = 1
  end
  if $decided = 0
    set clean = 0
  end
end
if ($seen_low = 1) & ($seen_high = 1) & ($clean = 1)
  let offset_mv = 1e3*(($lower + $upper)/2 - 1m)
  echo offset_mv = $&offset_mv
end
.endc

.end
