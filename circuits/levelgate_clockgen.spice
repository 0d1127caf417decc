* ---------------------------------------------------------------------------
* levelgate_clockgen.spice    Non-overlapping two-phase clock with delayed phases
* ---------------------------------------------------------------------------

.subckt levelgate_clockgen vdd vss clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ rsti rsti_b rstc rstc_b

* clock buffers
xclkn  clk_b  clk    vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: phase-2 gate and clk_i
xclkp  clk_b  clk    vdd    vdd sg13_lv_pmos w=1.2u l=0.13u  $ 1.2u: pmos/nmos mobility ratio
xclin  clk_i  clk_b  vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: phase-1 gate and master window
xclip  clk_i  clk_b  vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: phase-1 gate and master window

* ---------------------------------------------------------------------------
* Phase 1
* ---------------------------------------------------------------------------

* gate: clk high, p2d released, enabled
xg1n1  g1     clk_i  g1s1   vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg1n2  g1s1   p2d_b  g1s2   vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg1n3  g1s2   en     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: three-high stack
xg1p1  g1     clk_i  vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast
xg1p2  g1     p2d_b  vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast
xg1p3  g1     en     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: fall edge is fast

* non-overlap delay, slow rise only
xs1n   s1     g1     vss    vss sg13_lv_nmos w=1u l=0.13u    $ 1u: fast reset
xs1p   s1     g1     vdd    vdd sg13_lv_pmos w=0.5u l=1u     $ 0.5u/1u: about 10 uA into 90 fF
xs1c   s1     vss    cap_cmim w=7.75u l=7.75u                $ 90 fF

* p1 drivers
xa1n   a1     s1     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: drives p1 and the p1d delay
xa1p   a1     s1     vdd    vdd sg13_lv_pmos w=1.2u l=0.13u  $ 1.2u: drives p1 and the p1d delay
xp1n   p1     a1     vss    vss sg13_lv_nmos w=1.6u l=0.13u  $ 1.6u: 330 fF in under 2 ns at ss
xp1p   p1     a1     vdd    vdd sg13_lv_pmos w=4u l=0.13u    $ 4u: 330 fF in under 2 ns at ss
xp1bn  p1_b   p1     vss    vss sg13_lv_nmos w=0.4u l=0.13u  $ 0.4u: 40 fF in under 1 ns at ss
xp1bp  p1_b   p1     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: 40 fF in under 1 ns at ss

* delayed-phase delay, slow fall only
* rppd times this edge because rsil spreads too far for the 2 ns to 4 ns
* window. With 10 kohm of rsil into 400 fF of cap_cmim p1d fell 1.73 ns to
* 4.36 ns after p1 (ff at -40 C and 1.32 V, ss at 85 C and 1.08 V), into an
* NMOS gate 2.08 ns to 4.10 ns, and with a detector skewed further toward
* vdd 1.82 ns at ff with no figure at ss.
xd1n   d1r    a1     vss    vss sg13_lv_nmos w=2u l=0.13u    $ 2u: small against the resistor
xd1r   d1     d1r    vss    rppd w=0.5u l=73u                $ 38 kohm: with 100 fF, 2.6 ns to mid-supply
xd1p   d1     a1     vdd    vdd sg13_lv_pmos w=2u l=0.13u    $ 2u: recharges d1 while p1 rises
xd1c   vss    d1     vss    vss sg13_lv_nmos w=4u l=2u       $ 100 fF, inverted down to mid-supply

* p1d drivers
xe1n   e1     d1     vss    vss sg13_lv_nmos w=0.2u l=0.13u  $ 0.2u: threshold above mid-supply
xe1p   e1     d1     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: threshold above mid-supply
xp1dp1 p1d    a1     vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: rises with p1
xp1dp2 p1d    e1     vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: held high by the delay
xp1dn1 p1d    e1     p1ds   vss sg13_lv_nmos w=1.2u l=0.13u  $ 1.2u: series pair
xp1dn2 p1ds   a1     vss    vss sg13_lv_nmos w=1.2u l=0.13u  $ 1.2u: series pair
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
xs2n   s2     g2     vss    vss sg13_lv_nmos w=1u l=0.13u    $ 1u: fast reset
xs2p   s2     g2     vdd    vdd sg13_lv_pmos w=0.5u l=1u     $ 0.5u/1u: about 10 uA into 90 fF
xs2c   s2     vss    cap_cmim w=7.75u l=7.75u                $ 90 fF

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
xd2p   d2     a2     vdd    vdd sg13_lv_pmos w=2u l=0.13u    $ 2u: recharges d2 while p2 rises
xd2c   vss    d2     vss    vss sg13_lv_nmos w=4u l=2u       $ 100 fF, inverted down to mid-supply

* p2d drivers
xe2n   e2     d2     vss    vss sg13_lv_nmos w=0.2u l=0.13u  $ 0.2u: threshold above mid-supply
xe2p   e2     d2     vdd    vdd sg13_lv_pmos w=1u l=0.13u    $ 1u: threshold above mid-supply
xp2dp1 p2d    a2     vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: rises with p2
xp2dp2 p2d    e2     vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: held high by the delay
xp2dn1 p2d    e2     p2ds   vss sg13_lv_nmos w=1.2u l=0.13u  $ 1.2u: series pair
xp2dn2 p2ds   a2     vss    vss sg13_lv_nmos w=1.2u l=0.13u  $ 1.2u: series pair
xp2dbn p2d_b  p2d    vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: two gates in this cell
xp2dbp p2d_b  p2d    vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: two gates in this cell

* ---------------------------------------------------------------------------
* Reset release
* ---------------------------------------------------------------------------
* Four set-reset latches with weak keepers form two flip-flops, and rst sets
* all four at once. Both masters are cleared in the window w (clk low, p2
* high), the integrator slave while g1 is low (clk high, p2d low) and the
* comparator slave while p1d is high, so no window of a master overlaps that
* of its slave and the latches hold with clk stopped.
* Each master stack has its window device on the latch node and its data
* device on vss, so that the window opens onto a discharged node only when
* the master is to be cleared.

* master window, clk low and p2 high
xwn1   w      clk_i  vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: two gates
xwn2   w      p2_b   vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: two gates
xwp1   ws     clk_i  vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: series pair
xwp2   w      p2_b   ws     vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: series pair

* rst inverted
* The weak pull-up delays the release of the first master, so that a rst
* falling just after clk rises is not taken at that edge.
xrbn   rb     rst    vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: sets the first master at once
xrbp   rb     rst    vdd    vdd sg13_lv_pmos w=0.15u l=1u    $ weak: hold margin at clk rising

* first master, set while rst is high
xasp   ma     rb     vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xan1   ma     w      mas    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xan2   mas    rb     vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xaiv1  mab    ma     vss    vss sg13_lv_nmos w=0.15u l=0.13u $ keeper
xaiv2  mab    ma     vdd    vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper
xakn   ma     mab    vss    vss sg13_lv_nmos w=0.15u l=0.5u  $ weak keeper
xakp   ma     mab    vdd    vdd sg13_lv_pmos w=0.15u l=0.5u  $ weak keeper

* first slave, low while rst is high
xbsn   sa     rst    vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xbp1   sab    ma     vdd    vdd sg13_lv_pmos w=0.8u l=0.13u  $ 0.8u: overrides the keeper
xbp2   sa     g1     sab    vdd sg13_lv_pmos w=0.8u l=0.13u  $ 0.8u: overrides the keeper
xbkn   sa     rsti   vss    vss sg13_lv_nmos w=0.15u l=0.5u  $ weak keeper
xbkp   sa     rsti   vdd    vdd sg13_lv_pmos w=0.15u l=0.5u  $ weak keeper

* integrator reset
xrn    rsti   sa     vss    vss sg13_lv_nmos w=0.6u l=0.13u  $ 0.6u: 70 fF in under 2 ns at ss
xrp    rsti   sa     vdd    vdd sg13_lv_pmos w=1.5u l=0.13u  $ 1.5u: 70 fF in under 2 ns at ss
xrbbn  rsti_b rsti   vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: two gates in this cell
xrbbp  rsti_b rsti   vdd    vdd sg13_lv_pmos w=0.6u l=0.13u  $ 0.6u: two gates in this cell

* second master, set while rsti is high
xcsp   mc     rsti_b vdd    vdd sg13_lv_pmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xcn1   mc     w      mcs    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xcn2   mcs    rsti_b vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xciv1  mcb    mc     vss    vss sg13_lv_nmos w=0.15u l=0.13u $ keeper
xciv2  mcb    mc     vdd    vdd sg13_lv_pmos w=0.15u l=0.13u $ keeper
xckn   mc     mcb    vss    vss sg13_lv_nmos w=0.15u l=0.5u  $ weak keeper
xckp   mc     mcb    vdd    vdd sg13_lv_pmos w=0.15u l=0.5u  $ weak keeper

* second slave, low while its master is set
* p1d stands in for p1, so that the regenerative latch is in reset before
* the preset lets go of the SR latch.
xdsn   sc     mc     vss    vss sg13_lv_nmos w=0.5u l=0.13u  $ 0.5u: overrides the keeper
xdp1   scb    mc     vdd    vdd sg13_lv_pmos w=0.8u l=0.13u  $ 0.8u: overrides the keeper
xdp2   sc     p1d_b  scb    vdd sg13_lv_pmos w=0.8u l=0.13u  $ 0.8u: overrides the keeper
xdkn   sc     rstc   vss    vss sg13_lv_nmos w=0.15u l=0.5u  $ weak keeper
xdkp   sc     rstc   vdd    vdd sg13_lv_pmos w=0.15u l=0.5u  $ weak keeper

* comparator preset
xcn    rstc   sc     vss    vss sg13_lv_nmos w=0.3u l=0.13u  $ 0.3u: 25 fF
xcp    rstc   sc     vdd    vdd sg13_lv_pmos w=0.8u l=0.13u  $ 0.8u: 25 fF
xcbn   rstc_b rstc   vss    vss sg13_lv_nmos w=0.15u l=0.13u $ no load outside the cell
xcbp   rstc_b rstc   vdd    vdd sg13_lv_pmos w=0.3u l=0.13u  $ no load outside the cell

.ends levelgate_clockgen
