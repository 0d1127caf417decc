=====================
levelgate design notes
=====================

Each note records a design failure met while building the blocks, with its
cause and the fix that was kept.

1 Integrators and top level
===========================

1.1 Transmission gates at vcm
-----------------------------

A 4 um transmission gate at vcm showed 21 kohm at ss (1.08 V, -40 C, vcm
0.54 V). The PMOS has no gate drive left there, because its source sits at
0.54 V with its well at 1.08 V, and the NMOS sits near its threshold with
body effect. The switches that work at vcm (bottom plates, summing nodes,
reset) are NMOS only and wide: 16 um gives 2.3 kohm at ss.

1.2 Short-channel switches at vcm
---------------------------------

The first integrator switches used L = 0.13 um. At ss a 16 um NMOS with four
fingers measured 6.4 kohm at vcm, not the 2.3 kohm of a single-finger test
device, because the halo implant of the short device raises its threshold,
and more so on narrow fingers. At L = 0.3 um the same width gives 0.8 kohm,
so every switch at vcm, and the transmission gate on the Cs2 top plate, now
uses L = 0.3 um.

1.3 Transient stall on vcm
--------------------------

The first whole-modulator runs at tt stopped with "timestep too small" on
vcm within a few cycles. The node reached the bench only through 50 ohm and
carried nothing but switch and CMFB junctions, so its time constant was a
few ps against the 1 ns clock edges. A 2 pF cap_cmim decoupling capacitor on
vcm in the top level removed the stall without tightening reltol, which took
twice the timepoints.

The stall came back later in the run, always a few ns after a clk rising
edge, about once in some tens of cycles and at every corner. rshunt = 1e10,
abstol = 1e-10, vntol = 1e-5, itl4 = 100, the KLU solver and reltol = 5e-4
each only moved it to another cycle. reltol = 1e-4 carried all 272 cycles
through at tt, ss and ff, at about 16 minutes of CPU a run against the
10-minute budget. The decoupling capacitor stays, because vcm needs it on
chip for the switch kicks.

1.4 Stall at the p1 edges
-------------------------

At the default reltol the modulator at tt and dc = +0.5 stopped at 10.9 us,
7.5 ns after a clk rising edge, with ngspice naming node clk, and at ss at
10.1 us naming p1_b. Reading every node at the last accepted points showed
p1 starting to rise (or, in later runs, falling) in each case, so the stall
sits on the p1 edges that switch some forty devices at vcm at once. Three
changes in the circuit each moved it to another cycle but removed none:
20 fF of wire load on clk (stall at 28.1 us, node vcm), 2 fF on the dynamic
nodes of the reset flip-flop (53.7 us) and the doubler's gateb held off
until p1d (8.3 us). Three diagnostic runs, not kept, stopped as well: the
doubler replaced by a fixed 2.2 V (31.9 us), vcm fed through 200 ohm of
rsil into its 2 pF (15.7 us) and an ideal capacitor in place of the
cap_cmim on vcm (42.1 us). The clock generator with its input buffer alone
on the clk pin and rppd delays stalled at 11.7 us. Neither the doubler nor
the decoupling capacitor is the cause. The bench keeps reltol = 1e-4, which
carries all 272 cycles through (modulator_cpu in signoff/pending).

1.5 Stall at the p1 edges, bisected
-----------------------------------

The stall of note 1.4 was bisected at the default reltol with a 20 ns step
cap over the 272 cycles of the modulator bench at tt (trial decks outside
the project; the stand-ins named are diagnostic only). The table lists each
run with the time at which it stopped.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Result
   * - clock generator alone on its bench loads, first cut
     - ran through at tt (56,981 timepoints, 277,926 iterations), stopped at
       74.0 us at ss, -40 C and 1.32 V
   * - clock generator of note 4.6 alone
     - ran through at tt, ss, ff, ss -40 C 1.32 V and ff 85 C 1.08 V
       (55,556 timepoints, 326,773 iterations at tt)
   * - clock generator, bias, sampler, stage 1 and the DAC drive, q from a
       source
     - stopped at 12.51 us
   * - the same with stage 2
     - stopped at 102.3 us
   * - the same as the third row with an ideal OTA1
     - ran through
   * - the third row with the schematic sampler and vdbl from a source
     - ran through
   * - whole modulator, dc = 0
     - stopped at 14.51 us (18.51 us at dc = +0.5 with the first cut)

Changes tried on the whole modulator each moved the stall but removed none:
ideal resistors in place of rppd (14.9 us, 23.7 us), the KLU solver
(24.3 us to 33.7 us, and 1.7 us at ff), trap integration (4.5 us, 33.9 us),
trtol = 2 (65.7 us), reltol = 5e-4 (26.9 us), reltol = 5e-3 (0.4 us to
42.1 us), breakpoints 3 ns to 10 ns after each clk edge (24.9 us) and
itl4 = 40, which changed nothing because ngspice gives every timepoint at
least 100 iterations.

Every stall but two came 7.1 ns to 7.7 ns after a clk rising edge, while
the non-overlap ramp s1 crossed the threshold of the p1 driver chain and the
doubler's level shifter was still rising. The steps into that instant had
grown to 0.5 ns to 1.4 ns on the ramp. The step control takes a charge
error of chgtol = 1e-14 C on every node as acceptable, and a logic node
holds only a few fC, so it never saw a1 and p1 begin to switch, and Newton
had to find them, p1 and forty switch gates in one step. When Newton fails,
ngspice cuts the step by eight and starts again from the last iterate of the
failed attempt, because its OSDI devices are evaluated on the previous
solution vector and have no predictor, so the smaller steps failed too. The
node that ngspice names is the first one in its list that failed, which is
why it named vcm, vrefp and clk.

chgtol = 1e-16 lets the step control follow the logic nodes. With it, at
the default reltol, the modulator ran through at tt (dc = 0 and +0.5 twice),
ss (dc = -0.5 and +0.5) and ff (dc = -0.5), at 674,500 to 753,876 Newton
iterations a run. chgtol = 1e-15 stopped once in six runs (ss, dc = +0.5),
chgtol = 1e-16 with reltol = 2e-3 stopped once at ff, and chgtol = 1e-16
stopped once at ff, -40 C and 1.32 V, at 76.5 us, on the first step after
the start of a clk edge, where no logic node had moved yet. That second kind
of stop is not explained. reltol = 1e-4 with a 20 ns cap ran through at tt,
ss and ff at 698,333 to 703,086 iterations, and with a 2 ns cap it has
carried every modulator run of the project through, so the modulator and
modulator_ctrl benches keep reltol = 1e-4. The clean-clone CI of df2c586
ran the modulator bench with the 2 ns cap at about 830,000 iterations a run.
With the power-up of note 4.13 and a 20 ns cap, `signoff sim` of the
modulator bench at tt, ss and ff and dc = -0.5, 0 and +0.5 ran all nine
points through at 701,018 to 727,029 iterations and 177,639 to 189,175
timepoints, accepted and rejected (tt, dc = 0: 727,029 iterations, 187,517
timepoints, 1402 s of matrix load time), with every row met (mean error
and mean difference at most 0.0078, dout margin at least 196 ns, 0.366 mW
at tt), so the modulator bench now caps the step at 20 ns. At ff, -40 C
and 1.32 V (the crossing ff_cold_high of make crossings, dc = 0) the same
bench stopped at 72.5 us with a timestep too small of 2.5e-20 s on node
vcm, on the first step of a clk rising edge, before any node had moved. It
is the second kind of stop above (76.5 us with chgtol = 1e-16, also at the
start of a rising edge): a step that fails at any size, so the solution
that it starts from, not the step, is at fault there. It is not explained
(crossings_convergence in signoff/pending).

A 9 us run at tt with the release at 2.3 us (trial deck, reltol = 1e-4,
20 ns cap) shows where the cost lies: 485 accepted timepoints a steady
cycle, of which about 185 fall in the 20 ns after each clk rising edge and
about 211 in the 20 ns after each falling edge, in three bursts each (0 ns
to 2 ns, the clk buffers and phase gates; 3.5 ns to 5 ns; 8 ns to 10 ns,
the non-overlap ramp reaching the phase drivers), and fewer than one a
10 ns in the quiet part of each phase. 4,474 of its 15,245 timepoints were
rejected, and a timepoint took 3.9 Newton iterations. The cost is thus set
by the number of sequential switching events after each clk edge and by the
tolerance that the stall forces on them, not by the step cap, and stays far
above the 260,000 iterations of the CPU budget (modulator_cpu in
signoff/pending).

2 Sampler
=========

2.1 Doubler charge switches
---------------------------

An hv NMOS charge switch from vdd has a 0.91 V threshold at ss with 1 V of
source-bulk voltage, and an hv PMOS with its well on the output has 1.12 V,
so neither had overdrive. The charge switches are hv PMOS with their wells on
their own flying node, gated from level shifters, for about 0.3 V of
overdrive at ss.

2.2 Doubler start-up
--------------------

With cross-coupled transfer gates the transfer devices turned off as soon as
the opposite node recharged to vdd, so start-up ran through the well diodes
and reached only 86 % in 8 cycles. The level-shifter outputs now drive the
transfer gates down to 0 V. Even so, a 15 pF output capacitor reached only
91 % at ss in 8 cycles, so it is 10 pF, four units of the 2.5 pF flying size,
which reach about 98 % at every corner.

2.3 Level shifters
------------------

Level shifters supplied from the doubler output could not hold a charge
switch off while its flying node rose, so each level shifter is supplied from
its own flying node. Their loads took about 8 ns to rise and let the charge
switch conduct back at each lift, so loads and pull-downs were made
stronger, which added 25 mV to the output.

2.4 Switch fingers
------------------

Narrow 0.13 um fingers measured 80 kohm to 110 kohm each, and wide fingers
gave a gate capacitance far too large for 1 uA. SW is 40 fingers of
0.3 um by 0.3 um with MD as one such finger, for 1.5 kohm to 1.8 kohm over
vcm +- 0.3 V at every corner.

2.5 Numerical noise on the held charge
--------------------------------------

At the default reltol the numerical noise on the held charge read as -75 dB
of THD on mismatch samples, because mismatch removes the p and n symmetry
that cancelled it at the nominal corner. The switch bench runs at
reltol = 5e-4, which leaves a floor below -100 dB. A 10 uA RON probe pushed
the weakly inverted switch out of its linear region and read 2.5 kohm; the
probe is 1 uA.

2.6 Early gateb edge
--------------------

gateb falls with p1, one p1d delay before the bottom plates flip, so for
2 ns to 4 ns xchgb returns the lifted fb to vdd and xtrna lets vdbl flow
back into fa. Holding gateb off until p1d with a two-device stack changed
the doubler output at the sampling instants by 2 mV at ss (1.979 V against
1.981 V, switch bench with the schematic sampler), so the stack was not kept
and the sampler's comment states the edge.

2.7 Drawing the sampler
-----------------------

The kit's cap_cmim generator refuses sides over 30 um, so each 2.5 pF
doubler capacitor is two 27.67 um by 30 um units. The 0.3 um fingers left
the generator's own pads under minimum area and spacing (M1.d, M2.d, M1.b,
M2.b), so the gate contacts sit 0.46 um from the channel and the source and
drain pads are widened. Guard-ring metal1 is only as wide as its contacts,
which failed V1.c under a via, and it is widened there from the ring corner
to avoid a notch. Two Via4 at 0.2 um failed V4.b and are 0.5 um apart. A
ring of p+ contacts painted alone failed Cnt.c and Cnt.g2, so the ring is
0.6 um of p+ with its contacts inset. Moving xcasr under the sources broke
NW.f1 and it moved down 0.31 um. The island ring's tap via landed on a well
stub of xsrcp and shorted vdbl to vss, which LVS reported. The kit's
metal1-to-metal4 via cell is not centred on its placement point, so those
stacks are painted by hand.

2.8 Drawn switch gate
---------------------

The extracted gate node carries 23 fF of wiring against the 3 fF estimate,
most of it the gate straps of the 80 narrow fingers. With 1 uA of MD current
the drawn gate settles in about 100 ns at ss against 41 ns on the schematic.
The RON probe of the switch bench read 8.85 kohm at 90 ns into p1, before
the gate had settled, and now starts 130 ns into p1. The sampled THD does
not move, because the gate settles long before p1d falls.

2.9 Safe-operating warnings
---------------------------

The switch bench was run once at ss and once at ff with SWSOA = 1 and a
full-scale input (vcm +- 0.3 V a side), by hand on the decks that signoff
wrote, with the schematic sampler. The kit's model prints a warning at every
evaluation, Newton trial points included, so the warnings were counted per
device and quantity after the initial transient solution. Those that hold
over the run, reported more than 60,000 times over about 46,000 accepted
time points, are all hv drain-bulk voltages, listed below with their
median. None
reaches the 3.0 V project limit in its median, and the highest values
printed (2.6 V to 3.1 V) come from trial points. No lv device has a warning
outside a few thousand trial points with values such as 11 V that no node
reaches, and the switch devices have none at all, so the lv limit of 1.6 V
holds at full scale.

.. list-table::
   :header-rows: 1

   * - Device
     - Junction
     - ss median
     - ff median
   * - xsrcp, xsrcn (MD current sources)
     - drain-bulk
     - 1.99 V
     - 2.31 V
   * - xlsa1, xlsb1 (level-shifter pull-downs)
     - drain-bulk
     - 1.99 V
     - 2.32 V
   * - xlsa4, xlsb4 (level-shifter loads)
     - drain-bulk
     - 2.00 V
     - 2.33 V

The modulator was started once at ss and once at ff, dc = +0.5, with
SWSOA = 1 on the extracted sampler and stopped unfinished after about
21 CPU minutes to leave the machine to CI, so it gives no figure
(soa_modulator in signoff/pending).

3 OTA
=====

3.1 DC gain
-----------

The first cut reached 51 dB at tt and 47 dB at ss. The lv devices have an
Early voltage of only 1 V to 2 V at L = 1 um, and the sinks and folded
sources sat at the edge of saturation. Self-cascode stacks for the cascode
gates, longer devices, and a 75 uA tail with 50 uA folded sources brought the
gain to 59.5 dB at tt and 58.2 dB at ss at mid-swing (54 dB to 55.6 dB at the
vcm +- 0.25 V swing edge). The 60 dB target is still missed by 0.5 dB to
1.8 dB after three attempts (longer folded sources and cascodes, a larger
tail share, a moved folding node). The folded source at 0.14 V of Vds at ss
sets the limit.

3.2 Output common mode
----------------------

The output common mode sat 25 mV off at ss when the refresh capacitors were
charged to a mirrored NMOS gate voltage, because the mirrors' Vds errors
carried into it and the tail was Vds-limited. A one-tenth replica of a half
circuit with its input at vcm now sets the refresh level, and the offset is
under 4 mV.

3.3 PMOS cascode bias
---------------------

A plain long diode for the PMOS cascode gate tracked badly over corners and
left the folded sources 0.11 V of Vds at ss. A self-cascode stack replaced
it.

3.4 CMFB switches
-----------------

A 1 um / 2 um transmission gate at vcm measured 122 kohm at ss and gave
100 ns settling tails in the CMFB. The CMFB NMOS switches use L = 0.3 um.

3.5 Bench operating points
--------------------------

The 1 GH hold inductors carried the DC current of the first operating point
into the transient and drove a summing node to 1.6 V. They now have 1 Tohm in
series during the transient, lowered to 1 ohm for the AC runs. With the bias
cell and clock generator in the deck the AC operating point at ss fell back
to a transient start, where the inductors do not hold, so the benches also
hold the reset, phase and bias-cell nodes during the AC runs. A single sample
of the common-mode error in the middle of p1 read 0.2 mV against 3.5 mV in
p2, so ota_cm reports the larger of the settled errors at the ends of p1 and
p2.

3.6 Held point with the real sampler
------------------------------------

With the real sampler in the OTA benches, the held operating point of p1 at
ss failed gmin and source stepping and fell back to a transient start, where
the 1 GH holds do not act. vdbl read 0.66 V and the gain -5.7 dB, because
the doubler's flying nodes have no DC path while the phases are held. The
benches now hold fa and fb instead of vdbl. ota_stb at ss still failed after
the transient until rshunt = 1e12 was set after the transient only, since as
a deck-wide option it stalled the transient on vcm.

3.7 Start of the OTA runs
-------------------------

Three or four of ten mismatch samples, and ota_stb at ss, found no initial
operating point or stalled on vcm at the first step. .ic on the summing,
CMFB and refresh nodes and on the reference gates cured this. One sample
still stalled on vcm just after a clk edge at the default reltol, and the
OTA benches run at reltol = 5e-4, where the offsets agree with 1e-4 within
4 uV. A stopped transient used to leave offsets printed from a wrong point,
so each bench now exits with an error when its transient ends early.

3.8 Rounding in meas
--------------------

meas rounds to six digits, so the residual of stage 2 read exactly 0. The
residuals are read from a linearized copy of the run on a 1 ns grid.

3.9 Gate-leakage noise in .noise
--------------------------------

The shot noise of gate tunnelling current from the switches on the summing
node is integrated on Ci without end in .noise and looks like flicker noise,
about 40 % of the output noise at 1 kHz at tt. In the circuit the integrator
carries it for one cycle only, so ota_noise prints it apart
(leak_1k_nv_rthz).

3.10 Flicker noise
------------------

OTA1's flicker noise integrates to about 16 uV over 20 Hz to 20 kHz at tt
(14 uV to 18 uV over the corners, estimate from .noise) against the 5 uV of
the noise budget. At 1 kHz the input pair gives about 29 % of the output
noise power, the folded PMOS sources 21 % and the sinks 5 %. A larger input
pair and longer folded sources would reduce it. Nothing has been changed
yet (ota_flicker in signoff/pending).

4 Comparator, clock generator and bias
======================================

4.1 Clock timing
----------------

The first cut had 8.0 ns of non-overlap and a p1d delay of 1.1 ns at tt. The
weak pull-up of the non-overlap delay was shortened to L = 1.2 um and the
weak pull-down of the p1d delay lengthened to L = 3 um.

4.2 Reset flip-flop at ff
-------------------------

rstc fell half a cycle early at ff, because the 1 ns clk edge left the master
and slave latches both conducting for a moment. The flip-flop is clocked from
buffered clk_b and clk_i instead of clk itself.

4.3 Bias start-up
-----------------

The start-up device never turned off, its gate sitting at 0.56 V, because the
1 um / 1 um sensing device could not beat the pull-up. The sensing device is
now half of the core device and the pull-up is 20 um long, so the gate sits
near 5 mV once the loop runs.

4.4 Bias outputs
----------------

Simple mirrors let the output current rise by 68 % from 0.3 V to 1.2 V at
L = 1 um, and by 34 % at L = 4 um. Low-voltage cascode mirrors with their own
cascode bias are flat within about 2 % from 0.3 V to 1.0 V.

4.5 Comparator decisions at 1 mV
--------------------------------

The comparator stayed at q = 1 for inputs of +-1 mV, because the SR latch
loaded the two latch nodes unequally, in PMOS size and in gate capacitance
that depended on q. The PMOS sizes were equalised and the latch nodes now
drive the bottom of each series stack. At the default reltol of 1e-3 the
simulator's own error is about 1 mV, so the comparator bench runs at
reltol = 1e-4.

4.6 Reset latches
-----------------

The reset release samples rst in two flip-flops made of four set-reset
latches with weak keepers, and rst sets all four, so no latch node is left
to the simulator at the first instant. The first version of this kind had
the window device of each master stacked between the data device and the
latch node. When rsti_b rose, the master node shared its charge with the
discharged stack node, the dip turned on the slave's PMOS, and at ss,
-40 C and 1.32 V rstc fell at 2.004 us instead of about 2.2 us. Each master
now has its window device on the latch node and its data device on vss.
The masters are cleared while clk is low and p2 high, the integrator slave
while g1 is low and the comparator slave while p1d is high, so rsti falls
about 4 ns after the clk rising edge and rstc 0.3 ns to 1 ns after p1 rises
one clock later (clockgen rows at every corner, temperature and supply).

4.7 Delay spread
----------------

A transistor delay spread about three times over the corners and crossings
(p1d delay 1.6 ns to 5.1 ns), an rsil RC 2.5 times, because rsil has
3100 ppm/K and is also slowest when hot, and a cap_cmim ramp still moved by
its 10 % process spread. The non-overlap, whose window is wide, is now a
0.5 um / 1 um PMOS ramp into 90 fF of cap_cmim. The delayed phases keep rppd
(170 ppm/K, no supply dependence) against MOS gate capacitance, because
three rsil delays missed the 2 ns to 4 ns window of p1d between ss at 85 C
and 1.08 V and ff at -40 C and 1.32 V: 10 kohm into 380 fF of cap_cmim gave
4.36 ns and 1.73 ns, 10 kohm into a 16 um / 2 um NMOS gate 4.10 ns and
2.08 ns, and the same with a detector skewed further toward vdd 1.82 ns at
ff and no figure at ss (a stall at 1.80 us). rsil alone spreads 1.98 times
between those two points, so no rsil delay fits the window with margin.
rppd is not among the passives that the specification names, which is
listed (clockgen_rppd in signoff/pending).

4.8 Stall in the comparator bench
---------------------------------

The comparator's offset search stopped with "timestep too small" about 7 ns
after clk rises, at p1 rising, on nodes that changed from run to run (a1,
clk_b, en, g1). It is the event of note 1.5. Its bench now reads the first
free decision at 1.6 us as a fall of q from the preset, because the preset
is released after p1 rises and the SR latch no longer takes the decision
made under reset, and q_preset_ok also checks that q still holds the preset
after the release.

4.9 ib_smp compliance
---------------------

The 0.3 V compliance of the old comment was a nominal figure. Measured, the
output stays within 2 % of its current down to about 0.165 V at ss, so the
sampler's port at 0.343 V keeps 0.178 V of margin there and at least
0.178 V at every corner and crossing. The output stage was kept.

4.10 OTA bias and slew
----------------------

The OTA outputs of the bias cell are 1.1 times m1, which raised the slew at
ss from 38.3 V/us to 41.3 V/us (ota_settle of the first cut). The DC gain at
ff falls by about 1.5 dB for each 10 % of current, and 1.1 keeps 2.5 dB of
gain margin at ff.

4.11 Initial operating point with the static flip-flops
-------------------------------------------------------

After the static reset flip-flops were merged, the .ci/run of a clean clone
found no initial operating point for the switch bench at tt and at six of
its ten mismatch samples, the resonator at tt and ota_ac at ss ("Transient
op failed", node vcm). Those benches then set rshunt of their own. They no
longer do: the flip-flops are set while rst is high (note 4.6), and both
configurations give every node one shunt conductance in their spice
options, for the Cs1, Cg and CMFB plates and the doubler's flying nodes,
which touch only capacitors, gates and junctions while en is low. 1 nS
lowered the doubler output by 11 mV and moved the held OTA outputs by
12 mV, and 1 pS left the switch bench at ss without an operating point short
of the transient fallback, so the shunt is 10 pS. At 100 pS mismatch sample
1 of the switch bench fell back to a transient operating point. The whole
modulator at ss finds its point at 10 pS with the tolerances of its bench,
and found none at reltol = 1e-4.

4.12 Feedback on the delay ramps
--------------------------------

A PMOS onto s1 and an NMOS onto d1, which snapped the ramps once the
following inverter began to switch, raised the Newton iterations of 40
cycles at tt from 48,619 to 65,021 without cutting timepoints (clock
generator on its bench loads). They were removed.

4.13 Operating points at ss, and benches that power up
-------------------------------------------------------

The clean-clone .ci/run of df2c586 ended SIGNOFF FAIL because the modulator
bench at ss (-40 C, 1.08 V) found no initial operating point at its
reltol = 1e-4: gmin stepping, source stepping and ngspice's transient
operating point all failed, the last with NaN on every node. Operating-point
decks of the same circuit (trial decks outside the project, .op only) showed:

.. list-table::
   :header-rows: 1

   * - Trial at ss, dc = -0.5 unless named
     - Result
   * - reltol = 1e-4, dc = -0.5, 0 and +0.5
     - no point
   * - reltol = 1e-3, 5e-4
     - found by source stepping
   * - reltol = 2e-4, dc = -0.5, 0 and +0.5
     - found by source stepping at -0.5 and 0, none at +0.5
   * - reltol = 1e-4 with a shunt of 100 pS or 1 nS
     - found by source stepping
   * - reltol = 1e-4 with a shunt of 1 pS
     - no point
   * - reltol = 1e-4 with abstol = 1e-11, abstol = 1e-10 or vntol = 1e-5
     - found by source stepping
   * - reltol = 1e-4 with itl1 = 1000, gminsteps = 100, srcsteps = 100,
       gmin = 1e-11, or the comparator's latch held in reset
     - no point
   * - ss models at 27 C and 1.08 V
     - no point; tt and ff find it by gmin stepping

Gmin stepping failed in every trial at ss. The clock generator alone, with
en low, clk low and rst high, fails it too. Leaving out any one of eleven of
its PMOS devices (xa1p, xa2p, xd2p, xg1p2, xg2p2, xs1p, xs2p, xp1dp2,
xp1dbp, xp2dbp, xcp), most of them off, lets it pass, while ideal resistors
in place of rppd, the clock generator without its latches or its gate
capacitors, or a shunt of 10 nS do not, so no one device or node is the
cause. Each leaf of the modulator, with its ports held at the levels of the
point that reltol = 1e-3 found, finds its own point. In that point the OTA
interiors and outputs, the Cs1, Cs2, Cg and CMFB plates and the doubler's
vdbl, fa and fb sit at levels that no device sets while en is low, so the
powered, disabled circuit has no operating point that is well posed.

The modulator benches and ota_stb therefore start unpowered: the supply, the
references and the input rise from 0 V in the first 100 ns, so the
operating point is the circuit at 0 V with every capacitor discharged, as a
chip is at power-on, and the run then powers it up. ota_stb had fallen back
to ngspice's transient operating point at ff in the same CI run; with the
ramp it finds every point by gmin stepping. Its clock and hold levels were
read from v(vdd) at time 0, which the ramp made 0 V, so a first trial held
the clocks low and printed phase margins 10 to 35 degrees off; the level is
now read at the end of the transient. In the clean-clone CI run of
4abe66b, with en rising with the supply, the OTAs at ss had not settled by
the holds (s1p and s1n 83 mV apart at the end of p1) and the loop-gain
measures found nothing, since the bench's initial conditions on the
summing, CMFB and bias nodes were imposed on the unpowered circuit. Without
those initial conditions ss passed but ff stopped with a timestep too small
at 801 ns on p1. With en rising at 151 ns, once the supply is up, every
operating point is found by gmin stepping at tt, ss and ff, the settled
summing nodes at ss agree within 1 uV, and the worst phase margins are
72.97, 67.92 and 73.04 degrees (CMFB loop 65.50, 66.47 and 65.00 degrees)
against 72.97, 68.0 and 73.05 degrees (65.50, 66.5 and 64.99) before
(signoff sim of ota_stb at each corner). The other benches still start
from a powered operating point, which each found directly or by gmin or
source stepping at every corner in the clean-clone CI run of 4abe66b.

With the power-up, a shunt ten times smaller than the configuration's
(1 pS, a copy of the configuration outside the project) left the modulator
bench at tt, dc = 0 at the same bitstream mean (0), mean difference (0) and
power (0.3664 mW), and moved the dout margin from 198.57 ns to 198.56 ns
(signoff sim). The fitted comparator offset went from +0.125 mV to
-0.125 mV, one step of the comparator bench's search. The switch bench at
tt gave -124.65 dB of THD, 1.7511 kohm and a lowest doubler output of
2.1005 V at 1 pS, against -125.60 dB, 1.75103 kohm and 2.09977 V at 10 pS
in the clean-clone CI run of 4abe66b: the THD moved by 1 dB at the
numerical floor of the bench's reltol = 5e-4 (note 2.5), the other figures
in their last digit.

5 Model, controller and run time
================================

5.1 Static distortion read as raw error
---------------------------------------

The first model fit took the second column of the static switch record as
the sampled output, while the bench writes the error in uV there. The fit
then gave HD3 of -71 dB at the slow tone and a model SNDR of 67.9 dB at tt.
spectrum.py now reads the record once (read_static_transfer) for both the
static THD and the fit, and the fitted HD3 at the slow tone is -117 dB at tt.

5.2 Extracted fingers
---------------------

Magic writes every finger of the 40-finger switches as a device of its own,
so the extracted sampler held 112 MOS instances against 32 in the schematic.
The modulator bench at tt and dc = +0.5 took 2,072 CPU seconds on that
netlist and 1,543 s with the fingers merged back (layout/merge_fingers.py,
the same 226,000 timepoints and 803,000 iterations), so the modulator's
configuration signs off on the merged extraction, which signoff matches
against the schematic as it does Magic's.

5.3 Step control at the clock edges
-----------------------------------

About 70 % of the modulator bench's timepoints lie in the 20 ns after each
clk edge, where the clock generator, the doubler and the latch all switch
(tt, dc = +0.5, 615 timepoints a cycle). Three changes of the step control
were run against the stall of note 1.4 at tt and dc = +0.5, each with the
merged sampler: itl4 = 100 at the default reltol stopped with a timestep too
small at 14.9 us (node vcm), and trtol = 70 and trtol = 35 at reltol = 1e-4,
which loosen only the truncation error, stopped at 20.9 us and 21.3 us
(node vcm). A 5 ns time-step limit instead of 2 ns ran through, with 9 % fewer
timepoints. The stall therefore follows the size of the steps taken across
the edges rather than the Newton tolerance, and reltol = 1e-4 with the
default trtol stays.

5.4 Controller in the loop
--------------------------

The modulator bench with the controller in d_cosim took 1,035 timepoints a
cycle against 615 with en and rst from sources (tt, dc = +0.5, the first
10 us, reltol = 1e-4). ngspice cuts trtol from 7 to 1 for the whole circuit
when the deck holds any A device, and says so in its log, which is why an
adc_bridge or a d_osc alone cost as much as the whole controller. With
`set xtrtol=7` before the run, modulator_ctrl takes 146,443 Newton
iterations and 40,561 timepoints at tt for 20.4 us against 145,153 and
40,354 for the same deck with en and rst from sources (+0.9 %). The
256-cycle bench still drives en and rst from sources with the controller's
timing.

5.5 First free bit
------------------

The comparator preset was released at a clk rising edge, and the SR latch
then took the decision that the regenerative latch held from the falling
edge before, made on x2 = 0, so the first free bit reached dout 1.3 ns after
that rising edge (tt). The preset is now released only after p1 has risen
and reset the regenerative latch (note 4.6), so the first free decision is
taken at the next p1 falling edge on x2 = -a2 and every dout edge lies about
200 ns from a registering edge (row dout_margin). The controller launches
en and rst on the falling clk edge, half a period before the edge that
samples them, where the rising-edge launch reached the clock generator's
flip-flops about 0.3 ns after the sampling edge.

5.6 Operating points with the merged extraction
-----------------------------------------------

The clean-clone CI with the merged extraction found no initial operating
point for ota_stb at tt, for ota_noise at ss (inside the model bench) and
for mismatch sample 10 of the switch bench ("Transient op failed", node
vcm), all of which converged on Magic's own extraction. ota_stb and
ota_noise now set rshunt = 1e10 as ota_ac does, and the switch bench 1e9,
because 1e10 with a larger itl1 and itl6 failed 8 of the 10 samples. signoff
sim then found every point: ota_stb and ota_noise at tt, ss and ff, and the
switch at tt, ss and ff and at its 10 samples (-127.9 dB to -112.7 dB).
Those per-bench shunts have since given way to the one shunt of note 4.11.

5.7 Cost of the block benches
-----------------------------

The switch bench takes about 287 accepted and 103 rejected timepoints a
cycle at about 4.3 iterations each (230,000 iterations at tt), 206 of them
in the 15 ns after each clk edge. Looser settings spoiled the THD of the
mismatch samples (sample 2 went from -113 dB to between -80 dB and -108 dB
with trtol 14 to 25 or trap integration) or stalled, so the bench keeps
reltol = 5e-4 and misses half its iterations (switch_cpu in
signoff/pending). Read 1 ns before p2 rather than on the p2 edge, the held
charge is flat within 3 uV, where a read on the edge jumped by about 80 uV
at looser tolerances. ota_settle now takes its short-phase packets and its
settled values from one run (12.6 CPU s instead of 23.2 at tt), and the
resonator, OTA, bias and comparator decks have the step caps that their
figures need, stated in each deck.

