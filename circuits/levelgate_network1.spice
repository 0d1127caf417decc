* ---------------------------------------------------------------------------
* levelgate_network1.spice    Switched-capacitor network of the first integrator
* ---------------------------------------------------------------------------
* Switches that sit at vcm are NMOS only, at L = 0.3 um: at ss (vdd 1.08 V,
* vcm 0.54 V, -40 C) a PMOS there has no gate drive left, and the halo of a
* 0.13 um NMOS raises its threshold so far that it is eight times weaker.
* Reset shorts Ci1 on both sides, so the outputs and summing nodes rest at
* the OTA's input common mode while rsti is high.

.subckt levelgate_network1 vdd vss vrefp vrefn vcm topp topn botp botn
+ sump sumn outp outn x2p x2n rsti p1 p1_b p2 dacp dacp_b dacn dacn_b

* ---------------------------------------------------------------------------
* Bottom plates of Cs1
* ---------------------------------------------------------------------------
xmbvp  botp p1 vcm  vss sg13_lv_nmos w=16u l=0.3u ng=4        $ 0.8 kohm at ss: 1 pF to 1e-5 in 10 ns
xmbvn  botn p1 vcm  vss sg13_lv_nmos w=16u l=0.3u ng=4        $ 0.8 kohm at ss: 1 pF to 1e-5 in 10 ns
xmbsp  botp p2 sumn vss sg13_lv_nmos w=16u l=0.3u ng=4        $ 0.8 kohm at ss: 1 pF to 1e-5 in 10 ns
xmbsn  botn p2 sump vss sg13_lv_nmos w=16u l=0.3u ng=4        $ 0.8 kohm at ss: 1 pF to 1e-5 in 10 ns

* ---------------------------------------------------------------------------
* DAC on the top plates of Cs1
* ---------------------------------------------------------------------------
* q = 1 (dacp) subtracts full scale: p side to vrefp, n side to vrefn
xmdpp  topp dacp_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2   $ 0.5 kohm at vrefp 0.84 V, ss
xmdpn  topp dacn   vrefn vss sg13_lv_nmos w=4u l=0.13u        $ 0.2 kohm at vrefn 0.24 V, ss
xmdnn  topn dacp   vrefn vss sg13_lv_nmos w=4u l=0.13u        $ 0.2 kohm at vrefn 0.24 V, ss
xmdnp  topn dacn_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2   $ 0.5 kohm at vrefp 0.84 V, ss

* ---------------------------------------------------------------------------
* Integrating capacitors
* ---------------------------------------------------------------------------
xcip   outp sumn cap_cmim w=51.6u l=51.6u                     $ 4 pF: a1 = Cs1 / Ci1 = 0.25
xcin   outn sump cap_cmim w=51.6u l=51.6u                     $ 4 pF: a1 = Cs1 / Ci1 = 0.25

* ---------------------------------------------------------------------------
* Resonator
* ---------------------------------------------------------------------------
* Cg of each side samples its own x2 against vcm in p1 and is dumped into the
* other side's summing node in p2, so x1 loses g x2 with g = Cg / Ci1.
* Wiring Cg across x2p and x2n would double g.
xcgp   cgtp cgbp cap_cmim w=2.06u l=2.06u                     $ 6.7 fF: g = 1.68e-3 against 4 pF
xcgn   cgtn cgbn cap_cmim w=2.06u l=2.06u                     $ 6.7 fF: g = 1.68e-3 against 4 pF

* The Cg switches are small: 38 kohm at worst at ss still settles 6.7 fF in
* 3 ns, and they inject little charge against the 2 fC that Cg carries.
xmgtpn cgtp p1   x2p  vss sg13_lv_nmos w=0.5u l=0.3u          $ small: Cg settles in 3 ns
xmgtpp cgtp p1_b x2p  vdd sg13_lv_pmos w=1u   l=0.3u          $ as strong as the 0.5 um NMOS
xmgtnn cgtn p1   x2n  vss sg13_lv_nmos w=0.5u l=0.3u          $ small: Cg settles in 3 ns
xmgtnp cgtn p1_b x2n  vdd sg13_lv_pmos w=1u   l=0.3u          $ as strong as the 0.5 um NMOS
xmgbpv cgbp p1   vcm  vss sg13_lv_nmos w=0.5u l=0.3u          $ small: Cg settles in 3 ns
xmgbnv cgbn p1   vcm  vss sg13_lv_nmos w=0.5u l=0.3u          $ small: Cg settles in 3 ns
xmgtpv cgtp p2   vcm  vss sg13_lv_nmos w=0.5u l=0.3u          $ small: Cg settles in 3 ns
xmgtnv cgtn p2   vcm  vss sg13_lv_nmos w=0.5u l=0.3u          $ small: Cg settles in 3 ns
xmgbps cgbp p2   sump vss sg13_lv_nmos w=0.5u l=0.3u          $ small: Cg settles in 3 ns
xmgbns cgbn p2   sumn vss sg13_lv_nmos w=0.5u l=0.3u          $ small: Cg settles in 3 ns

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
xmrp   outp rsti sumn vss sg13_lv_nmos w=4u l=0.3u            $ 3 kohm at ss: 4 pF cleared in one cycle
xmrn   outn rsti sump vss sg13_lv_nmos w=4u l=0.3u            $ 3 kohm at ss: 4 pF cleared in one cycle

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
cwsp   sump vss 5f
cwsn   sumn vss 5f
cwop   outp vss 10f
cwon   outn vss 10f
cwtp   topp vss 5f
cwtn   topn vss 5f
cwbp   botp vss 5f
cwbn   botn vss 5f

.ends levelgate_network1
