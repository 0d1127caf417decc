* ---------------------------------------------------------------------------
* levelgate_integrator1.spice    First integrator with sampler and resonator
* ---------------------------------------------------------------------------

.subckt levelgate_integrator1 vdd vss vinp vinn vrefp vrefn vcm outp outn
+ x2p x2n ibias_ota ibias_smp en rsti p1 p1_b p1d p1d_b p2 p2_b
+ dacp dacp_b dacn dacn_b

xsampler vdd vss en vinp vinn p1 p2 p1d p1d_b ibias_smp topp topn botp botn
+ levelgate_sampler
xnet     vdd vss vrefp vrefn vcm topp topn botp botn sump sumn outp outn
+ x2p x2n rsti p1 p1_b p2 dacp dacp_b dacn dacn_b levelgate_network1
xota     vdd vss sump sumn outp outn vcm ibias_ota en rsti p1 p1_b p2 p2_b
+ levelgate_ota

.ends levelgate_integrator1
