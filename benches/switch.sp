levelgate switch bench: compensated sampler into Cs1, 128 coherent samples
* ---------------------------------------------------------------------------
* switch.sp    Sampled THD of the compensated switch pair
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
* Input, 0.6 Vpp differential at fs / 128
* ---------------------------------------------------------------------------
* The phase puts the peak of vinp in the RON probe after the record.
vinps  vinps 0 sin({vcm}  0.15 19.53125k 0 0 57.9)
rinp   vinps vinp 50
vinns  vinns 0 sin({vcm} -0.15 19.53125k 0 0 57.9)
rinn   vinns vinn 50

* ---------------------------------------------------------------------------
* Device under test and stage 1
* ---------------------------------------------------------------------------
* The sampler drives the real first integrator, held in reset so that it
* stays in range while the DAC subtracts with q = 1 in every p2d. The
* summing nodes are then held at virtual ground by the OTA as in operation.
xdut   vdd vss en vinp vinn p1 p2 p1d p1d_b ibias topp topn botp botn
+ levelgate_sampler
xnet1  vdd vss vrefp vrefn vcm topp topn botp botn sump sumn x1p x1n vcm vcm
+ rsti p1 p1_b p2 p2d p2d_b vss vdd levelgate_network1
xota1  vdd vss sump sumn x1p x1n vcm ib_ota1 en rsti p1 p1_b p2 p2_b
+ levelgate_ota

* ---------------------------------------------------------------------------
* RON probe
* ---------------------------------------------------------------------------
* 1 uA into each top plate late in p1 of cycle 139, where vinp peaks and
* vinn is at its low. RON is the step of the drop across SW, a few mV so SW
* stays in its linear region. The probe starts 130 ns into p1 because the
* drawn gate, with its 23 fF of wiring, takes up to 100 ns to settle at ss.
iprbp  0 prbp pulse(0 1u 55760n 1n 1n 60n 1)
rprbp  prbp topp 50
iprbn  0 prbn pulse(0 1u 55760n 1n 1n 60n 1)
rprbn  prbn topn 50

* ---------------------------------------------------------------------------
* Run
* ---------------------------------------------------------------------------
* At the default abstol of 1 pA the run stops with a timestep too small at
* node vcm at some corners and mismatch samples, and 100 pA clears it. The
* default reltol leaves about -90 dB of numerical noise on the held charge
* of mismatch samples. A looser truncation error (trtol of 14 to 25, or
* trap) moved the THD of mismatch sample 2 from -113 dB to between -80 dB
* and -105 dB, and with the default reltol as well sample 1 stalled at node
* vcm, so the tolerances stay until that stall is mended in the circuit.
.options reltol=5e-4 abstol=1e-10
.tran 8n 55.9u

.control
save v(vdd) v(p2) v(topp) v(botp) v(topn) v(botn) v(vinp) v(vinn) v(xdut.vdbl)
run
rusage totiter tranpoints loadtime

* 10 cycles for the doubler, then 128 samples, each taken 1 ns before p2
* starts to rise, inside the non-overlap after p1d has fallen, because p2d
* rises with p2 and the DAC switches begin to move the top plates there
let held   = (v(topp) - v(botp)) - (v(topn) - v(botn))
let level  = 0.1 * v(vdd)[0]
let record = vector(128)
let missed = 0
let lowest = 1e9
let k = 0
while k < 128
  let edge = k + 11
  let tsample = -1
  meas tran tsample when v(p2)=$&level rise=$&edge > /dev/null
  if tsample < 0
    let missed = missed + 1
  else
    let sample = 1e9
    let vdbl = 1e9
    let tread = tsample - 1n
    meas tran sample find held at=$&tread > /dev/null
    meas tran vdbl find v(xdut.vdbl) at=$&tread > /dev/null
    if sample > 1e8
      let missed = missed + 1
    end
    let record[k] = sample
    if vdbl < lowest
      let lowest = vdbl
    end
  end
  let k = k + 1
end

if missed = 0
  let sample = record[0]
  echo "$&sample" > switch_samples.txt
  let k = 1
  while k < 128
    let sample = record[k]
    echo "$&sample" >> switch_samples.txt
    let k = k + 1
  end
  echo vdbl_min_v = "$&lowest"
end

* doubler 8 cycles after en
let vdbl8 = -1
meas tran vdbl8 find v(xdut.vdbl) at=3210n > /dev/null
if vdbl8 > 0
  echo vdbl_8cycles_v = "$&vdbl8"
end

* RON at vcm + 0.15 V (p side) and vcm - 0.15 V (n side)
let dropp0 = 1e9
let dropp1 = 1e9
let dropn0 = 1e9
let dropn1 = 1e9
let swdropp = v(topp) - v(vinp)
let swdropn = v(topn) - v(vinn)
meas tran dropp0 find swdropp at=55755n > /dev/null
meas tran dropp1 find swdropp at=55812n > /dev/null
meas tran dropn0 find swdropn at=55755n > /dev/null
meas tran dropn1 find swdropn at=55812n > /dev/null
if (dropp0 < 1e8) & (dropp1 < 1e8) & (dropn0 < 1e8) & (dropn1 < 1e8)
  let ron_kohm = max(dropp1 - dropp0, dropn1 - dropn0) / 1u / 1k
  echo ron_kohm = "$&ron_kohm"
end
.endc

.end
