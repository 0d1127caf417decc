* ---------------------------------------------------------------------------
* levelgate_modulator.spice    Second-order delta-sigma modulator, top level
* ---------------------------------------------------------------------------

.subckt levelgate_modulator vdd vss vinp vinn vrefp vrefn vcm clk en rst dout

* ---------------------------------------------------------------------------
* Bias and clocks
* ---------------------------------------------------------------------------
xbias  vdd vss en ib_ota1 ib_ota2 ib_cmp ib_smp levelgate_bias
xclock vdd vss clk en rst p1 p1_b p1d p1d_b p2 p2_b p2d p2d_b
+ rsti rsti_b rstc rstc_b levelgate_clockgen

* ---------------------------------------------------------------------------
* Loop
* ---------------------------------------------------------------------------
xint1 vdd vss vinp vinn vrefp vrefn vcm x1p x1n x2p x2n ib_ota1 ib_smp en
+ rsti p1 p1_b p1d p1d_b p2 p2_b dacp dacp_b dacn dacn_b
+ levelgate_integrator1
xint2 vdd vss x1p x1n vrefp vrefn vcm x2p x2n ib_ota2 en
+ rsti p1 p1_b p1d p1d_b p2 p2_b p2d dacp dacp_b dacn dacn_b
+ levelgate_integrator2
xcmp  vdd vss x2p x2n p1 p1_b ib_cmp rstc q q_b levelgate_comparator

* ---------------------------------------------------------------------------
* DAC drive
* ---------------------------------------------------------------------------
* dacp = p2d and q, dacn = p2d and not q. q settles before p2d rises, so
* the two never overlap.
xmnap1 dacp_b p2d  nap  vss sg13_lv_nmos w=1u   l=0.13u
xmnap2 nap    q    vss  vss sg13_lv_nmos w=1u   l=0.13u
xmpap1 dacp_b p2d  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmpap2 dacp_b q    vdd  vdd sg13_lv_pmos w=1u   l=0.13u
* 2 um / 1 um inverter: about 40 fF of DAC gates in 1 ns
xmnip  dacp   dacp_b vss vss sg13_lv_nmos w=1u  l=0.13u
xmpip  dacp   dacp_b vdd vdd sg13_lv_pmos w=2u  l=0.13u

xmnan1 dacn_b p2d  nan  vss sg13_lv_nmos w=1u   l=0.13u
xmnan2 nan    q_b  vss  vss sg13_lv_nmos w=1u   l=0.13u
xmpan1 dacn_b p2d  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmpan2 dacn_b q_b  vdd  vdd sg13_lv_pmos w=1u   l=0.13u
xmnin  dacn   dacn_b vss vss sg13_lv_nmos w=1u  l=0.13u
xmpin  dacn   dacn_b vdd vdd sg13_lv_pmos w=2u  l=0.13u

* ---------------------------------------------------------------------------
* Output driver
* ---------------------------------------------------------------------------
* 0.5 um first stage keeps the load on q small
xmno1  dout_b q      vss vss sg13_lv_nmos w=0.5u l=0.13u
xmpo1  dout_b q      vdd vdd sg13_lv_pmos w=1u   l=0.13u
* 2 um / 4 um: 200 fF of pad-side load in about 1 ns
xmno2  dout   dout_b vss vss sg13_lv_nmos w=2u   l=0.13u
xmpo2  dout   dout_b vdd vdd sg13_lv_pmos w=4u   l=0.13u

* ---------------------------------------------------------------------------
* Reference decoupling
* ---------------------------------------------------------------------------
* vcm feeds some forty switch and CMFB terminals and only arrives through the
* pad. Without its own capacitance the node has a time constant of a few ps
* and the transient stalls on it, so it is decoupled on chip.
* 2 pF: 1 mV of kick from a 16 um bottom-plate switch edge
xcvcm  vcm    vss cap_cmim w=36u l=36u

* ---------------------------------------------------------------------------
* Wire estimates
* ---------------------------------------------------------------------------
cwdp   dacp   vss 10f
cwdpb  dacp_b vss 10f
cwdn   dacn   vss 10f
cwdnb  dacn_b vss 10f

.ends levelgate_modulator
