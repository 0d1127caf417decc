* ---------------------------------------------------------------------------
* levelgate_clockgen.spice    Non-overlapping two-phase clock with delayed phases
* ---------------------------------------------------------------------------

.subckt levelgate_clockgen vdd vss clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ rsti rsti_b rstc rstc_b

* clock buffers
xclkn  clk_b  clk    vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: four gates on clk_b
xclkp  clk_b  clk    vdd    vdd sg13_lv_pmos w=1.2u l=0.13u  $ 1.2u: pmos/nmos mobility ratio
xclin  clk_i  clk_b  vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: phase-1 gate and flip-flop clock
xclip  clk_i  clk_b  vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: phase-1 gate and flip-flop clock

* The non-overlap and delayed-phase edges are timed by rppd. The weak
* transistors of the first cut gave a p1d delay of 1.6 ns to 5.1 ns over the
* corners and crossings (clockgen bench), and rsil has 3100 ppm/K, both slow
* when hot, while rppd has 170 ppm/K and no supply dependence. The p1d and
* p2d ramps charge NMOS gate capacitance, which varies less with process
* than cap_cmim (10 %) and stays inverted down to mid-supply. The
* non-overlap ramps keep cap_cmim, because a PMOS gate capacitor there
* stopped the comparator bench's transients with a timestep too small on the
* inverter that follows it.

* ---------------------------------------------------------------------------
* Phase 1
* ---------------------------------------------------------------------------

* gate: clk high, p2d released, enabled
* clk_i stands in for clk so that the pin drives the input buffer alone.
xg1n1  g1     clk_i  g1s1   vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg1n2  g1s1   p2d_b  g1s2   vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg1n3  g1s2   en     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg1p1  g1     clk_i  vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast
xg1p2  g1     p2d_b  vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast
xg1p3  g1     en     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast

* non-overlap delay, slow rise only
xs1n   s1     g1     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: fast reset
xs1p   s1r    g1     vdd    vdd sg13_lv_pmos w=2u l=0.13u    $ 2u: small against the resistor
xs1r   s1     s1r    vss    rppd w=0.5u l=90u                $ 47 kohm: with 100 fF, 4.7 ns
xs1c   s1     vss    cap_cmim w=8.2u l=8.2u                  $ 100 fF

* p1 drivers
xa1n   a1     s1     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: drives p1 and the p1d delay
xa1p   a1     s1     vdd    vdd sg13_lv_pmos w=1.2u l=0.13u  $ 1.2u: drives p1 and the p1d delay
xp1n   p1     a1     vss    vss sg13_lv_nmos w=1.6u l=0.13u  $ 1.6u: 330 fF in under 2 ns at ss
xp1p   p1     a1     vdd    vdd sg13_lv_pmos w=4u l=0.13u    $ 4u: 330 fF in under 2 ns at ss
xp1bn  p1_b   p1     vss    vss sg13_lv_nmos w=0.4u l=0.13u  $ 0.4u: 40 fF in under 1 ns at ss
xp1bp  p1_b   p1     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: 40 fF in under 1 ns at ss

* delayed-phase delay, slow fall only
xd1n   d1r    a1     vss    vss sg13_lv_nmos w=2u l=0.13u    $ 2u: small against the resistor
xd1r   d1     d1r    vss    rppd w=0.5u l=73u                $ 38 kohm: with 100 fF, 2.6 ns to mid-supply
xd1p   d1     a1     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: p1d rises soon after p1
xd1c   vss    d1     vss    vss sg13_lv_nmos w=4u l=2u       $ 100 fF, inverted down to mid-supply

* p1d drivers
xe1n   e1     d1     vss    vss sg13_lv_nmos w=0.2u l=0.13u  $ 0.2u: threshold above mid-supply
xe1p   e1     d1     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: threshold above mid-supply
xp1dn  p1d    e1     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: 60 fF in under 1 ns at ss
xp1dp  p1d    e1     vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: 60 fF in under 1 ns at ss
xp1dbn p1d_b  p1d    vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: 100 fF in under 2 ns at ss
xp1dbp p1d_b  p1d    vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: 100 fF in under 2 ns at ss

* ---------------------------------------------------------------------------
* Phase 2
* ---------------------------------------------------------------------------

* gate: clk low, p1d released, enabled
xg2n1  g2     clk_b  g2s1   vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg2n2  g2s1   p1d_b  g2s2   vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg2n3  g2s2   en     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg2p1  g2     clk_b  vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast
xg2p2  g2     p1d_b  vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast
xg2p3  g2     en     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast

* non-overlap delay, slow rise only
xs2n   s2     g2     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: fast reset
xs2p   s2r    g2     vdd    vdd sg13_lv_pmos w=2u l=0.13u    $ 2u: small against the resistor
xs2r   s2     s2r    vss    rppd w=0.5u l=90u                $ 47 kohm: with 100 fF, 4.7 ns
xs2c   s2     vss    cap_cmim w=8.2u l=8.2u                  $ 100 fF

* p2 drivers
xa2n   a2     s2     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: drives p2 and the p2d delay
xa2p   a2     s2     vdd    vdd sg13_lv_pmos w=1.2u l=0.13u  $ 1.2u: drives p2 and the p2d delay
xp2n   p2     a2     vss    vss sg13_lv_nmos w=1.6u l=0.13u  $ 1.6u: 300 fF in under 2 ns at ss
xp2p   p2     a2     vdd    vdd sg13_lv_pmos w=4u l=0.13u    $ 4u: 300 fF in under 2 ns at ss
xp2bn  p2_b   p2     vss    vss sg13_lv_nmos w=0.4u l=0.13u  $ 0.4u: 30 fF in under 1 ns at ss
xp2bp  p2_b   p2     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: 30 fF in under 1 ns at ss

* delayed-phase delay, slow fall only
xd2n   d2r    a2     vss    vss sg13_lv_nmos w=2u l=0.13u    $ 2u: small against the resistor
xd2r   d2     d2r    vss    rppd w=0.5u l=73u                $ 38 kohm: with 100 fF, 2.6 ns to mid-supply
xd2p   d2     a2     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: p2d rises soon after p2
xd2c   vss    d2     vss    vss sg13_lv_nmos w=4u l=2u       $ 100 fF, inverted down to mid-supply

* p2d drivers
xe2n   e2     d2     vss    vss sg13_lv_nmos w=0.2u l=0.13u  $ 0.2u: threshold above mid-supply
xe2p   e2     d2     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: threshold above mid-supply
xp2dn  p2d    e2     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: 80 fF in under 1.5 ns at ss
xp2dp  p2d    e2     vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: 80 fF in under 1.5 ns at ss
xp2dbn p2d_b  p2d    vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: two gates in this cell
xp2dbp p2d_b  p2d    vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: two gates in this cell

* ---------------------------------------------------------------------------
* Reset release
* ---------------------------------------------------------------------------
* rst asserts rsti and rstc at once. Its release is sampled at clk rising by
* two static flip-flops in a row, so rsti falls at the first clk rising edge
* after rst falls and rstc exactly one clock later. A rst that falls inside
* the sampling window settles to one level before the second flip-flop reads
* it, and the latches hold with clk stopped.

* rst inverted
xrin   rb     rst    vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: sharpens the 1 ns input edge
xrip   rb     rst    vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: sharpens the 1 ns input edge

* flip-flop clock, from clk_i alone
xfkbn  fkb    clk_i  vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: eight flip-flop gates
xfkbp  fkb    clk_i  vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: eight flip-flop gates
xfkn   fk     fkb    vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: eight flip-flop gates
xfkp   fk     fkb    vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: eight flip-flop gates

* first flip-flop, master open while clk is low, slave while it is high
xam1n  am     fkb    rb     vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xam1p  am     fk     rb     vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xam2n  amb    am     vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the slave keeper
xam2p  amb    am     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: overrides the slave keeper
xam3p  amh    amb    vdd    vdd sg13_lv_pmos w=0.15u l=0.3u  $ weak keeper while clk is high
xam4p  am     fkb    amh    vdd sg13_lv_pmos w=0.15u l=0.3u  $ weak keeper while clk is high
xam4n  am     fk     aml    vss sg13_lv_nmos w=0.15u l=0.3u  $ weak keeper while clk is high
xam3n  aml    amb    vss    vss sg13_lv_nmos w=0.15u l=0.3u  $ weak keeper while clk is high

xas1n  as     fk     amb    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xas1p  as     fkb    amb    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xas2n  q1     as     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: drives the reset gate
xas2p  q1     as     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: drives the reset gate
xas3p  ash    q1     vdd    vdd sg13_lv_pmos w=0.15u l=0.3u  $ weak keeper while clk is low
xas4p  as     fk     ash    vdd sg13_lv_pmos w=0.15u l=0.3u  $ weak keeper while clk is low
xas4n  as     fkb    asl    vss sg13_lv_nmos w=0.15u l=0.3u  $ weak keeper while clk is low
xas3n  asl    q1     vss    vss sg13_lv_nmos w=0.15u l=0.3u  $ weak keeper while clk is low

* integrator reset, rst or not yet sampled low
xrgp1  ri     rb     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: nand2
xrgp2  ri     q1     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: nand2
xrgn1  ri     rb     rgs    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: nand2
xrgn2  rgs    q1     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: nand2
xrbn   rsti_b ri     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: 20 fF and the rsti driver
xrbp   rsti_b ri     vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: 20 fF and the rsti driver
xrn    rsti   rsti_b vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: 70 fF in under 2 ns at ss
xrp    rsti   rsti_b vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: 70 fF in under 2 ns at ss

* second flip-flop reads rsti_b, which leaves it a hold margin of three gates
xbm1n  bm     fkb    rsti_b vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xbm1p  bm     fk     rsti_b vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xbm2n  bmb    bm     vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the slave keeper
xbm2p  bmb    bm     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: overrides the slave keeper
xbm3p  bmh    bmb    vdd    vdd sg13_lv_pmos w=0.15u l=0.3u  $ weak keeper while clk is high
xbm4p  bm     fkb    bmh    vdd sg13_lv_pmos w=0.15u l=0.3u  $ weak keeper while clk is high
xbm4n  bm     fk     bml    vss sg13_lv_nmos w=0.15u l=0.3u  $ weak keeper while clk is high
xbm3n  bml    bmb    vss    vss sg13_lv_nmos w=0.15u l=0.3u  $ weak keeper while clk is high

xbs1n  bs     fk     bmb    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xbs1p  bs     fkb    bmb    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xbs2n  q2     bs     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: drives the preset gate
xbs2p  q2     bs     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: drives the preset gate
xbs3p  bsh    q2     vdd    vdd sg13_lv_pmos w=0.15u l=0.3u  $ weak keeper while clk is low
xbs4p  bs     fk     bsh    vdd sg13_lv_pmos w=0.15u l=0.3u  $ weak keeper while clk is low
xbs4n  bs     fkb    bsl    vss sg13_lv_nmos w=0.15u l=0.3u  $ weak keeper while clk is low
xbs3n  bsl    q2     vss    vss sg13_lv_nmos w=0.15u l=0.3u  $ weak keeper while clk is low

* comparator preset, rsti or rsti one clock ago
xcgp1  rc     rsti_b vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: nand2
xcgp2  rc     q2     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: nand2
xcgn1  rc     rsti_b cgs    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: nand2
xcgn2  cgs    q2     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: nand2
xcbn   rstc_b rc     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: 20 fF
xcbp   rstc_b rc     vdd    vdd sg13_lv_pmos w=0.8u l=0.13u  $ 0.8u: 20 fF
xcn    rstc   rstc_b vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: 25 fF
xcp    rstc   rstc_b vdd    vdd sg13_lv_pmos w=0.8u l=0.13u  $ 0.8u: 25 fF

.ends levelgate_clockgen
