* ---------------------------------------------------------------------------
* modulator_sources.inc    Supply, references, input and clock of the modulator
* ---------------------------------------------------------------------------

* The supply, the references and the input rise together from 0 V in the
* first 100 ns, so the run starts from the unpowered circuit with every
* capacitor discharged, as a chip does at power-on. While en is low the
* OTAs, both networks' plates and the doubler touch only capacitors and off
* devices, so a powered operating point would set them by leakage alone: at
* ss it found none at reltol = 1e-4 (design note 4.13).

* supply and references
vdd    vdd   0     pwl(0 0 100n {vdd})
vcms   vcms  0     pwl(0 0 100n {vcm})
rcm    vcms  vcm   50
vrps   vrps  0     pwl(0 0 100n {vcm + 0.3})
rrp    vrps  vrefp 50
vrns   vrns  0     pwl(0 0 100n {vcm - 0.3})
rrn    vrns  vrefn 50

* input, dc of full scale (0.6 V differential)
vinps  vinps 0     pwl(0 0 100n {vcm + 0.3 * dc})
rinp   vinps vinp  50
vinns  vinns 0     pwl(0 0 100n {vcm - 0.3 * dc})
rinn   vinns vinn  50

* clock, rising at 100 ns + k 400 ns
vclks  clks  0     pulse(0 {vdd} 100n 1n 1n 199n 400n)
rclk   clks  clk   50
