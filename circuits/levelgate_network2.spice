* ---------------------------------------------------------------------------
* levelgate_network2.spice    Switched-capacitor network of the second integrator
* ---------------------------------------------------------------------------
* Cs2 and Cdac2 share their bottom-plate switches. Switches at vcm are NMOS
* only at L = 0.3 um, as in the first integrator. The top plate of Cs2
* follows x1 over vcm +- 0.21 V and takes a transmission gate.

.subckt levelgate_network2 vdd vss x1p x1n vrefp vrefn vcm sump sumn outp outn
+ rsti p1 p1d p1d_b p2 p2d dacp dacp_b dacn dacn_b

* ---------------------------------------------------------------------------
* Sampling of x1
* ---------------------------------------------------------------------------
xcsp   tsp bp cap_cmim w=18.2u l=18.2u                        $ 0.5 pF: b2 = Cs2 / Ci2 = 0.5
xcsn   tsn bn cap_cmim w=18.2u l=18.2u                        $ 0.5 pF: b2 = Cs2 / Ci2 = 0.5
xmtpn  tsp p1d   x1p vss sg13_lv_nmos w=4u l=0.3u             $ 3.7 kohm with its PMOS at worst, ss
xmtpp  tsp p1d_b x1p vdd sg13_lv_pmos w=8u l=0.3u ng=2        $ twice the NMOS: 0.5 pF settles in 25 ns
xmtnn  tsn p1d   x1n vss sg13_lv_nmos w=4u l=0.3u             $ 3.7 kohm with its PMOS at worst, ss
xmtnp  tsn p1d_b x1n vdd sg13_lv_pmos w=8u l=0.3u ng=2        $ twice the NMOS: 0.5 pF settles in 25 ns
xmtpv  tsp p2d   vcm vss sg13_lv_nmos w=8u l=0.3u ng=2        $ 1.6 kohm at ss: 0.5 pF to 1e-5 in 10 ns
xmtnv  tsn p2d   vcm vss sg13_lv_nmos w=8u l=0.3u ng=2        $ 1.6 kohm at ss: 0.5 pF to 1e-5 in 10 ns

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------
xcdp   tdp bp cap_cmim w=12.86u l=12.86u                      $ 0.25 pF: a2 = Cdac2 / Ci2 = 0.25
xcdn   tdn bn cap_cmim w=12.86u l=12.86u                      $ 0.25 pF: a2 = Cdac2 / Ci2 = 0.25

* top plates rest at vcm in p1 and go to a reference in p2d
xmdpv  tdp p1     vcm   vss sg13_lv_nmos w=4u l=0.3u          $ 3.2 kohm at ss: 0.25 pF to 1e-5 in 10 ns
xmdnv  tdn p1     vcm   vss sg13_lv_nmos w=4u l=0.3u          $ 3.2 kohm at ss: 0.25 pF to 1e-5 in 10 ns

* q = 1 (dacp) subtracts: p side to vrefp, n side to vrefn
xmdpp  tdp dacp_b vrefp vdd sg13_lv_pmos w=2u l=0.13u         $ 2 kohm at ss: 0.5 ns, as stage 1
xmdpn  tdp dacn   vrefn vss sg13_lv_nmos w=1u l=0.13u         $ 0.8 kohm at ss: 0.2 ns, as stage 1
xmdnn  tdn dacp   vrefn vss sg13_lv_nmos w=1u l=0.13u         $ 0.8 kohm at ss: 0.2 ns, as stage 1
xmdnp  tdn dacn_b vrefp vdd sg13_lv_pmos w=2u l=0.13u         $ 2 kohm at ss: 0.5 ns, as stage 1

* ---------------------------------------------------------------------------
* Bottom plates
* ---------------------------------------------------------------------------
xmbvp  bp p1 vcm  vss sg13_lv_nmos w=8u l=0.3u ng=2           $ 1.6 kohm at ss: 0.75 pF in 1.2 ns
xmbvn  bn p1 vcm  vss sg13_lv_nmos w=8u l=0.3u ng=2           $ 1.6 kohm at ss: 0.75 pF in 1.2 ns
xmbsp  bp p2 sumn vss sg13_lv_nmos w=8u l=0.3u ng=2           $ 1.6 kohm at ss: 0.75 pF in 1.2 ns
xmbsn  bn p2 sump vss sg13_lv_nmos w=8u l=0.3u ng=2           $ 1.6 kohm at ss: 0.75 pF in 1.2 ns

* ---------------------------------------------------------------------------
* Integrating capacitors and reset
* ---------------------------------------------------------------------------
xcip   outp sumn cap_cmim w=25.77u l=25.77u                   $ 1 pF: sets b2 and a2 with Cs2 and Cdac2
xcin   outn sump cap_cmim w=25.77u l=25.77u                   $ 1 pF: sets b2 and a2 with Cs2 and Cdac2
xmrp   outp rsti sumn vss sg13_lv_nmos w=2u l=0.3u            $ 6 kohm at ss: 6 ns with 1 pF
xmrn   outn rsti sump vss sg13_lv_nmos w=2u l=0.3u            $ 6 kohm at ss: 6 ns with 1 pF

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
cwsp   sump vss 5f
cwsn   sumn vss 5f
cwop   outp vss 10f
cwon   outn vss 10f

.ends levelgate_network2
