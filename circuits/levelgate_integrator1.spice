* ---------------------------------------------------------------------------
* levelgate_integrator1.spice    First integrator with sampler and resonator
* ---------------------------------------------------------------------------
* Switches that sit at vcm are NMOS only, at L = 0.3 um: at ss (vdd 1.08 V,
* vcm 0.54 V, -40 C) a PMOS there has no gate drive left, and the halo of a
* 0.13 um NMOS raises its threshold so far that it is eight times weaker.
* Reset shorts Ci1 on both sides, so the outputs and summing nodes rest at
* the OTA's input common mode while rsti is high.

.subckt levelgate_integrator1 vdd vss vinp vinn vrefp vrefn vcm outp outn
+ x2p x2n ibias_ota ibias_smp en rsti p1 p1_b p1d p1d_b p2 p2_b
+ dacp dacp_b dacn dacn_b

* ---------------------------------------------------------------------------
* Sampler and OTA
* ---------------------------------------------------------------------------
xsampler vdd vss en vinp vinn p1 p2 p1d p1d_b ibias_smp topp topn botp botn
+ levelgate_sampler
xota vdd vss sump sumn outp outn vcm ibias_ota en rsti p1 p1_b p2 p2_b
+ levelgate_ota

* ---------------------------------------------------------------------------
* Bottom plates of Cs1
* ---------------------------------------------------------------------------
* 16 um: 0.8 kohm at ss, 1 pF settles to 1e-5 in 10 ns
xmbvp  botp p1 vcm  vss sg13_lv_nmos w=16u l=0.3u ng=4
xmbvn  botn p1 vcm  vss sg13_lv_nmos w=16u l=0.3u ng=4
xmbsp  botp p2 sumn vss sg13_lv_nmos w=16u l=0.3u ng=4
xmbsn  botn p2 sump vss sg13_lv_nmos w=16u l=0.3u ng=4

* ---------------------------------------------------------------------------
* DAC on the top plates of Cs1
* ---------------------------------------------------------------------------
* q = 1 (dacp) subtracts full scale: p side to vrefp, n side to vrefn
* 8 um PMOS: vrefp is 0.84 V at ss, 0.5 kohm
* 4 um NMOS: vrefn is 0.24 V at ss, 0.2 kohm
xmdpp  topp dacp_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xmdpn  topp dacn   vrefn vss sg13_lv_nmos w=4u l=0.13u
xmdnn  topn dacp   vrefn vss sg13_lv_nmos w=4u l=0.13u
xmdnp  topn dacn_b vrefp vdd sg13_lv_pmos w=8u l=0.13u ng=2

* ---------------------------------------------------------------------------
* Integrating capacitors
* ---------------------------------------------------------------------------
* 4 pF: a1 = Cs1 / Ci1 = 0.25
xcip   outp sumn cap_cmim w=51.6u l=51.6u
xcin   outn sump cap_cmim w=51.6u l=51.6u

* ---------------------------------------------------------------------------
* Resonator
* ---------------------------------------------------------------------------
* Cg of each side samples its own x2 against vcm in p1 and is dumped into the
* other side's summing node in p2, so x1 loses g x2 with g = Cg / Ci1.
* Wiring Cg across x2p and x2n would double g.
* 6.7 fF: g = 1.68e-3 against 4 pF
xcgp   cgtp cgbp cap_cmim w=2.06u l=2.06u
xcgn   cgtn cgbn cap_cmim w=2.06u l=2.06u
* small switches: 38 kohm at worst at ss, 6.7 fF settles in 3 ns, and
* little injected charge against the 2 fC that Cg carries
xmgtpn cgtp p1   x2p  vss sg13_lv_nmos w=0.5u l=0.3u
xmgtpp cgtp p1_b x2p  vdd sg13_lv_pmos w=1u   l=0.3u
xmgtnn cgtn p1   x2n  vss sg13_lv_nmos w=0.5u l=0.3u
xmgtnp cgtn p1_b x2n  vdd sg13_lv_pmos w=1u   l=0.3u
xmgbpv cgbp p1   vcm  vss sg13_lv_nmos w=0.5u l=0.3u
xmgbnv cgbn p1   vcm  vss sg13_lv_nmos w=0.5u l=0.3u
xmgtpv cgtp p2   vcm  vss sg13_lv_nmos w=0.5u l=0.3u
xmgtnv cgtn p2   vcm  vss sg13_lv_nmos w=0.5u l=0.3u
xmgbps cgbp p2   sump vss sg13_lv_nmos w=0.5u l=0.3u
xmgbns cgbn p2   sumn vss sg13_lv_nmos w=0.5u l=0.3u

* ---------------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------------
* 4 um: 3 kohm at ss, 4 pF discharged in a cycle of the 16 in reset
xmrp   outp rsti sumn vss sg13_lv_nmos w=4u l=0.3u
xmrn   outn rsti sump vss sg13_lv_nmos w=4u l=0.3u

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
cwsp   sump vss 5f
cwsn   sumn vss 5f
cwop   outp vss 10f
cwon   outn vss 10f

.ends levelgate_integrator1
