OTA output common-mode start-up from enable with uncharged CMFB capacitors

* ---------------------------------------------------------------------------
* ota_cm.sp    CMFB start-up of levelgate_ota on both integrator loads
* ---------------------------------------------------------------------------

* en rises at 101 ns with every capacitor uncharged, and rst stays high for
* the whole run, as the controller holds it for 16 cycles (6.4 us) after en.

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
vens   en_s   0      pwl(0 0 100n 0 101n {vdd})
ren    en_s   en     50

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

xbias  vdd 0 en ib1 ib2 ibc ibs levelgate_bias

* ---------------------------------------------------------------------------
* Clocks
* ---------------------------------------------------------------------------

vclks  clk_s  0      pulse(0 {vdd} 200n 1n 1n 199n 400n)
rclk   clk_s  clk    50
vrsts  rst_s  0      {vdd}
rrst   rst_s  rst    50
xclk   vdd 0 clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rsti rsti_b rstc rstc_b
+ levelgate_clockgen

* The DAC drive (p2d and q) of the modulator is not in these benches, so
* its four lines come from pulse sources inside p2d, with q alternating.
vdps   dp_s   0      pulse(0 {vdd} 415n 1n 1n 180n 800n)
vdpbs  dpb_s  0      pulse({vdd} 0 415n 1n 1n 180n 800n)
vdns   dn_s   0      pulse(0 {vdd} 815n 1n 1n 180n 800n)
vdnbs  dnb_s  0      pulse({vdd} 0 815n 1n 1n 180n 800n)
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

* ---------------------------------------------------------------------------
* Stage 2 and the comparator
* ---------------------------------------------------------------------------

xnet2  vdd 0 x1p x1n vrefp vrefn vcm s2n s2p x2p x2n rsti p1 p1d p1d_b
+ p2 p2d dacp dacp_b dacn dacn_b levelgate_network2
xota2  vdd 0 s2n s2p x2p x2n vcm ib2 en rsti p1 p1_b p2 p2_b levelgate_ota
xcmp   vdd 0 x2p x2n p1 p1_b ibc rstc q q_b levelgate_comparator

* ---------------------------------------------------------------------------
* Uncharged capacitors at power-up
* ---------------------------------------------------------------------------

.ic v(x1p)=0 v(x1n)=0 v(s1p)=0 v(s1n)=0 v(t1p)=0 v(t1n)=0 v(b1p)=0 v(b1n)=0
+ v(xnet1.cgtp)=0 v(xnet1.cgtn)=0 v(xnet1.cgbp)=0 v(xnet1.cgbn)=0
+ v(xota1.cmfb)=0 v(xota1.rtp)=0 v(xota1.rtn)=0 v(xota1.rbp)=0 v(xota1.rbn)=0
+ v(xota1.xbp)=0 v(xota1.xbn)=0
.ic v(x2p)=0 v(x2n)=0 v(s2p)=0 v(s2n)=0
+ v(xnet2.tsp)=0 v(xnet2.tsn)=0 v(xnet2.tdp)=0 v(xnet2.tdn)=0
+ v(xnet2.bp)=0 v(xnet2.bn)=0
+ v(xota2.cmfb)=0 v(xota2.rtp)=0 v(xota2.rtn)=0 v(xota2.rbp)=0 v(xota2.rbn)=0
+ v(xota2.xbp)=0 v(xota2.xbn)=0
.ic v(xsmp.vdbl)=0 v(xsmp.fa)=0 v(xsmp.fb)=0

* At the default reltol one mismatch sample stalled on vcm a few ns after a
* clk edge, as the modulator bench does.
.options reltol=5e-4

.control
let reached = 0
save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm)
* The error is read at the quiet ends of two phases, so a 10 ns step cap
* serves.
tran 2n 5400n 0 10n
rusage totiter tranpoints loadtime
meas tran reached find time at=5399n > /dev/null
if reached < 5390n
  echo "the transient stopped early"
  quit 1
end

* Settled error at the ends of the p1 and the p2 that follow en + 5 us, the
* larger of the two for each stage. The outputs jump for a few ns at each
* phase edge, as Cs2 and Cr connect, and these spikes are not counted.
let cm1 = 1000 * abs((v(x1p) + v(x1n)) / 2 - v(vcm))
let cm2 = 1000 * abs((v(x2p) + v(x2n)) / 2 - v(vcm))
meas tran e1p1 find cm1 at=5195n > /dev/null
meas tran e1p2 find cm1 at=5395n > /dev/null
meas tran e2p1 find cm2 at=5195n > /dev/null
meas tran e2p2 find cm2 at=5395n > /dev/null
let cm_error_mv = e1p1
if e1p2 > e1p1
  let cm_error_mv = e1p2
end
echo "cm_error_mv = $&cm_error_mv"
let cm_error_mv = e2p1
if e2p2 > e2p1
  let cm_error_mv = e2p2
end
echo "cm_error_mv = $&cm_error_mv"
.endc

.end
