OTA output common-mode start-up from enable with uncharged CMFB capacitors

* ---------------------------------------------------------------------------
* ota_cm.sp    CMFB start-up of levelgate_ota on both integrator loads
* ---------------------------------------------------------------------------

* en rises at 101 ns with every capacitor uncharged, and rst stays high for
* the whole run, as the controller holds it for 16 cycles (6.4 us) after en.

.subckt tg a b on off vdd vss
xn     a on  b vss sg13_lv_nmos w=4u l=0.3u
xp     a off b vdd sg13_lv_pmos w=8u l=0.3u ng=2
.ends tg

.subckt tgs a b on off vdd vss
xn     a on  b vss sg13_lv_nmos w=0.5u l=0.3u
xp     a off b vdd sg13_lv_pmos w=1u l=0.3u
.ends tgs

* stand-in for the compensated sampling switch, about 2 kohm at vcm
.subckt tgin a b on off vdd vss
xn     a on  b vss sg13_lv_nmos w=8u l=0.3u ng=2
xp     a off b vdd sg13_lv_pmos w=8u l=0.13u ng=2
.ends tgin

* ---------------------------------------------------------------------------
* Supplies, references, input
* ---------------------------------------------------------------------------

vsup   vdd    0      {vdd}
vcms   vcm_s  0      {vcm}
rcm    vcm_s  vcm    50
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
* comparator and sampler inputs stood in by their diode loads
xlbc   ibc ibc vdd vdd sg13_lv_pmos w=2u l=1u
xlbs   ibs ibs vdd vdd sg13_lv_pmos w=0.5u l=1u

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
* Stage 1, as levelgate_integrator1 without its sampler
* ---------------------------------------------------------------------------

xota1  vdd 0 s1n s1p x1p x1n vcm ib1 en rsti p1 p1_b p2 p2_b levelgate_ota

* Cs1 with the sampling switch stand-in
xcs1p  t1p b1p cap_cmim w=25.8u l=25.8u
xcs1n  t1n b1n cap_cmim w=25.8u l=25.8u
xs1ip  t1p vinp p1d p1d_b vdd 0 tgin
xs1in  t1n vinn p1d p1d_b vdd 0 tgin

* bottom plates
xb1vp  b1p p1 vcm 0   sg13_lv_nmos w=16u l=0.3u ng=4
xb1vn  b1n p1 vcm 0   sg13_lv_nmos w=16u l=0.3u ng=4
xb1sp  b1p p2 s1p 0   sg13_lv_nmos w=16u l=0.3u ng=4
xb1sn  b1n p2 s1n 0   sg13_lv_nmos w=16u l=0.3u ng=4

* DAC on the top plates
xd1pp  t1p dacp_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xd1pn  t1p dacn   vrefn 0   sg13_lv_nmos w=4u l=0.13u
xd1nn  t1n dacp   vrefn 0   sg13_lv_nmos w=4u l=0.13u
xd1np  t1n dacn_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2

* Ci1 and reset
xci1p  x1p s1p cap_cmim w=51.6u l=51.6u
xci1n  x1n s1n cap_cmim w=51.6u l=51.6u
xr1p   x1p rsti s1p 0 sg13_lv_nmos w=4u l=0.3u
xr1n   x1n rsti s1n 0 sg13_lv_nmos w=4u l=0.3u

* resonator capacitor, x2 of each side into the other summing node
xcgp   gtp gbp cap_cmim w=2.06u l=2.06u
xcgn   gtn gbn cap_cmim w=2.06u l=2.06u
xgtp   gtp x2p p1 p1_b vdd 0 tgs
xgtn   gtn x2n p1 p1_b vdd 0 tgs
xgbpv  gbp p1 vcm 0 sg13_lv_nmos w=0.5u l=0.3u
xgbnv  gbn p1 vcm 0 sg13_lv_nmos w=0.5u l=0.3u
xgtpv  gtp p2 vcm 0 sg13_lv_nmos w=0.5u l=0.3u
xgtnv  gtn p2 vcm 0 sg13_lv_nmos w=0.5u l=0.3u
xgbps  gbp p2 s1n 0 sg13_lv_nmos w=0.5u l=0.3u
xgbns  gbn p2 s1p 0 sg13_lv_nmos w=0.5u l=0.3u

* wire estimates
cw1sp  s1p 0 5f
cw1sn  s1n 0 5f
cw1op  x1p 0 10f
cw1on  x1n 0 10f

* ---------------------------------------------------------------------------
* Stage 2, as levelgate_integrator2
* ---------------------------------------------------------------------------

xota2  vdd 0 s2n s2p x2p x2n vcm ib2 en rsti p1 p1_b p2 p2_b levelgate_ota

* Cs2 samples x1
xcs2p  t2p b2p cap_cmim w=18.2u l=18.2u
xcs2n  t2n b2n cap_cmim w=18.2u l=18.2u
xt2p   t2p x1p p1d p1d_b vdd 0 tg
xt2n   t2n x1n p1d p1d_b vdd 0 tg
xt2pv  t2p p2d vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2
xt2nv  t2n p2d vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2

* Cdac2 on the same bottom plates
xcd2p  h2p b2p cap_cmim w=12.86u l=12.86u
xcd2n  h2n b2n cap_cmim w=12.86u l=12.86u
xh2pv  h2p p1 vcm 0 sg13_lv_nmos w=4u l=0.3u
xh2nv  h2n p1 vcm 0 sg13_lv_nmos w=4u l=0.3u
xh2pp  h2p dacp_b vrefp vdd sg13_lv_pmos w=2u l=0.13u
xh2pn  h2p dacn   vrefn 0   sg13_lv_nmos w=1u l=0.13u
xh2nn  h2n dacp   vrefn 0   sg13_lv_nmos w=1u l=0.13u
xh2np  h2n dacn_b vrefp vdd sg13_lv_pmos w=2u l=0.13u

* bottom plates
xb2vp  b2p p1 vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2
xb2vn  b2n p1 vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2
xb2sp  b2p p2 s2p 0 sg13_lv_nmos w=8u l=0.3u ng=2
xb2sn  b2n p2 s2n 0 sg13_lv_nmos w=8u l=0.3u ng=2

* Ci2 and reset
xci2p  x2p s2p cap_cmim w=25.77u l=25.77u
xci2n  x2n s2n cap_cmim w=25.77u l=25.77u
xr2p   x2p rsti s2p 0 sg13_lv_nmos w=2u l=0.3u
xr2n   x2n rsti s2n 0 sg13_lv_nmos w=2u l=0.3u

* comparator preamplifier gates, about 20 fF each
xcmpp  0 x2p 0 0 sg13_lv_nmos w=3u l=0.5u
xcmpn  0 x2n 0 0 sg13_lv_nmos w=3u l=0.5u

* wire estimates
cw2sp  s2p 0 5f
cw2sn  s2n 0 5f
cw2op  x2p 0 10f
cw2on  x2n 0 10f

* ---------------------------------------------------------------------------
* Uncharged capacitors at power-up
* ---------------------------------------------------------------------------

.ic v(x1p)=0 v(x1n)=0 v(s1p)=0 v(s1n)=0 v(t1p)=0 v(t1n)=0 v(b1p)=0 v(b1n)=0
+ v(gtp)=0 v(gtn)=0 v(gbp)=0 v(gbn)=0
+ v(xota1.cmfb)=0 v(xota1.rtp)=0 v(xota1.rtn)=0 v(xota1.rbp)=0 v(xota1.rbn)=0
+ v(xota1.xbp)=0 v(xota1.xbn)=0
.ic v(x2p)=0 v(x2n)=0 v(s2p)=0 v(s2n)=0 v(t2p)=0 v(t2n)=0 v(b2p)=0 v(b2n)=0
+ v(h2p)=0 v(h2n)=0
+ v(xota2.cmfb)=0 v(xota2.rtp)=0 v(xota2.rtn)=0 v(xota2.rbp)=0 v(xota2.rbn)=0
+ v(xota2.xbp)=0 v(xota2.xbn)=0

.control
save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm)
tran 2n 5400n 0 2n
rusage totiter tranpoints loadtime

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
