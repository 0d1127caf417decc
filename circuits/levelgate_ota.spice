* ---------------------------------------------------------------------------
* levelgate_ota.spice    Folded-cascode OTA with dynamic CMFB
* ---------------------------------------------------------------------------

.subckt levelgate_ota vdd vss inp inn outp outn vcm ibias en rst p1 p1_b p2 p2_b

* ---------------------------------------------------------------------------
* Bias
* ---------------------------------------------------------------------------

* 5 uA diode, 3.8 um fingers: the folded sources get about 50 uA
xmpb   ibias ibias vdd  vdd  sg13_lv_pmos w=7.6u l=1u   ng=2
* minimum size, only parks the PMOS gates at vdd while en is low
xmen   ibias en    vdd  vdd  sg13_lv_pmos w=1u   l=0.13u

* 5.3 uA into the tail reference
xmpn   vbn   ibias vdd  vdd  sg13_lv_pmos w=8u   l=1u   ng=2
* tail current density, 14 x gives about 75 uA
xmnd   vbn   vbn   vss  vss  sg13_lv_nmos w=3.6u l=1u   ng=2

* NMOS cascode gate
* 2.6 uA branch
xmpcn  vcn   ibias vdd  vdd  sg13_lv_pmos w=4u   l=1u
* one tenth of a cascode
xmncb  vcn   vcn   yn   vss  sg13_lv_nmos w=3.2u l=2u
* W/L 0.4 in triode: its 0.2 V drop sets the sink Vds
xmnca  yn    vcn   vss  vss  sg13_lv_nmos w=0.4u l=1u

* PMOS cascode gate
* 2.6 uA branch
xmncp  vcp   vbn   vss  vss  sg13_lv_nmos w=1.8u l=1u
* one tenth of a cascode
xmpcb  vcp   vcp   yp   vdd  sg13_lv_pmos w=2u   l=0.5u
* W/L 1 in triode: its 0.2 V drop sets the folded-source Vds
xmpca  yp    vcp   vdd  vdd  sg13_lv_pmos w=1u   l=1u

* ---------------------------------------------------------------------------
* Core
* ---------------------------------------------------------------------------

* input pair, 38 uA each at gm/ID 18, leaves 0.15 V for the tail at ss
xm1    fn    inp   tail vss  sg13_lv_nmos w=28u  l=0.7u ng=10
xm2    fp    inn   tail vss  sg13_lv_nmos w=28u  l=0.7u ng=10
* 75 uA tail, L 1 for matching with its reference
xmt    tail  vbn   vss  vss  sg13_lv_nmos w=50u  l=1u   ng=20

* folded sources, 50 uA each: 46 V/us differential into the 1.1 pF of
* stage 1
xm3    fp    ibias vdd  vdd  sg13_lv_pmos w=80u  l=1u   ng=20
xm4    fn    ibias vdd  vdd  sg13_lv_pmos w=80u  l=1u   ng=20
* L 0.5 keeps the folding node light
xm5    outp  vcp   fp   vdd  sg13_lv_pmos w=20u  l=0.5u ng=10
xm6    outn  vcp   fn   vdd  sg13_lv_pmos w=20u  l=0.5u ng=10

* L 2 for gm ro of 30 at 12 uA
xm7    outp  vcn   sp   vss  sg13_lv_nmos w=32u  l=2u   ng=8
xm8    outn  vcn   sn   vss  sg13_lv_nmos w=32u  l=2u   ng=8
* 12 uA sinks driven by the CMFB node, L 1 for output resistance
xm9    sp    cmfb  vss  vss  sg13_lv_nmos w=20u  l=1u   ng=10
xm10   sn    cmfb  vss  vss  sg13_lv_nmos w=20u  l=1u   ng=10

* ---------------------------------------------------------------------------
* CMFB reference
* ---------------------------------------------------------------------------

* One tenth of a half circuit with its input at vcm. Its sink gate (vref)
* is the refresh level, so the sinks balance the folded sources and the
* tail at every corner, whatever the Vds of the mirror references.
* each device one tenth of its twin in the core
xmr3   rf    ibias vdd  vdd  sg13_lv_pmos w=8u   l=1u   ng=2
xmr1   rf    vcm   rt   vss  sg13_lv_nmos w=2.8u l=0.7u
xmrt   rt    vbn   vss  vss  sg13_lv_nmos w=2.5u l=1u
xmr5   vref  vcp   rf   vdd  sg13_lv_pmos w=2u   l=0.5u
xmr7   vref  vcn   rs   vss  sg13_lv_nmos w=3.2u l=2u
xmr9   rs    vref  vss  vss  sg13_lv_nmos w=2u   l=1u

* ---------------------------------------------------------------------------
* Dynamic CMFB
* ---------------------------------------------------------------------------

* 250 fF sense capacitors: divider of 0.7 against the sink gates, and
* enough fixed load for 65 degrees in the light stage-2 phase
xccp   outp  cmfb  cap_cmim w=12.9u l=12.9u
xccn   outn  cmfb  cap_cmim w=12.9u l=12.9u

* 150 fF refresh capacitors: each refresh leaves 0.63 of the CM error
xcrp   rtp   rbp   cap_cmim w=9.95u l=9.95u
xcrn   rtn   rbn   cap_cmim w=9.95u l=9.95u

* Cr sits across Cc in p1 and is charged to vcm and vref in p2, so it never
* loads the outputs while the integrators transfer charge.
* NMOS switches use L 0.3: at ss an L 0.13 NMOS at vcm has 250 kohm um
xsrp1n rtp   p1    outp vss  sg13_lv_nmos w=0.5u l=0.3u
xsrp1p rtp   p1_b  outp vdd  sg13_lv_pmos w=1u   l=0.13u
xsrp2n rtp   p2    vcm  vss  sg13_lv_nmos w=0.5u l=0.3u
xsrp2p rtp   p2_b  vcm  vdd  sg13_lv_pmos w=1u   l=0.13u
xsbp1  rbp   p1    cmfb vss  sg13_lv_nmos w=0.5u l=0.3u
xsbp2  rbp   p2    vref vss  sg13_lv_nmos w=0.5u l=0.3u

xsrn1n rtn   p1    outn vss  sg13_lv_nmos w=0.5u l=0.3u
xsrn1p rtn   p1_b  outn vdd  sg13_lv_pmos w=1u   l=0.13u
xsrn2n rtn   p2    vcm  vss  sg13_lv_nmos w=0.5u l=0.3u
xsrn2p rtn   p2_b  vcm  vdd  sg13_lv_pmos w=1u   l=0.13u
xsbn1  rbn   p1    cmfb vss  sg13_lv_nmos w=0.5u l=0.3u
xsbn2  rbn   p2    vref vss  sg13_lv_nmos w=0.5u l=0.3u

* Reset boost. While rst is high Cx joins Cr, so each refresh leaves 0.38
* of the error and uncharged capacitors settle within the reset cycles.
* Once rst falls the lower plate of Cx floats and it carries no charge.
* 250 fF each
xcxp   rtp   xbp   cap_cmim w=12.9u l=12.9u
xcxn   rtn   xbn   cap_cmim w=12.9u l=12.9u
xsxp   xbp   rst   rbp  vss  sg13_lv_nmos w=0.5u l=0.3u
xsxn   xbn   rst   rbn  vss  sg13_lv_nmos w=0.5u l=0.3u

.ends levelgate_ota
