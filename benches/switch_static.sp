levelgate static switch bench: compensated sampler into Cs1 at 16 held inputs
* ---------------------------------------------------------------------------
* switch_static.sp    Static transfer of the compensated switch pair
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
* Input, 16 levels held for four cycles each
* ---------------------------------------------------------------------------
* The levels are the Chebyshev nodes of +-0.3 V differential, the peak of the
* 0.6 Vpp tone, and change in the middle of p2. The held charge is the static
* transfer, which stands for tones near 1 kHz: there the tracking error of
* the switch is twenty times below its value at 19.53 kHz.
vinps vinps 0 pwl(
+ 0 {vcm + 0.149278}
+ 5520n {vcm + 0.149278} 5521n {vcm + 0.143541}
+ 7120n {vcm + 0.143541} 7121n {vcm + 0.132288}
+ 8720n {vcm + 0.132288} 8721n {vcm + 0.115952}
+ 10320n {vcm + 0.115952} 10321n {vcm + 0.095159}
+ 11920n {vcm + 0.095159} 11921n {vcm + 0.070710}
+ 13520n {vcm + 0.070710} 13521n {vcm + 0.043543}
+ 15120n {vcm + 0.043543} 15121n {vcm + 0.014703}
+ 16720n {vcm + 0.014703} 16721n {vcm + -0.014703}
+ 18320n {vcm + -0.014703} 18321n {vcm + -0.043543}
+ 19920n {vcm + -0.043543} 19921n {vcm + -0.070710}
+ 21520n {vcm + -0.070710} 21521n {vcm + -0.095159}
+ 23120n {vcm + -0.095159} 23121n {vcm + -0.115952}
+ 24720n {vcm + -0.115952} 24721n {vcm + -0.132288}
+ 26320n {vcm + -0.132288} 26321n {vcm + -0.143541}
+ 27920n {vcm + -0.143541} 27921n {vcm + -0.149278}
+ )
rinp   vinps vinp 50
vinns vinns 0 pwl(
+ 0 {vcm - 0.149278}
+ 5520n {vcm - 0.149278} 5521n {vcm - 0.143541}
+ 7120n {vcm - 0.143541} 7121n {vcm - 0.132288}
+ 8720n {vcm - 0.132288} 8721n {vcm - 0.115952}
+ 10320n {vcm - 0.115952} 10321n {vcm - 0.095159}
+ 11920n {vcm - 0.095159} 11921n {vcm - 0.070710}
+ 13520n {vcm - 0.070710} 13521n {vcm - 0.043543}
+ 15120n {vcm - 0.043543} 15121n {vcm - 0.014703}
+ 16720n {vcm - 0.014703} 16721n {vcm - -0.014703}
+ 18320n {vcm - -0.014703} 18321n {vcm - -0.043543}
+ 19920n {vcm - -0.043543} 19921n {vcm - -0.070710}
+ 21520n {vcm - -0.070710} 21521n {vcm - -0.095159}
+ 23120n {vcm - -0.095159} 23121n {vcm - -0.115952}
+ 24720n {vcm - -0.115952} 24721n {vcm - -0.132288}
+ 26320n {vcm - -0.132288} 26321n {vcm - -0.143541}
+ 27920n {vcm - -0.143541} 27921n {vcm - -0.149278}
+ )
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
* Run
* ---------------------------------------------------------------------------
* The deviations are a few uV, so reltol stays at 5e-4. abstol is 100 pA
* as in the switch bench, against the stall at node vcm.
.options reltol=5e-4 abstol=1e-10
.tran 8n 29.6u

.control
save v(vdd) v(p2) v(topp) v(botp) v(topn) v(botn)
run
rusage totiter tranpoints loadtime

* the last of the four cycles of each level, sampled 1 ns before p2 starts
* to rise, as in the switch bench, and written as its difference from the
* input in uV
let held   = (v(topp) - v(botp)) - (v(topn) - v(botn))
let threshold = 0.1 * v(vdd)[0]
let level  = vector(16)
let level[0] = 0.298555
let level[1] = 0.287082
let level[2] = 0.264576
let level[3] = 0.231903
let level[4] = 0.190318
let level[5] = 0.141419
let level[6] = 0.087085
let level[7] = 0.029405
let level[8] = -0.029405
let level[9] = -0.087085
let level[10] = -0.141419
let level[11] = -0.190318
let level[12] = -0.231903
let level[13] = -0.264576
let level[14] = -0.287082
let level[15] = -0.298555
let missed = 0
let k = 0
while k < 16
  let edge = 14 + 4 * k
  let tsample = -1
  meas tran tsample when v(p2)=$&threshold rise=$&edge > /dev/null
  let sample = 1e9
  if tsample > 0
    let tread = tsample - 1n
    meas tran sample find held at=$&tread > /dev/null
  end
  if sample > 1e8
    let missed = missed + 1
  end
  let input = level[k]
  let deviation = (sample - input) * 1e6
  if k = 0
    echo "$&input $&deviation" > switch_static.txt
  else
    echo "$&input $&deviation" >> switch_static.txt
  end
  let k = k + 1
end
if missed > 0
  echo "switch_static: $&missed samples missed" > switch_static.txt
end
.endc

.end
