OTA settling of the worst stage-1 packet at 12 ns non-overlap

* ---------------------------------------------------------------------------
* ota_settle.sp    Slewing and settling of levelgate_ota in stage 1
* ---------------------------------------------------------------------------

* x1 is set to 0.185 V by a packet with u = 0.14 V and v = -1, then the
* packet u = +0.5, v = -1 takes it to its extreme of 0.41 V differential.
* The top plates of Cs1 jump from vin to vrefn as p2 starts, which kicks
* each summing node by about 0.34 V. A second run holds that last p2 for
* 2 us and gives the settled value.

* The phases come from pulse sources, not from levelgate_clockgen, because
* this packet is judged at the longest non-overlap the timing allows (12 ns)
* and the shortest phase (185 ns).

.param plast = 184n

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
vips   vip_s  0      pwl(0 {vcm+0.07} 1900n {vcm+0.07} 1901n {vcm+0.15})
rip    vip_s  vinp   50
vins   vin_s  0      pwl(0 {vcm-0.07} 1900n {vcm-0.07} 1901n {vcm-0.15})
rin    vin_s  vinn   50
vens   en_s   0      {vdd}
ren    en_s   en     50

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

xbias  vdd 0 en ib1 ib2 ibc ibs levelgate_bias
* comparator and sampler inputs stood in by their diode loads
xlbc   ibc ibc vdd vdd sg13_lv_pmos w=2u l=1u
xlbs   ibs ibs vdd vdd sg13_lv_pmos w=0.5u l=1u

* ---------------------------------------------------------------------------
* Clocks, 400 ns, 3 ns phase delay, 12 ns non-overlap
* ---------------------------------------------------------------------------

* Each line is a train of five cycles plus a last phase kept apart, so the
* second run can stretch the measured p2 and keep p1 low after it.
vp1    p1_s   p1_x   pulse({vdd} 0 185n 1n 1n 214n 400n 5)
vp1x   p1_x   0      pulse(0 {-vdd} 2185n 1n 1n 1 2)
vp1b   p1b_s  p1b_x  pulse(0 {vdd} 185n 1n 1n 214n 400n 5)
vp1bx  p1b_x  0      pulse(0 {vdd} 2185n 1n 1n 1 2)
vp1d   p1d_s  p1d_x  pulse({vdd} 0 188n 1n 1n 211n 400n 5)
vp1dx  p1d_x  0      pulse(0 {-vdd} 2188n 1n 1n 1 2)
vp1db  p1db_s p1db_x pulse(0 {vdd} 188n 1n 1n 211n 400n 5)
vp1dbx p1db_x 0      pulse(0 {vdd} 2188n 1n 1n 1 2)
vp2    p2_s   p2_x   pulse(0 {vdd} 200n 1n 1n 184n 400n 5)
vp2x   p2_x   0      pulse(0 {vdd} 2200n 1n 1n {plast} 1)
vp2b   p2b_s  p2b_x  pulse({vdd} 0 200n 1n 1n 184n 400n 5)
vp2bx  p2b_x  0      pulse(0 {-vdd} 2200n 1n 1n {plast} 1)
vp2d   p2d_s  p2d_x  pulse(0 {vdd} 200n 1n 1n 187n 400n 5)
vp2dx  p2d_x  0      pulse(0 {vdd} 2200n 1n 1n {plast+3n} 1)
* v = -1 in every cycle, so only the dacn lines run, with p2d
vdn    dn_s   dn_x   pulse(0 {vdd} 200n 1n 1n 187n 400n 5)
vdnx   dn_x   0      pulse(0 {vdd} 2200n 1n 1n {plast+3n} 1)
vdnb   dnb_s  dnb_x  pulse({vdd} 0 200n 1n 1n 187n 400n 5)
vdnbx  dnb_x  0      pulse(0 {-vdd} 2200n 1n 1n {plast+3n} 1)
vdp    dp_s   0      0
vdpb   dpb_s  0      {vdd}
vrst   rst_s  0      pwl(0 {vdd} 1599n {vdd} 1600n 0)
vrstb  rstb_s 0      pwl(0 0 1599n 0 1600n {vdd})
rp1    p1_s   p1     50
rp1b   p1b_s  p1_b   50
rp1d   p1d_s  p1d    50
rp1db  p1db_s p1d_b  50
rp2    p2_s   p2     50
rp2b   p2b_s  p2_b   50
rp2d   p2d_s  p2d    50
rdp    dp_s   dacp   50
rdpb   dpb_s  dacp_b 50
rdn    dn_s   dacn   50
rdnb   dnb_s  dacn_b 50
rrst   rst_s  rsti   50
rrstb  rstb_s rsti_b 50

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
* Stage-2 input as the p1 load, its OTA stood in by vcm
* ---------------------------------------------------------------------------

vx2p   x2p    vcm    0
vx2n   x2n    vcm    0
xcs2p  t2p b2p cap_cmim w=18.2u l=18.2u
xcs2n  t2n b2n cap_cmim w=18.2u l=18.2u
xt2p   t2p x1p p1d p1d_b vdd 0 tg
xt2n   t2n x1n p1d p1d_b vdd 0 tg
xt2pv  t2p p2d vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2
xt2nv  t2n p2d vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2
xb2vp  b2p p1 vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2
xb2vn  b2n p1 vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2
xb2sp  b2p p2 vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2
xb2sn  b2n p2 vcm 0 sg13_lv_nmos w=8u l=0.3u ng=2

* ---------------------------------------------------------------------------
* Start-up guess for the CMFB node, settled by the four reset cycles
* ---------------------------------------------------------------------------

.ic v(xota1.cmfb)={0.6*vcm}

.control
save v(x1p) v(x1n)
tran 1n 2390n 0 1n
rusage totiter tranpoints loadtime
let od = v(x1p) - v(x1n)
meas tran before find od at=1985n > /dev/null
meas tran after find od at=2385n > /dev/null

* The kick is a fast step against the packet, so the largest slope in the
* packet's own direction is the OTA slewing.
let slope = deriv(od) / 1e6
meas tran slew_v_per_us max slope from=2200n to=2385n
set after = "$&after"
set before = "$&before"

alterparam plast = 2000n
reset
tran 1n 4200n 0 1n
let od = v(x1p) - v(x1n)
meas tran final find od at=4185n > /dev/null
let settle_error = abs($after - final) / abs(final - $before)
echo "settle_error = $&settle_error"
.endc

.end
