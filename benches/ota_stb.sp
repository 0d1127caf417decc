OTA loop gain on both integrator loads, differential and common mode

* ---------------------------------------------------------------------------
* ota_stb.sp    Differential and CMFB loop gain of levelgate_ota
* ---------------------------------------------------------------------------

* The loops are broken at the OTA inputs with Middlebrook's voltage and
* current injection. The CMFB loop stays inside the OTA, so its return
* ratio comes from the two-port between the CMFB node and the output
* common mode: with both ends forced in turn, the non-reciprocal part of
* the coupling is the sinks' transconductance, and
* T = -Yno (Yon - Yno) / (Ynn Yoo - Yno^2).

* ---------------------------------------------------------------------------
* Supplies, references, input
* ---------------------------------------------------------------------------
* The supply, the references and the input rise from 0 V in the first
* 100 ns, so the transient starts from the unpowered circuit; the powered
* operating point at ff found no solution by gmin or source stepping and
* fell back to ngspice's transient operating point (design note 4.13). en
* rises once the supply is up, at 151 ns: with en rising with the supply,
* the OTAs at ss had not settled by the holds. The DC values serve the
* operating points of the loop-gain runs.

vsup   vdd    0      dc {vdd} pwl(0 0 100n {vdd})
vcms   vcm_s  0      dc {vcm} pwl(0 0 100n {vcm})
rcm    vcm_s  vcm    50
* on-chip decoupling of vcm, as in levelgate_modulator
xcvcm  vcm    0      cap_cmim w=36u l=36u
vrps   vrp_s  0      dc {vcm+0.3} pwl(0 0 100n {vcm+0.3})
rrp    vrp_s  vrefp  50
vrns   vrn_s  0      dc {vcm-0.3} pwl(0 0 100n {vcm-0.3})
rrn    vrn_s  vrefn  50
vips   vip_s  0      dc {vcm+0.05} pwl(0 0 100n {vcm+0.05})
rip    vip_s  vinp   50
vins   vin_s  0      dc {vcm-0.05} pwl(0 0 100n {vcm-0.05})
rin    vin_s  vinn   50
vens   en_s   0      dc {vdd} pwl(0 0 150n 0 151n {vdd})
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
xota1  vdd 0 g1n g1p x1p x1n vcm ib1 en rsti p1 p1_b p2 p2_b levelgate_ota

* loop-break probes at the OTA inputs
vz1p   g1p s1p dc 0 ac 0
vz1n   g1n s1n dc 0 ac 0 180
iz1p   0 g1p dc 0 ac 0
iz1n   0 g1n dc 0 ac 0 180

* ---------------------------------------------------------------------------
* Stage 2 and the comparator
* ---------------------------------------------------------------------------

xnet2  vdd 0 x1p x1n vrefp vrefn vcm s2n s2p x2p x2n rsti p1 p1d p1d_b
+ p2 p2d dacp dacp_b dacn dacn_b levelgate_network2
xota2  vdd 0 g2n g2p x2p x2n vcm ib2 en rsti p1 p1_b p2 p2_b levelgate_ota
xcmp   vdd 0 x2p x2n p1 p1_b ibc rstc q q_b levelgate_comparator

* loop-break probes at the OTA inputs
vz2p   g2p s2p dc 0 ac 0
vz2n   g2n s2n dc 0 ac 0 180
iz2p   0 g2p dc 0 ac 0
iz2n   0 g2n dc 0 ac 0 180

* ---------------------------------------------------------------------------
* DC holds and CM forcing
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

* forcing capacitors, 1 aF until the CM runs make them 1 F
cfn1   fn1  xota1.cmfb 1e-18
cfn2   fn2  xota2.cmfb 1e-18
cfo1p  fo1  x1p  1e-18
cfo1n  fo1  x1n  1e-18
cfo2p  fo2  x2p  1e-18
cfo2n  fo2  x2n  1e-18
vfn1   fn1  0    dc 0 ac 0
vfn2   fn2  0    dc 0 ac 0
vfo1   fo1  0    dc 0 ac 0
vfo2   fo2  0    dc 0 ac 0

* ---------------------------------------------------------------------------
* Start of the run
* ---------------------------------------------------------------------------

* The summing, CMFB and bias nodes start at their running levels. Before the
* power-up they gave the operating point a start; with it, the run without
* them stopped with a timestep too small at 801 ns at ff (design note 4.13,
* ota_stb_initial_conditions in signoff/pending).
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
save v(vdd) v(s1p) v(s1n) v(s2p) v(s2n) v(x1p) v(x1n) v(x2p) v(x2n)
+ v(xota1.cmfb) v(xota2.cmfb) v(xbias.ng) v(xbias.pg) v(xsmp.vdbl) v(xsmp.fa) v(xsmp.fb) v(g1p) v(g1n) v(g2p) v(g2n)
+ i(vz1p) i(vz1n) i(vz2p) i(vz2n) i(vfn1) i(vfn2) i(vfo1) i(vfo2)
* The settled values are read at the quiet ends of the phases and only
* set the holds, so a 10 ns step cap serves.
tran 2n 3200n 0 10n
rusage totiter tranpoints loadtime
meas tran reached find time at=3199n > /dev/null
if reached < 3190n
  echo "the transient stopped early"
  quit 1
end

* the supply rises from 0 V, so its level is read at the end of the run
meas tran vdd_v find v(vdd) at=3195n > /dev/null
set vdd_v = "$&vdd_v"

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

  * differential loops, voltage injection then current injection
  alter @vz1p[acmag] = 0.5
  alter @vz1n[acmag] = 0.5
  alter @vz2p[acmag] = 0.5
  alter @vz2n[acmag] = 0.5
  ac dec 20 10k 10g
  let tv1 = -(v(s1p) - v(s1n)) / (v(g1p) - v(g1n))
  let tv2 = -(v(s2p) - v(s2n)) / (v(g2p) - v(g2n))
  set vplot = $curplot
  alter @vz1p[acmag] = 0
  alter @vz1n[acmag] = 0
  alter @vz2p[acmag] = 0
  alter @vz2n[acmag] = 0
  alter @iz1p[acmag] = 0.5
  alter @iz1n[acmag] = 0.5
  alter @iz2p[acmag] = 0.5
  alter @iz2n[acmag] = 0.5
  ac dec 20 10k 10g
  alter @iz1p[acmag] = 0
  alter @iz1n[acmag] = 0
  alter @iz2p[acmag] = 0
  alter @iz2n[acmag] = 0
  let ir1 = i(vz1p) - i(vz1n)
  let ir2 = i(vz2p) - i(vz2n)
  let ti1 = ir1 / (1 - ir1)
  let ti2 = ir2 / (1 - ir2)
  let tv1 = {$vplot}.tv1
  let tv2 = {$vplot}.tv2
  let t1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
  let t2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
  let t1db = db(t1)
  let t2db = db(t2)
  let t1ph = 180 / pi * cph(t1)
  let t2ph = 180 / pi * cph(t2)
  let u1 = -1
  let u2 = -1
  meas ac u1 when t1db = 0 > /dev/null
  meas ac u2 when t2db = 0 > /dev/null
  if u1 > 0
    meas ac f1 find t1ph at = u1 > /dev/null
    let phase_margin_deg = 180 + f1
    let ugf_mhz = u1 / 1e6
    echo "phase_margin_deg = $&phase_margin_deg"
    echo "ugf_mhz = $&ugf_mhz"
  end
  if u2 > 0
    meas ac f2 find t2ph at = u2 > /dev/null
    let phase_margin_deg = 180 + f2
    let ugf_mhz = u2 / 1e6
    echo "phase_margin_deg = $&phase_margin_deg"
    echo "ugf_mhz = $&ugf_mhz"
  end

  * CMFB loops, CMFB node forced, then the output common mode
  alter cfn1 1
  alter cfn2 1
  alter cfo1p 1
  alter cfo1n 1
  alter cfo2p 1
  alter cfo2n 1
  alter @vfn1[acmag] = 1
  alter @vfn2[acmag] = 1
  ac dec 20 10k 10g
  let ynn1 = -i(vfn1)
  let yon1 = -i(vfo1)
  let ynn2 = -i(vfn2)
  let yon2 = -i(vfo2)
  set nplot = $curplot
  alter @vfn1[acmag] = 0
  alter @vfn2[acmag] = 0
  alter @vfo1[acmag] = 1
  alter @vfo2[acmag] = 1
  ac dec 20 10k 10g
  alter @vfo1[acmag] = 0
  alter @vfo2[acmag] = 0
  alter cfn1 1e-18
  alter cfn2 1e-18
  alter cfo1p 1e-18
  alter cfo1n 1e-18
  alter cfo2p 1e-18
  alter cfo2n 1e-18
  let yno1 = -i(vfn1)
  let yoo1 = -i(vfo1)
  let yno2 = -i(vfn2)
  let yoo2 = -i(vfo2)
  let ynn1 = {$nplot}.ynn1
  let yon1 = {$nplot}.yon1
  let ynn2 = {$nplot}.ynn2
  let yon2 = {$nplot}.yon2
  let tc1 = -yno1 * (yon1 - yno1) / (ynn1 * yoo1 - yno1 * yno1)
  let tc2 = -yno2 * (yon2 - yno2) / (ynn2 * yoo2 - yno2 * yno2)
  let tc1db = db(tc1)
  let tc2db = db(tc2)
  let tc1ph = 180 / pi * cph(tc1)
  let tc2ph = 180 / pi * cph(tc2)
  let uc1 = -1
  let uc2 = -1
  meas ac uc1 when tc1db = 0 > /dev/null
  meas ac uc2 when tc2db = 0 > /dev/null
  if uc1 > 0
    meas ac fc1 find tc1ph at = uc1 > /dev/null
    let cm_phase_margin_deg = 180 + fc1
    let cm_ugf_mhz = uc1 / 1e6
    echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
    echo "cm_ugf_mhz = $&cm_ugf_mhz"
  end
  if uc2 > 0
    meas ac fc2 find tc2ph at = uc2 > /dev/null
    let cm_phase_margin_deg = 180 + fc2
    let cm_ugf_mhz = uc2 / 1e6
    echo "cm_phase_margin_deg = $&cm_phase_margin_deg"
    echo "cm_ugf_mhz = $&cm_ugf_mhz"
  end

end
.endc

.end
