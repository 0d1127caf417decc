* ---------------------------------------------------------------------------
* levelgate_integrator2.spice    Second integrator with its DAC
* ---------------------------------------------------------------------------
* Cs2 and Cdac2 share their bottom-plate switches. Switches at vcm are NMOS
* only at L = 0.3 um, as in the first integrator. The top plate of Cs2
* follows x1 over vcm +- 0.21 V and takes a transmission gate.

.subckt levelgate_integrator2 vdd vss x1p x1n vrefp vrefn vcm outp outn
+ ibias en rsti p1 p1_b p1d p1d_b p2 p2_b p2d dacp dacp_b dacn dacn_b

* ---------------------------------------------------------------------------
* OTA
* ---------------------------------------------------------------------------
xota vdd vss sump sumn outp outn vcm ibias en rsti p1 p1_b p2 p2_b
+ levelgate_ota

* ---------------------------------------------------------------------------
* Sampling of x1
* ---------------------------------------------------------------------------
* 0.5 pF: b2 = Cs2 / Ci2 = 0.5
xcsp   tsp bp cap_cmim w=18.2u l=18.2u
xcsn   tsn bn cap_cmim w=18.2u l=18.2u
* 4 um / 8 um gate: 3.7 kohm at worst at ss, 0.5 pF settles in 25 ns
xmtpn  tsp p1d   x1p vss sg13_lv_nmos w=4u l=0.3u
xmtpp  tsp p1d_b x1p vdd sg13_lv_pmos w=8u l=0.3u ng=2
xmtnn  tsn p1d   x1n vss sg13_lv_nmos w=4u l=0.3u
xmtnp  tsn p1d_b x1n vdd sg13_lv_pmos w=8u l=0.3u ng=2
* 8 um: top plates of Cs2 to vcm in p2d, 1.6 kohm at ss
xmtpv  tsp p2d   vcm vss sg13_lv_nmos w=8u l=0.3u ng=2
xmtnv  tsn p2d   vcm vss sg13_lv_nmos w=8u l=0.3u ng=2

* ---------------------------------------------------------------------------
* DAC
* ---------------------------------------------------------------------------
* 0.25 pF: a2 = Cdac2 / Ci2 = 0.25
xcdp   tdp bp cap_cmim w=12.86u l=12.86u
xcdn   tdn bn cap_cmim w=12.86u l=12.86u
* top plates rest at vcm in p1 and go to a reference in p2d
xmdpv  tdp p1     vcm   vss sg13_lv_nmos w=4u l=0.3u
xmdnv  tdn p1     vcm   vss sg13_lv_nmos w=4u l=0.3u
* q = 1 (dacp) subtracts: p side to vrefp, n side to vrefn
xmdpp  tdp dacp_b vrefp vdd sg13_lv_pmos w=2u l=0.13u
xmdpn  tdp dacn   vrefn vss sg13_lv_nmos w=1u l=0.13u
xmdnn  tdn dacp   vrefn vss sg13_lv_nmos w=1u l=0.13u
xmdnp  tdn dacn_b vrefp vdd sg13_lv_pmos w=2u l=0.13u

* ---------------------------------------------------------------------------
* Bottom plates
* ---------------------------------------------------------------------------
* 8 um: 0.75 pF at 1.6 kohm is 1.2 ns at ss
xmbvp  bp p1 vcm  vss sg13_lv_nmos w=8u l=0.3u ng=2
xmbvn  bn p1 vcm  vss sg13_lv_nmos w=8u l=0.3u ng=2
xmbsp  bp p2 sumn vss sg13_lv_nmos w=8u l=0.3u ng=2
xmbsn  bn p2 sump vss sg13_lv_nmos w=8u l=0.3u ng=2

* ---------------------------------------------------------------------------
* Integrating capacitors and reset
* ---------------------------------------------------------------------------
* 1 pF: sets b2 and a2 with Cs2 and Cdac2
xcip   outp sumn cap_cmim w=25.77u l=25.77u
xcin   outn sump cap_cmim w=25.77u l=25.77u
xmrp   outp rsti sumn vss sg13_lv_nmos w=2u l=0.3u
xmrn   outn rsti sump vss sg13_lv_nmos w=2u l=0.3u

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
cwsp   sump vss 5f
cwsn   sumn vss 5f
cwop   outp vss 10f
cwon   outn vss 10f

.ends levelgate_integrator2
