OTA differential DC gain and input offset on both integrator loads

* ---------------------------------------------------------------------------
* ota_ac.sp    Differential DC gain and offset of levelgate_ota
* ---------------------------------------------------------------------------

* The gain is taken at 1 kHz from the OTA pins, in both phases of both
* integrators, and in the integrating phase of stage 1 with its outputs
* held at vcm +- 0.25 V, the edge of the swing. The input offset is the
* output over the gain less the input, at the held point of p1.

* ---------------------------------------------------------------------------
* Supplies, references, input
* ---------------------------------------------------------------------------

vsup   vdd    0      {vdd}
vcms   vcm_s  0      {vcm}
rcm    vcm_s  vcm    50
* on-chip decoupling of vcm, as in levelgate_modulator
xcvcm  vcm    0      cap_cmim w=36u l=36u
vrps   vrp_s  0      {vcm+0.3}
rrp    vrp_s  vrefp  50
vrns   vrn_s  0      {vcm-0.3}
rrn    vrn_s  vrefn  50
vips   vip_s  0      {vcm+0.05}
rip    vip_s  vinp   50
vins   vin_s  0      {vcm-0.05}
rin    vin_s  vinn   50
vens   en_s   0      {vdd}
ren    en_s   en     50

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

xbias  vdd 0 en ib1 ib2 ibc ibs levelgate_bias

* ---------------------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------------------

* the run starts in p1, where every capacitor plate has a DC path
vclks  clk_s  0      dc {vdd} pulse({vdd} 0 200n 1n 1n 199n 400n)
rclk   clk_s  clk    50
vrsts  rst_s  0      dc {vdd} pwl(0 {vdd} 2402n {vdd} 2403n 0)
rrst   rst_s  rst    50
xclk   vdd 0 clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rsti rsti_b rstc rstc_b
+ levelgate_clockgen

* The DAC drive (p2d and q) of the modulator is not in these benches, so
* its four lines come from pulse sources inside p2d, with q alternating.
vdps   dp_s   0      dc 0     pulse(0 {vdd} 215n 1n 1n 180n 800n)
vdpbs  dpb_s  0      dc {vdd} pulse({vdd} 0 215n 1n 1n 180n 800n)
vdns   dn_s   0      dc 0     pulse(0 {vdd} 615n 1n 1n 180n 800n)
vdnbs  dnb_s  0      dc {vdd} pulse({vdd} 0 615n 1n 1n 180n 800n)
rdp    dp_s   dacp   50
rdpb   dpb_s  dacp_b 50
rdn    dn_s   dacn   50
rdnb   dnb_s  dacn_b 50

* ---------------------------------------------------------------------------
* Stage 1
* ---------------------------------------------------------------------------

xsmp   vdd 0 en vinp vinn p1 p2 p1d p1d_b ibs t1p t1n b1p b1n levelgate_sampler
xnet1  vdd 0 vrefp vrefn vcm t1p t1n b1p b1n s1n s1p x1p x1n x2p x2n rsti
+ p1 p1_b p2 dacp dacp_b dacn dacn_b levelgate_network1
xota1  vdd 0 s1n s1p x1p x1n vcm ib1 en rsti p1 p1_b p2 p2_b levelgate_ota

* AC test current into the summing nodes
iz1p   0 s1p dc 0 ac 0
iz1n   0 s1n dc 0 ac 0 180

* ---------------------------------------------------------------------------
* Stage 2 and the comparator
* ---------------------------------------------------------------------------

xnet2  vdd 0 x1p x1n vrefp vrefn vcm s2n s2p x2p x2n rsti p1 p1d p1d_b
+ p2 p2d dacp dacp_b dacn dacn_b levelgate_network2
xota2  vdd 0 s2n s2p x2p x2n vcm ib2 en rsti p1 p1_b p2 p2_b levelgate_ota
xcmp   vdd 0 x2p x2n p1 p1_b ibc rstc q q_b levelgate_comparator

* AC test current into the summing nodes
iz2p   0 s2p dc 0 ac 0
iz2n   0 s2n dc 0 ac 0 180

* ---------------------------------------------------------------------------
* DC holds
* ---------------------------------------------------------------------------

* 1 GH paths hold the nodes that have no DC path and open above a few Hz.
* Their series resistors stay at 1 Tohm through the transient, so the
* inductors start with no current, and drop to 1 ohm for the AC runs.
lh1p   s1p  m1p  1G
lh1n   s1n  m1n  1G
lh2p   s2p  m2p  1G
lh2n   s2n  m2n  1G
lhc1   xota1.cmfb mc1 1G
lhc2   xota2.cmfb mc2 1G
rh1p   m1p  h1p  1e12
rh1n   m1n  h1n  1e12
rh2p   m2p  h2p_ 1e12
rh2n   m2n  h2n_ 1e12
rhc1   mc1  hc1  1e12
rhc2   mc2  hc2  1e12
vh1p   h1p  0    {vcm}
vh1n   h1n  0    {vcm}
vh2p   h2p_ 0    {vcm}
vh2n   h2n_ 0    {vcm}
vhc1   hc1  0    {0.5*vcm}
vhc2   hc2  0    {0.5*vcm}

* The operating point of the self-biased reference needs source stepping
* on every AC run unless its two gate nodes are held as well.
lhbn   xbias.ng mbn 1G
lhbp   xbias.pg mbp 1G
rhbn   mbn  hbn  1e12
rhbp   mbp  hbp  1e12
vhbn   hbn  0    {0.5*vcm}
vhbp   hbp  0    {vdd-0.5}

* The doubler's flying nodes have no DC path while the phases stand still,
* and with only the output held the operating point at ss failed.
lhfa   xsmp.fa mfa 1G
lhfb   xsmp.fb mfb 1G
rhfa   mfa  hfa  1e12
rhfb   mfb  hfb  1e12
vhfa   hfa  0    {2*vdd-0.1}
vhfb   hfb  0    {vdd}

* The clock lines and the resets are held at their static levels for the
* AC runs as well. Without them the operating point at ss, with the clock
* generator and the reference both in it, falls back to a transient start
* where the inductors do not hold.
lqp1     p1     mqp1     1G
lqp1d    p1d    mqp1d    1G
lqp2_b   p2_b   mqp2_b   1G
lqp2d_b  p2d_b  mqp2d_b  1G
lqp1_b   p1_b   mqp1_b   1G
lqp1d_b  p1d_b  mqp1d_b  1G
lqp2     p2     mqp2     1G
lqp2d    p2d    mqp2d    1G
lqrsti   rsti   mqrsti   1G
lqrsti_b rsti_b mqrsti_b 1G
rqp1     mqp1     hqa   1e12
rqp1d    mqp1d    hqa   1e12
rqp2_b   mqp2_b   hqa   1e12
rqp2d_b  mqp2d_b  hqa   1e12
rqp1_b   mqp1_b   hqb   1e12
rqp1d_b  mqp1d_b  hqb   1e12
rqp2     mqp2     hqb   1e12
rqp2d    mqp2d    hqb   1e12
rqrsti   mqrsti   hqr   1e12
rqrsti_b mqrsti_b hqrb  1e12
vhqa   hqa  0    {vdd}
vhqb   hqb  0    0
vhqr   hqr  0    {vdd}
vhqrb  hqrb 0    0

* stage-1 output holds for the edge of the swing, off until then
lo1p   x1p  mo1p 1G
lo1n   x1n  mo1n 1G
ro1p   mo1p ho1p 1e12
ro1n   mo1n ho1n 1e12
vo1p   ho1p 0    {vcm}
vo1n   ho1n 0    {vcm}

* ---------------------------------------------------------------------------
* Start of the run
* ---------------------------------------------------------------------------

* The summing and CMFB nodes have no DC path, and some mismatch samples found
* no operating point, or stalled on vcm at the first step, until they were
* given a start. At ss the reference gates need one as well.
.ic v(xbias.ng)={0.5*vcm} v(xbias.pg)={vdd-0.5}
.ic v(xota1.cmfb)={0.5*vcm} v(xota2.cmfb)={0.5*vcm} v(s1p)={vcm} v(s1n)={vcm}
+ v(s2p)={vcm} v(s2n)={vcm}
+ v(xota1.rtp)={vcm} v(xota1.rtn)={vcm} v(xota1.rbp)={0.5*vcm} v(xota1.rbn)={0.5*vcm}
+ v(xota2.rtp)={vcm} v(xota2.rtn)={vcm} v(xota2.rbp)={0.5*vcm} v(xota2.rbn)={0.5*vcm}

* At the default reltol one mismatch sample stalled on vcm a few ns after a
* clk edge, as the modulator bench does.
.options reltol=5e-4

.control
let reached = 0
save v(vdd) v(vcm) v(s1p) v(s1n) v(s2p) v(s2n) v(x1p) v(x1n) v(x2p) v(x2n)
+ v(xota1.cmfb) v(xota2.cmfb) v(xbias.ng) v(xbias.pg) v(xsmp.vdbl) v(xsmp.fa) v(xsmp.fb)
* The settled values are read at the quiet ends of the phases and only
* set the holds, so a 10 ns step cap serves.
tran 2n 3200n 0 10n
rusage totiter tranpoints loadtime
meas tran reached find time at=3199n > /dev/null
if reached < 3190n
  echo "the transient stopped early"
  quit 1
end

let vdd_v = v(vdd)[0]
set vdd_v = "$&vdd_v"
let vcm_v = v(vcm)[0]
set vcm_v = "$&vcm_v"

* settled values at the ends of p1 and p2 of the last cycle
meas tran settled_vdbl_p1 find v(xsmp.vdbl) at=2995n
meas tran settled_fa_p1 find v(xsmp.fa) at=2995n
set fa_p1 = "$&settled_fa_p1"
meas tran settled_fb_p1 find v(xsmp.fb) at=2995n
set fb_p1 = "$&settled_fb_p1"
meas tran settled_bias_ng_p1 find v(xbias.ng) at=2995n
set bias_ng_p1 = "$&settled_bias_ng_p1"
meas tran settled_bias_pg_p1 find v(xbias.pg) at=2995n
set bias_pg_p1 = "$&settled_bias_pg_p1"
meas tran settled_s1p_p1 find v(s1p) at=2995n
set s1p_p1 = "$&settled_s1p_p1"
meas tran settled_s1n_p1 find v(s1n) at=2995n
set s1n_p1 = "$&settled_s1n_p1"
meas tran settled_s2p_p1 find v(s2p) at=2995n
set s2p_p1 = "$&settled_s2p_p1"
meas tran settled_s2n_p1 find v(s2n) at=2995n
set s2n_p1 = "$&settled_s2n_p1"
meas tran settled_cmfb1_p1 find v(xota1.cmfb) at=2995n
set cmfb1_p1 = "$&settled_cmfb1_p1"
meas tran settled_cmfb2_p1 find v(xota2.cmfb) at=2995n
set cmfb2_p1 = "$&settled_cmfb2_p1"
meas tran settled_x1p_p1 find v(x1p) at=2995n
set x1p_p1 = "$&settled_x1p_p1"
meas tran settled_x1n_p1 find v(x1n) at=2995n
set x1n_p1 = "$&settled_x1n_p1"
meas tran settled_x2p_p1 find v(x2p) at=2995n
set x2p_p1 = "$&settled_x2p_p1"
meas tran settled_x2n_p1 find v(x2n) at=2995n
set x2n_p1 = "$&settled_x2n_p1"
meas tran settled_vdbl_p2 find v(xsmp.vdbl) at=3195n
meas tran settled_fa_p2 find v(xsmp.fa) at=3195n
set fa_p2 = "$&settled_fa_p2"
meas tran settled_fb_p2 find v(xsmp.fb) at=3195n
set fb_p2 = "$&settled_fb_p2"
meas tran settled_bias_ng_p2 find v(xbias.ng) at=3195n
set bias_ng_p2 = "$&settled_bias_ng_p2"
meas tran settled_bias_pg_p2 find v(xbias.pg) at=3195n
set bias_pg_p2 = "$&settled_bias_pg_p2"
meas tran settled_s1p_p2 find v(s1p) at=3195n
set s1p_p2 = "$&settled_s1p_p2"
meas tran settled_s1n_p2 find v(s1n) at=3195n
set s1n_p2 = "$&settled_s1n_p2"
meas tran settled_s2p_p2 find v(s2p) at=3195n
set s2p_p2 = "$&settled_s2p_p2"
meas tran settled_s2n_p2 find v(s2n) at=3195n
set s2n_p2 = "$&settled_s2n_p2"
meas tran settled_cmfb1_p2 find v(xota1.cmfb) at=3195n
set cmfb1_p2 = "$&settled_cmfb1_p2"
meas tran settled_cmfb2_p2 find v(xota2.cmfb) at=3195n
set cmfb2_p2 = "$&settled_cmfb2_p2"
meas tran settled_x1p_p2 find v(x1p) at=3195n
set x1p_p2 = "$&settled_x1p_p2"
meas tran settled_x1n_p2 find v(x1n) at=3195n
set x1n_p2 = "$&settled_x1n_p2"
meas tran settled_x2p_p2 find v(x2p) at=3195n
set x2p_p2 = "$&settled_x2p_p2"
meas tran settled_x2n_p2 find v(x2n) at=3195n
set x2n_p2 = "$&settled_x2n_p2"

alter rh1p 1
alter rh1n 1
alter rh2p 1
alter rh2n 1
alter rhc1 1
alter rhc2 1
alter rhbn 1
alter rhbp 1
alter rhfa 1
alter rhfb 1
alter rqp1 1
alter rqp1d 1
alter rqp2_b 1
alter rqp2d_b 1
alter rqp1_b 1
alter rqp1d_b 1
alter rqp2 1
alter rqp2d 1
alter rqrsti 1
alter rqrsti_b 1
alter vrsts dc = 0
alter vhqr  dc = 0
alter vhqrb dc = $vdd_v
alter @iz1p[acmag] = 1u
alter @iz1n[acmag] = 1u
alter @iz2p[acmag] = 1u
alter @iz2n[acmag] = 1u

foreach phase 1 2

  * static phase and holds
  if $phase = 1
    alter vclks dc = $vdd_v
    alter vhqa  dc = $vdd_v
    alter vhqb  dc = 0
    alter vdps  dc = 0
    alter vdpbs dc = $vdd_v
    alter vhfa  dc = $fa_p1
    alter vhfb  dc = $fb_p1
    alter vhbn  dc = $bias_ng_p1
    alter vhbp  dc = $bias_pg_p1
    alter vh1p  dc = $s1p_p1
    alter vh1n  dc = $s1n_p1
    alter vh2p  dc = $s2p_p1
    alter vh2n  dc = $s2n_p1
    alter vhc1  dc = $cmfb1_p1
    alter vhc2  dc = $cmfb2_p1
    op
    let held = v(xsmp.vdbl)
    echo "held_vdbl_p1 = $&held"
    let held = v(xbias.ng)
    echo "held_bias_ng_p1 = $&held"
    let held = v(xbias.pg)
    echo "held_bias_pg_p1 = $&held"
    let held = v(s1p)
    echo "held_s1p_p1 = $&held"
    let held = v(s1n)
    echo "held_s1n_p1 = $&held"
    let held = v(s2p)
    echo "held_s2p_p1 = $&held"
    let held = v(s2n)
    echo "held_s2n_p1 = $&held"
    let held = v(xota1.cmfb)
    echo "held_cmfb1_p1 = $&held"
    let held = v(xota2.cmfb)
    echo "held_cmfb2_p1 = $&held"
    let held = v(x1p)
    echo "held_x1p_p1 = $&held"
    let held = v(x1n)
    echo "held_x1n_p1 = $&held"
    let held = v(x2p)
    echo "held_x2p_p1 = $&held"
    let held = v(x2n)
    echo "held_x2n_p1 = $&held"
    let held = v(s1n) - v(s1p)
    set vid1 = "$&held"
    let held = v(x1p) - v(x1n)
    set vod1 = "$&held"
    let held = v(s2n) - v(s2p)
    set vid2 = "$&held"
    let held = v(x2p) - v(x2n)
    set vod2 = "$&held"
  else
    alter vclks dc = 0
    alter vhqa  dc = 0
    alter vhqb  dc = $vdd_v
    alter vdps  dc = $vdd_v
    alter vdpbs dc = 0
    alter vhfa  dc = $fa_p2
    alter vhfb  dc = $fb_p2
    alter vhbn  dc = $bias_ng_p2
    alter vhbp  dc = $bias_pg_p2
    alter vh1p  dc = $s1p_p2
    alter vh1n  dc = $s1n_p2
    alter vh2p  dc = $s2p_p2
    alter vh2n  dc = $s2n_p2
    alter vhc1  dc = $cmfb1_p2
    alter vhc2  dc = $cmfb2_p2
    op
    let held = v(xsmp.vdbl)
    echo "held_vdbl_p2 = $&held"
    let held = v(xbias.ng)
    echo "held_bias_ng_p2 = $&held"
    let held = v(xbias.pg)
    echo "held_bias_pg_p2 = $&held"
    let held = v(s1p)
    echo "held_s1p_p2 = $&held"
    let held = v(s1n)
    echo "held_s1n_p2 = $&held"
    let held = v(s2p)
    echo "held_s2p_p2 = $&held"
    let held = v(s2n)
    echo "held_s2n_p2 = $&held"
    let held = v(xota1.cmfb)
    echo "held_cmfb1_p2 = $&held"
    let held = v(xota2.cmfb)
    echo "held_cmfb2_p2 = $&held"
    let held = v(x1p)
    echo "held_x1p_p2 = $&held"
    let held = v(x1n)
    echo "held_x1n_p2 = $&held"
    let held = v(x2p)
    echo "held_x2p_p2 = $&held"
    let held = v(x2n)
    echo "held_x2n_p2 = $&held"
  end

  * open-loop gain at the OTA pins, well below the first pole
  ac lin 1 1k 1k
  let gain1 = db((v(x1p) - v(x1n)) / (v(s1n) - v(s1p)))
  let gain2 = db((v(x2p) - v(x2n)) / (v(s2n) - v(s2p)))
  echo "dc_gain_db = $&gain1"
  echo "dc_gain_db = $&gain2"

  * input offset from the held point of p1, with the gain just measured
  if $phase = 1
    let gain1 = real((v(x1p) - v(x1n)) / (v(s1n) - v(s1p)))
    let gain2 = real((v(x2p) - v(x2n)) / (v(s2n) - v(s2p)))
    let ota1_offset_mv = 1000 * (($vod1) / gain1 - ($vid1))
    let ota2_offset_mv = 1000 * (($vod2) / gain2 - ($vid2))
    echo "ota1_offset_mv = $&ota1_offset_mv"
    echo "ota2_offset_mv = $&ota2_offset_mv"
  end

end

* stage 1 in p2 with its outputs held at the edge of the swing, both ways
alter ro1p 1
alter ro1n 1
foreach sign 1 -1
  let vop = $vcm_v + $sign * 0.25
  let von = $vcm_v - $sign * 0.25
  alter vo1p dc = $&vop
  alter vo1n dc = $&von
  op
  let held = v(x1p)
  echo "held_x1p_swing = $&held"
  let held = v(x1n)
  echo "held_x1n_swing = $&held"
  ac lin 1 1k 1k
  let gain1 = db((v(x1p) - v(x1n)) / (v(s1n) - v(s1p)))
  echo "dc_gain_db = $&gain1"
end
.endc

.end
