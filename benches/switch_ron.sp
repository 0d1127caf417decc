levelgate switch on-resistance bench: compensated sampler against a plain NMOS switch
* ---------------------------------------------------------------------------
* switch_ron.sp    Switch on-resistance against the input level
* ---------------------------------------------------------------------------

* The leaves around the sampler, for configurations that do not list them
.include circuits/levelgate_clockgen.spice
.include circuits/levelgate_bias.spice
.include circuits/levelgate_network1.spice
.include circuits/levelgate_ota.spice

* ---------------------------------------------------------------------------
* Supplies and references
* ---------------------------------------------------------------------------
vsup   vdd 0 {vdd}
vgnd   vss 0 0
vcmsrc vcms 0 {vcm}
rcm    vcms vcm 50
vrps   vrps 0 {vcm + 0.3}
rrp    vrps vrefp 50
vrns   vrns 0 {vcm - 0.3}
rrn    vrns vrefn 50

* ---------------------------------------------------------------------------
* Control
* ---------------------------------------------------------------------------
* en rises at 10 ns, clk 10 ns later. rst stays high.
ven    ens  0 pulse(0 {vdd} 10n 1n 1n 1 2)
ren    ens  en 50
vrst   rsts 0 {vdd}
rrst   rsts rst 50
vclk   clks 0 pulse(0 {vdd} 20n 1n 1n 199n 400n)
rclk   clks clk 50

xclk vdd vss clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b rsti rsti_b rstc rstc_b
+ levelgate_clockgen

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------
* The comparator and the second OTA are not in this deck, so their outputs
* of the bias cell end in the input diodes of those blocks.
xbias  vdd vss en ib_ota1 ib_ota2 ib_cmp ibias levelgate_bias
xlota2 ib_ota2 ib_ota2 vdd vdd sg13_lv_pmos w=7.6u l=1u ng=2
xlcmp  ib_cmp  ib_cmp  vdd vdd sg13_lv_pmos w=2u   l=1u

* ---------------------------------------------------------------------------
* Input, nine levels of two cycles each
* ---------------------------------------------------------------------------
* Twelve cycles at vcm let the doubler settle, cycle 12 holds the plain gate,
* and cycles 13 to 30 step vinp from vcm - 0.3 V to vcm + 0.3 V while vinn
* mirrors it. Each level changes in the middle of p2 of the cycle before.
vinps vinps 0 pwl(
+ 0      {vcm}
+ 5120n  {vcm}         5121n  {vcm - 0.3}
+ 5920n  {vcm - 0.3}   5921n  {vcm - 0.225}
+ 6720n  {vcm - 0.225} 6721n  {vcm - 0.15}
+ 7520n  {vcm - 0.15}  7521n  {vcm - 0.075}
+ 8320n  {vcm - 0.075} 8321n  {vcm}
+ 9120n  {vcm}         9121n  {vcm + 0.075}
+ 9920n  {vcm + 0.075} 9921n  {vcm + 0.15}
+ 10720n {vcm + 0.15}  10721n {vcm + 0.225}
+ 11520n {vcm + 0.225} 11521n {vcm + 0.3}
+ )
rinp   vinps vinp 50
vinns vinns 0 pwl(
+ 0      {vcm}
+ 5120n  {vcm}         5121n  {vcm + 0.3}
+ 5920n  {vcm + 0.3}   5921n  {vcm + 0.225}
+ 6720n  {vcm + 0.225} 6721n  {vcm + 0.15}
+ 7520n  {vcm + 0.15}  7521n  {vcm + 0.075}
+ 8320n  {vcm + 0.075} 8321n  {vcm}
+ 9120n  {vcm}         9121n  {vcm - 0.075}
+ 9920n  {vcm - 0.075} 9921n  {vcm - 0.15}
+ 10720n {vcm - 0.15}  10721n {vcm - 0.225}
+ 11520n {vcm - 0.225} 11521n {vcm - 0.3}
+ )
rinn   vinns vinn 50

* ---------------------------------------------------------------------------
* Device under test and stage 1
* ---------------------------------------------------------------------------
* The sampler drives the real first integrator, held in reset, as in the
* switch bench.
xdut   vdd vss en vinp vinn p1 p2 p1d p1d_b ibias topp topn botp botn
+ levelgate_sampler
xnet1  vdd vss vrefp vrefn vcm topp topn botp botn sump sumn x1p x1n vcm vcm
+ rsti p1 p1_b p2 p2d p2d_b vss vdd levelgate_network1
xota1  vdd vss sump sumn x1p x1n vcm ib_ota1 en rsti p1 p1_b p2 p2_b
+ levelgate_ota

* ---------------------------------------------------------------------------
* Plain reference switch
* ---------------------------------------------------------------------------
* An uncompensated NMOS of the size of SW, fed from the vinp source through
* its own 50 ohm. Its gate is fixed at the level that gatep reaches with
* the input at vcm, 115 ns to 135 ns into p1 of cycle 12. The track and hold
* that takes this level is bench instrumentation only: the behavioural
* current charges 1 pF with a 1 ns time constant inside the window and is
* exactly zero outside it, and neither source loads gatep.
* The drain carries 1 pF like a top plate. Where the plain switch is nearly
* off, the probe charges that load instead, so its reading there is a lower
* bound of 50 kohm to 60 kohm rather than RON.
rplain vinps vplain 50
xplain plaind gplain vplain vss sg13_lv_nmos w=12u l=0.3u ng=40
xcload plaind vss cap_cmim w=25.8u l=25.8u

vtrack track 0 pwl(0 0 4935n 0 4936n 1 4955n 1 4956n 0)
btrack 0 ghold i = v(track) * 1m * (v(xdut.gatep) - v(ghold))
chold  ghold 0 1p
egate  gplain 0 ghold 0 1

* ---------------------------------------------------------------------------
* RON probes
* ---------------------------------------------------------------------------
* 1 uA into each top plate and the plain drain from 140 ns to 200 ns into
* the second cycle of every level. RON is the drop across each switch 192 ns
* into that cycle less the drop at the same point of the first cycle, a few
* mV, so the switches stay in their linear region. The drawn gate settles
* late at ss and leaves a tail of up to 0.8 mV on the top plate 135 ns into
* p1, which a baseline taken within the probed cycle would count as RON.
iprbp  0 prbp pulse(0 1u 5760n 1n 1n 60n 800n)
rprbp  prbp topp 50
iprbn  0 prbn pulse(0 1u 5760n 1n 1n 60n 800n)
rprbn  prbn topn 50
iprbx  0 prbx pulse(0 1u 5760n 1n 1n 60n 800n)
rprbx  prbx plaind 50

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* The RON drops are a few mV, so reltol stays at 5e-4. abstol is 100 pA
* as in the switch bench, against the stall at node vcm.
.options reltol=5e-4 abstol=1e-10
.tran 8n 12.22u

.control
save v(topp) v(topn) v(vinp) v(vinn) v(plaind) v(vplain) v(xdut.gatep) v(xdut.gaten) v(gplain)
run
rusage totiter tranpoints loadtime

* gate levels at vcm
let gate_p = -1
let gate_n = -1
let gate_plain = -1
meas tran gate_p find v(xdut.gatep) at=4950n > /dev/null
meas tran gate_n find v(xdut.gaten) at=4950n > /dev/null
meas tran gate_plain find v(gplain) at=5000n > /dev/null
if (gate_p > 0) & (gate_n > 0) & (gate_plain > 0)
  echo gate_vcm_p_v = "$&gate_p"
  echo gate_vcm_n_v = "$&gate_n"
  echo gate_plain_v = "$&gate_plain"
end

* drops 192 ns after the clk rising edges of both cycles of each level
let swdropp = v(topp) - v(vinp)
let swdropn = v(topn) - v(vinn)
let swdropx = v(plaind) - v(vplain)
let ronp  = vector(9)
let ronn  = vector(9)
let ronx  = vector(9)
let missed = 0
let k = 0
while k < 9
  let before = 5412n + 800n * k
  let after  = before + 400n
  let p_before = 1e9
  let p_after  = 1e9
  let n_before = 1e9
  let n_after  = 1e9
  let x_before = 1e9
  let x_after  = 1e9
  meas tran p_before find swdropp at=$&before > /dev/null
  meas tran p_after  find swdropp at=$&after  > /dev/null
  meas tran n_before find swdropn at=$&before > /dev/null
  meas tran n_after  find swdropn at=$&after  > /dev/null
  meas tran x_before find swdropx at=$&before > /dev/null
  meas tran x_after  find swdropx at=$&after  > /dev/null
  if (p_before > 1e8) | (p_after > 1e8) | (n_before > 1e8) | (n_after > 1e8) | (x_before > 1e8) | (x_after > 1e8)
    let missed = missed + 1
  end
  let ronp[k] = (p_after - p_before) / 1u / 1k
  let ronn[k] = (n_after - n_before) / 1u / 1k
  let ronx[k] = (x_after - x_before) / 1u / 1k
  let k = k + 1
end

* one line a level of vinp: the n side reached it in the mirrored cycle
if missed = 0
  let k = 0
  while k < 9
    let level  = -0.3 + 0.075 * k
    let mirror = 8 - k
    let rp = ronp[k]
    let rn = ronn[mirror]
    let rx = ronx[k]
    if k = 0
      echo "$&level $&rp $&rn $&rx" > switch_ron.txt
    else
      echo "$&level $&rp $&rn $&rx" >> switch_ron.txt
    end
    let k = k + 1
  end
  let lowest        = min(vecmin(ronp), vecmin(ronn))
  let highest       = max(vecmax(ronp), vecmax(ronn))
  let plain_lowest  = vecmin(ronx)
  let plain_highest = vecmax(ronx)
  echo ron_kohm_min = "$&lowest"
  echo ron_kohm_max = "$&highest"
  echo plain_ron_kohm_min = "$&plain_lowest"
  echo plain_ron_kohm_max = "$&plain_highest"
else
  echo "switch_ron: $&missed levels missed"
end
.endc

.end
