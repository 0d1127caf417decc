* ---------------------------------------------------------------------------
* levelgate_clockgen.spice    Non-overlapping two-phase clock with delayed phases
* ---------------------------------------------------------------------------

.subckt levelgate_clockgen vdd vss clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ rsti rsti_b rstc rstc_b

* clock buffers
xclkn  clk_b  clk    vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: six gates on clk_b
xclkp  clk_b  clk    vdd    vdd sg13_lv_pmos w=1.2u l=0.13u  $ 1.2u: pmos/nmos mobility ratio
xclin  clk_i  clk_b  vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: two flip-flop gates
xclip  clk_i  clk_b  vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: two flip-flop gates

* ---------------------------------------------------------------------------
* Phase 1
* ---------------------------------------------------------------------------

* gate: clk high, p2d released, enabled
xg1n1  g1     clk    g1s1   vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg1n2  g1s1   p2d_b  g1s2   vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg1n3  g1s2   en     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg1p1  g1     clk    vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast
xg1p2  g1     p2d_b  vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast
xg1p3  g1     en     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast

* non-overlap delay, slow rise only
xs1n   s1     g1     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: fast reset
xs1p   s1     g1     vdd    vdd sg13_lv_pmos w=0.15u l=1.2u  $ 1.2u: weak pull-up sets the non-overlap
xs1c   s1     vss    cap_cmim w=4u l=4u                      $ 25 fF: with the pull-up, about 5 ns

* p1 drivers
xa1n   a1     s1     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: sharpens the slow edge
xa1p   a1     s1     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: sharpens the slow edge
xp1n   p1     a1     vss    vss sg13_lv_nmos w=0.8u l=0.13u  $ 0.8u: 150 fF in under 2 ns at ss
xp1p   p1     a1     vdd    vdd sg13_lv_pmos w=2u l=0.13u    $ 2u: 150 fF in under 2 ns at ss
xp1bn  p1_b   p1     vss    vss sg13_lv_nmos w=0.8u l=0.13u  $ 0.8u: 150 fF in under 2 ns at ss
xp1bp  p1_b   p1     vdd    vdd sg13_lv_pmos w=2u l=0.13u    $ 2u: 150 fF in under 2 ns at ss

* delayed-phase delay, slow fall only
xd1n   d1     a1     vss    vss sg13_lv_nmos w=0.15u l=3u    $ 3u: weak pull-down sets the p1d delay
xd1p   d1     a1     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: p1d rises soon after p1
xd1c   d1     vss    cap_cmim w=4u l=4u                      $ 25 fF: with the pull-down, about 3 ns

* p1d drivers
xe1n   e1     d1     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: sharpens the slow edge
xe1p   e1     d1     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: sharpens the slow edge
xp1dn  p1d    e1     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: 100 fF in under 2 ns at ss
xp1dp  p1d    e1     vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: 100 fF in under 2 ns at ss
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
xs2n   s2     g2     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: fast reset
xs2p   s2     g2     vdd    vdd sg13_lv_pmos w=0.15u l=1.2u  $ 1.2u: weak pull-up sets the non-overlap
xs2c   s2     vss    cap_cmim w=4u l=4u                      $ 25 fF: with the pull-up, about 5 ns

* p2 drivers
xa2n   a2     s2     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: sharpens the slow edge
xa2p   a2     s2     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: sharpens the slow edge
xp2n   p2     a2     vss    vss sg13_lv_nmos w=0.8u l=0.13u  $ 0.8u: 150 fF in under 2 ns at ss
xp2p   p2     a2     vdd    vdd sg13_lv_pmos w=2u l=0.13u    $ 2u: 150 fF in under 2 ns at ss
xp2bn  p2_b   p2     vss    vss sg13_lv_nmos w=0.8u l=0.13u  $ 0.8u: 150 fF in under 2 ns at ss
xp2bp  p2_b   p2     vdd    vdd sg13_lv_pmos w=2u l=0.13u    $ 2u: 150 fF in under 2 ns at ss

* delayed-phase delay, slow fall only
xd2n   d2     a2     vss    vss sg13_lv_nmos w=0.15u l=3u    $ 3u: weak pull-down sets the p2d delay
xd2p   d2     a2     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: p2d rises soon after p2
xd2c   d2     vss    cap_cmim w=4u l=4u                      $ 25 fF: with the pull-down, about 3 ns

* p2d drivers
xe2n   e2     d2     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: sharpens the slow edge
xe2p   e2     d2     vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: sharpens the slow edge
xp2dn  p2d    e2     vss    vss sg13_lv_nmos w=0.4u l=0.13u  $ 0.4u: 60 fF in under 2 ns at ss
xp2dp  p2d    e2     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: 60 fF in under 2 ns at ss
xp2dbn p2d_b  p2d    vss    vss sg13_lv_nmos w=0.4u l=0.13u  $ 0.4u: 60 fF in under 2 ns at ss
xp2dbp p2d_b  p2d    vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: 60 fF in under 2 ns at ss

* ---------------------------------------------------------------------------
* Resets
* ---------------------------------------------------------------------------

* integrator reset drivers
xrbn   rsti_b rst    vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: 100 fF in under 2 ns at ss
xrbp   rsti_b rst    vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: 100 fF in under 2 ns at ss
xrn    rsti   rsti_b vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: 100 fF in under 2 ns at ss
xrp    rsti   rsti_b vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: 100 fF in under 2 ns at ss

* rst sampled at clk rising, master open while clk is low
* The flip-flop is clocked from the buffered clk_i because the 1 ns input edge
* leaves the master and the slave both open for a moment at ff and loses the
* held value. Both latches are dynamic and hold for half a period, so clk must
* keep running while rst is in use.
xmp1   m1     rst    vdd    vdd sg13_lv_pmos w=0.3u l=0.13u  $ minimum: internal node
xmp2   m      clk_i  m1     vdd sg13_lv_pmos w=0.3u l=0.13u  $ minimum: internal node
xmn2   m      clk_b  m2     vss sg13_lv_nmos w=0.15u l=0.13u $ minimum: internal node
xmn1   m2     rst    vss    vss sg13_lv_nmos w=0.15u l=0.13u $ minimum: internal node

* slave open while clk is high
xsp1   k1     m      vdd    vdd sg13_lv_pmos w=0.3u l=0.13u  $ minimum: internal node
xsp2   held   clk_b  k1     vdd sg13_lv_pmos w=0.3u l=0.13u  $ minimum: internal node
xsn2   held   clk_i  k2     vss sg13_lv_nmos w=0.15u l=0.13u $ minimum: internal node
xsn1   k2     m      vss    vss sg13_lv_nmos w=0.15u l=0.13u $ minimum: internal node

* comparator preset, rst or held rst
xop1   o1     rst    vdd    vdd sg13_lv_pmos w=0.8u l=0.13u  $ 0.8u: series pair, 20 fF
xop2   rstc_b held   o1     vdd sg13_lv_pmos w=0.8u l=0.13u  $ 0.8u: series pair, 20 fF
xon1   rstc_b rst    vss    vss sg13_lv_nmos w=0.2u l=0.13u  $ 0.2u: 20 fF
xon2   rstc_b held   vss    vss sg13_lv_nmos w=0.2u l=0.13u  $ 0.2u: 20 fF
xcn    rstc   rstc_b vss    vss sg13_lv_nmos w=0.2u l=0.13u  $ 0.2u: 20 fF
xcp    rstc   rstc_b vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: 20 fF

.ends levelgate_clockgen
