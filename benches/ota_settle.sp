OTA settling of the worst packets of both stages at 12 ns non-overlap

* ---------------------------------------------------------------------------
* ota_settle.sp    Slewing and settling of levelgate_ota in both stages
* ---------------------------------------------------------------------------

* x1 is set to 0.185 V by a packet with u = 0.14 V and v = -1, then the
* packet u = +0.5, v = -1 takes it to its extreme of 0.41 V differential.
* The top plates of Cs1 jump from vin to vrefn as p2 starts, which kicks
* each summing node by about 0.34 V. In the same p2 stage 2 takes its
* largest packet, b2 x1 - a2 v = 0.093 V + 0.15 V = 0.243 V, from the
* 0.185 V that Cs2 sampled. That last p2 is held for 2 us, so the run gives
* both the packet at the end of the shortest phase and the settled values.

* The phases come from pulse sources, not from levelgate_clockgen, because
* these packets are judged at the longest non-overlap the timing allows
* (12 ns) and the shortest phase (185 ns).

.param plast = 2000n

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
* the comparator preset is released one cycle after the integrators
vrstc  rstc_s 0      pwl(0 {vdd} 1999n {vdd} 2000n 0)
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
rrstc  rstc_s rstc   50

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
* Start-up guess for the CMFB nodes and reference gates
* ---------------------------------------------------------------------------

* settled by the four reset cycles
.ic v(xota1.cmfb)={0.6*vcm} v(xota2.cmfb)={0.6*vcm}
.ic v(xbias.ng)={0.5*vcm} v(xbias.pg)={vdd-0.5}

* At the default reltol one mismatch sample stalled on vcm a few ns after a
* clk edge, as the modulator bench does.
.options reltol=5e-4

.control
let reached = 0
save v(x1p) v(x1n) v(x2p) v(x2n)
tran 1n 4200n 0 1n
rusage totiter tranpoints loadtime
meas tran reached find time at=4199n > /dev/null
if reached < 4190n
  echo "the transient stopped early"
  quit 1
end

* The kick is a fast step against the packet, so the largest slope in the
* packet's own direction is the OTA slewing.
let od1 = v(x1p) - v(x1n)
let slope = deriv(od1) / 1e6
meas tran slew_v_per_us max slope from=2200n to=2385n > /dev/null
echo "slew_v_per_us = $&slew_v_per_us"

* meas rounds to six digits, too coarse for the residuals, so the values
* are read from a copy of the run on a 1 ns grid, where index k is k ns.
* Nothing has moved the circuit away from the shortest phase by 2385 ns,
* where that phase would end, so its packets are read there.
let od2 = v(x2p) - v(x2n)
linearize od1 od2
let before1 = od1[1985]
let after1 = od1[2385]
let before2 = od2[1985]
let after2 = od2[2385]
let final1 = od1[4185]
let final2 = od2[4185]
let packet_v = after1 - before1
let packet_stage2_v = after2 - before2
echo "packet_v = $&packet_v"
echo "packet_stage2_v = $&packet_stage2_v"
let settle_error = abs(after1 - final1) / abs(final1 - before1)
let settle_error_stage2 = abs(after2 - final2) / abs(final2 - before2)
echo "settle_error = $&settle_error"
echo "settle_error_stage2 = $&settle_error_stage2"

* Gain-bandwidth from the linear tail of each packet, where the error falls
* from 1e-2 to 1e-3 of the step: GBW = ln 10 / (2 pi beta dt). beta is the
* capacitor ratio of the phase (Ci over Ci, Cs and Cg or Cdac2), so the
* input capacitance of the OTA shows as a lower GBW.
let error1 = abs(od1 - final1) / abs(final1 - before1)
let error2 = abs(od2 - final2) / abs(final2 - before2)
let t1a = -1
let t1b = -1
let t2a = -1
let t2b = -1
meas tran t1a when error1 = 1e-2 cross=last from=2200n to=2800n > /dev/null
meas tran t1b when error1 = 1e-3 cross=last from=2200n to=2800n > /dev/null
meas tran t2a when error2 = 1e-2 cross=last from=2200n to=2800n > /dev/null
meas tran t2b when error2 = 1e-3 cross=last from=2200n to=2800n > /dev/null
if (t1a > 0) & (t1b > t1a)
  let gbw_mhz = ln(10) / (2 * pi * (4 / (4 + 1 + 0.0067)) * (t1b - t1a)) / 1e6
  echo "gbw_mhz = $&gbw_mhz"
end
if (t2a > 0) & (t2b > t2a)
  let gbw_mhz_stage2 = ln(10) / (2 * pi * (1 / (1 + 0.5 + 0.25)) * (t2b - t2a)) / 1e6
  echo "gbw_mhz_stage2 = $&gbw_mhz_stage2"
end
.endc

.end
