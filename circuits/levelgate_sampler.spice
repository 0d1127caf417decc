* ---------------------------------------------------------------------------
* levelgate_sampler.spice    Body-effect compensated input switches and doubler
* ---------------------------------------------------------------------------

.subckt levelgate_sampler vdd vss en vinp vinn p1 p2 p1d p1d_b ibias topp topn botp botn

* en is not used inside: with en low every phase is parked and the bias stops,
* so the doubler and the gate current sources idle without drawing current.

* ---------------------------------------------------------------------------
* Compensated switches
* ---------------------------------------------------------------------------
* MD matches one finger of SW and rides on its source, so the gate sits at
* vin + VGS(MD) and the threshold shift of SW cancels. The narrow fingers keep
* that gate under 1.32 V for inputs up to vcm + 0.15 V at every corner.

* p side
xswp   topp   gatep  vinp   vss    sg13_lv_nmos w=12u  l=0.3u ng=40  $ 40 MD fingers: 1.8 kohm worst corner
xmdp   gatep  gatep  vinp   vss    sg13_lv_nmos w=0.3u l=0.3u ng=1   $ one finger at 1 uA
xsrcp  gatep  ref    vdbl   vdbl   sg13_hv_pmos w=2u   l=2u   ng=2   $ 1 uA, two fingers of the reference
xcasp  gatep  vdd    pullp  vss    sg13_lv_nmos w=1u   l=0.13u       $ cascode: pull-down below 1.32 V
xoffp  pullp  p1d_b  vss    vss    sg13_lv_nmos w=1u   l=0.13u       $ 30 fF to vss in 1 ns

* n side
xswn   topn   gaten  vinn   vss    sg13_lv_nmos w=12u  l=0.3u ng=40  $ 40 MD fingers: 1.8 kohm worst corner
xmdn   gaten  gaten  vinn   vss    sg13_lv_nmos w=0.3u l=0.3u ng=1   $ one finger at 1 uA
xsrcn  gaten  ref    vdbl   vdbl   sg13_hv_pmos w=2u   l=2u   ng=2   $ 1 uA, two fingers of the reference
xcasn  gaten  vdd    pulln  vss    sg13_lv_nmos w=1u   l=0.13u       $ cascode: pull-down below 1.32 V
xoffn  pulln  p1d_b  vss    vss    sg13_lv_nmos w=1u   l=0.13u       $ 30 fF to vss in 1 ns

* ---------------------------------------------------------------------------
* Current reference
* ---------------------------------------------------------------------------
* The hv cascode holds ibias near vdd - VGS, so the lv output of the bias
* cell never sees the doubler voltage.

xcasr  ref    vdd    ibias  vss    sg13_hv_nmos w=20u  l=0.5u        $ weak inversion: ibias 0.34 V at ss
xdior  ref    ref    vdbl   vdbl   sg13_hv_pmos w=1u   l=2u   ng=1   $ 0.5 uA, long for matching

* ---------------------------------------------------------------------------
* Sampling capacitors
* ---------------------------------------------------------------------------
* Cs1 is four 250 fF units a side for the common-centroid layout.

xcsp1  topp   botp   cap_cmim w=12.86u l=12.86u
xcsp2  topp   botp   cap_cmim w=12.86u l=12.86u
xcsp3  topp   botp   cap_cmim w=12.86u l=12.86u
xcsp4  topp   botp   cap_cmim w=12.86u l=12.86u
xcsn1  topn   botn   cap_cmim w=12.86u l=12.86u
xcsn2  topn   botn   cap_cmim w=12.86u l=12.86u
xcsn3  topn   botn   cap_cmim w=12.86u l=12.86u
xcsn4  topn   botn   cap_cmim w=12.86u l=12.86u

* ---------------------------------------------------------------------------
* Voltage doubler
* ---------------------------------------------------------------------------
* fa is lifted during p1d and fb outside it, and each flying node is
* recharged from vdd while the other feeds the output. The charge and
* transfer switches are hv PMOS gated from level shifters.
*
* At p1d rising fbbot falls one inverter ahead of fabot, so for that moment
* xtrnb sees about 0.87 V of VSG at ss with fb below vdbl and conducts
* backwards. gateb falls with p1, one p1d delay before the plates flip, so
* for those 2 ns to 4 ns xchgb returns the lifted fb to vdd and xtrna lets
* vdbl flow back into fa. Gating gateb by p1 and p1d as well changed vdbl
* at the sampling instants by 2 mV at ss (switch bench), so it was not kept.
* At p1d falling fb is lifted first and nothing conducts backwards.
*
* Every hv junction stays below 3.0 V (2.6 V at ff), 10 % under the 3.3 V
* device rating. The kit's safe-operating table gives 1.6 V drain-bulk, which
* no node at 2 vdd can meet, so the 3.0 V project limit is applied instead.

* bottom-plate drivers
xdrafn fabot  p1d_b  vss    vss    sg13_lv_nmos w=2u   l=0.13u       $ 2.5 pF in about 2 ns
xdrafp fabot  p1d_b  vdd    vdd    sg13_lv_pmos w=4u   l=0.13u       $ 2.5 pF in about 2 ns
xdrbfn fbbot  p1d    vss    vss    sg13_lv_nmos w=2u   l=0.13u       $ 2.5 pF in about 2 ns
xdrbfp fbbot  p1d    vdd    vdd    sg13_lv_pmos w=4u   l=0.13u       $ 2.5 pF in about 2 ns

* flying capacitors
* Each 2.5 pF is drawn as two 27.67 um x 30 um units, because the kit's
* cap_cmim generator stops at 30 um. The pair is within 0.02 % of one
* 40.77 um square.
xcfa1  fa     fabot  cap_cmim w=27.67u l=30u                         $ pair of 2.5 pF: 0.2 V droop at 2.5 uA
xcfa2  fa     fabot  cap_cmim w=27.67u l=30u                         $ pair of 2.5 pF: 0.2 V droop at 2.5 uA
xcfb1  fb     fbbot  cap_cmim w=27.67u l=30u                         $ pair of 2.5 pF: 0.2 V droop at 2.5 uA
xcfb2  fb     fbbot  cap_cmim w=27.67u l=30u                         $ pair of 2.5 pF: 0.2 V droop at 2.5 uA

* Each charge switch has its well on its own flying node and so sees no body
* effect. It keeps 0.3 V of overdrive at ss, where an hv NMOS from vdd with
* its bulk on vss would have none.
xchga  fa     gatea  vdd    fa     sg13_hv_pmos w=4u   l=0.4u        $ 0.2 V of 2.5 pF back in 30 ns
xchgb  fb     gateb  vdd    fb     sg13_hv_pmos w=4u   l=0.4u        $ 0.2 V of 2.5 pF back in 30 ns

* transfer switches, wells on the output
xtrna  vdbl   gateb  fa     vdbl   sg13_hv_pmos w=4u   l=0.4u        $ 0.2 V of 2.5 pF out in 30 ns
xtrnb  vdbl   gatea  fb     vdbl   sg13_hv_pmos w=4u   l=0.4u        $ 0.2 V of 2.5 pF out in 30 ns

* The output capacitor is 10 pF, not 15 pF: with 15 pF the output is at only
* 91 % of its final value 8 cycles after en at ss.
xcout1 vdbl   vss    cap_cmim w=27.67u l=30u                         $ 1.25 pF, as one flying unit
xcout2 vdbl   vss    cap_cmim w=27.67u l=30u                         $ 1.25 pF, as one flying unit
xcout3 vdbl   vss    cap_cmim w=27.67u l=30u                         $ 1.25 pF, as one flying unit
xcout4 vdbl   vss    cap_cmim w=27.67u l=30u                         $ 1.25 pF, as one flying unit
xcout5 vdbl   vss    cap_cmim w=27.67u l=30u                         $ 1.25 pF, as one flying unit
xcout6 vdbl   vss    cap_cmim w=27.67u l=30u                         $ 1.25 pF, as one flying unit
xcout7 vdbl   vss    cap_cmim w=27.67u l=30u                         $ 1.25 pF, as one flying unit
xcout8 vdbl   vss    cap_cmim w=27.67u l=30u                         $ 1.25 pF, as one flying unit

* ---------------------------------------------------------------------------
* Switch gate level shifters
* ---------------------------------------------------------------------------
* gatea is low during p2 and gateb during p1. Each rises at the fall of its
* phase, ahead of the delayed edge that lifts its flying node, and each is
* supplied from its own flying node so that it follows that node up.

* phase inverters
xinv1n p1b    p1     vss    vss    sg13_lv_nmos w=0.5u l=0.13u       $ 10 fF of shifter input
xinv1p p1b    p1     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u       $ 10 fF of shifter input
xinv2n p2b    p2     vss    vss    sg13_lv_nmos w=0.5u l=0.13u       $ 10 fF of shifter input
xinv2p p2b    p2     vdd    vdd    sg13_lv_pmos w=1u   l=0.13u       $ 10 fF of shifter input

* low in p2: fa charge switch, fb transfer switch
xlsa1  gatea  p2     vss    vss    sg13_hv_nmos w=4u   l=0.45u       $ 3x the load at ss
xlsa2  gateab p2b    vss    vss    sg13_hv_nmos w=4u   l=0.45u       $ 3x the load at ss
xlsa3  gatea  gateab fa     fa     sg13_hv_pmos w=1u   l=0.4u        $ 20 fF of gates in 2 ns
xlsa4  gateab gatea  fa     fa     sg13_hv_pmos w=1u   l=0.4u        $ 20 fF of gates in 2 ns

* low in p1: fb charge switch, fa transfer switch
xlsb1  gateb  p1     vss    vss    sg13_hv_nmos w=4u   l=0.45u       $ 3x the load at ss
xlsb2  gatebb p1b    vss    vss    sg13_hv_nmos w=4u   l=0.45u       $ 3x the load at ss
xlsb3  gateb  gatebb fb     fb     sg13_hv_pmos w=1u   l=0.4u        $ 20 fF of gates in 2 ns
xlsb4  gatebb gateb  fb     fb     sg13_hv_pmos w=1u   l=0.4u        $ 20 fF of gates in 2 ns

.ends levelgate_sampler
