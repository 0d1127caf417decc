* ---------------------------------------------------------------------------
* levelgate_integrator2.spice    Second integrator with its DAC
* ---------------------------------------------------------------------------

.subckt levelgate_integrator2 vdd vss x1p x1n vrefp vrefn vcm outp outn
+ ibias en rsti p1 p1_b p1d p1d_b p2 p2_b p2d dacp dacp_b dacn dacn_b

xnet vdd vss x1p x1n vrefp vrefn vcm sump sumn outp outn rsti p1 p1d p1d_b
+ p2 p2d dacp dacp_b dacn dacn_b levelgate_network2
xota vdd vss sump sumn outp outn vcm ibias en rsti p1 p1_b p2 p2_b
+ levelgate_ota

.ends levelgate_integrator2
