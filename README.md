# levelgate

levelgate is a second-order, single-bit, fully differential switched-capacitor
delta-sigma modulator IP for the audio codec of a communication transceiver.
It is built on IHP SG13G2 at 1.2 V (1.08 V to 1.32 V, -40 C to 85 C), samples
at 2.5 MHz and serves a 20 kHz band, where its SNDR is specified at 70 dB or
more at -6 dBFS. Its input sampling switches are body-effect compensated: a
diode-connected device MD, matched to the switch and fed 1 uA from a current
source on an on-chip voltage doubler, rides on the switch source, so the
switch overdrive and on-resistance do not depend on the input to first order.

## 1 Block diagram

The loop is a Boser-Wooley chain of two delaying integrators with a small
resonator feedback from the second integrator into the first.

```
            vrefp/vrefn (DAC, p2d)          vrefp/vrefn (DAC, p2d)
                   |                                 |
 vinp/vinn --[sampler: compensated SW, MD, ]--[OTA1, Ci1 4 pF]--x1--[Cs2 0.5 pF, Cdac2, OTA2, Ci2 1 pF]--x2--[comparator]--q--[DAC drive]
             [ doubler, Cs1 1 pF           ]       ^                                                    |                     |
                                                   +------------------ Cg 6.7 fF (resonator, -g x2) ----+                     +--[driver]-- dout
 clk, en, rst --[clock generator: p1 p1d p2 p2d, rsti, rstc]      bias cell (constant gm, rsil) --> OTAs, comparator, sampler
```

| Block | File | Function |
|---|---|---|
| levelgate_sampler | circuits/levelgate_sampler.spice, layout/levelgate_sampler.tcl | both compensated switches with MD, hv current sources and references, the doubler, Cs1 in common centroid; drawn |
| levelgate_ota | circuits/levelgate_ota.spice | folded-cascode OTA, NMOS input, dynamic switched-capacitor CMFB (used twice) |
| levelgate_network1 | circuits/levelgate_network1.spice | Ci1, the Cs1 bottom-plate and DAC switches, resonator Cg, reset |
| levelgate_network2 | circuits/levelgate_network2.spice | Cs2, Cdac2, Ci2 and their switches, reset |
| levelgate_comparator | circuits/levelgate_comparator.spice | preamplifier, regenerative latch, SR latch with preset |
| levelgate_clockgen | circuits/levelgate_clockgen.spice | non-overlapping two-phase clock with delayed phases, synchronised reset release |
| levelgate_bias | circuits/levelgate_bias.spice | self-biased constant-gm reference with start-up and enable |
| levelgate_integrator1 | circuits/levelgate_integrator1.spice | level: sampler, network1 and one OTA |
| levelgate_integrator2 | circuits/levelgate_integrator2.spice | level: network2 and one OTA |
| levelgate_modulator | circuits/levelgate_modulator.spice | top level: integrators, comparator, DAC drive, clocks, bias, output driver |
| levelgate_ctrl | rtl/levelgate_ctrl.sv, flow/ | SystemVerilog controller: enable synchroniser, reset sequencer, output register, overload flag |

The top-level ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vinp, vinn | in | input around vcm, full scale 0.6 V differential peak |
| vrefp, vrefn | in | vcm + 0.3 V and vcm - 0.3 V |
| vcm | in | common-mode reference, vdd / 2 |
| clk | in | 2.5 MHz master clock, 50 % duty |
| en | in | high for operation; low stops the bias, the doubler and the clocks |
| rst | in | high shorts Ci1 and Ci2 and presets the comparator to q = 1; the integrators leave reset at the first clk rising edge after rst falls (rsti falls about 4 ns after it), and the comparator's preset once p1 has risen one clock later |
| dout | out | bitstream, read on the rising edge of clk |

The controller levelgate_ctrl sits between the system and the ports en and
rst. It synchronises enable to clk in two flip-flops, and en and rst are
launched on falling edges of clk, half a period before the rising edge on
which the clock generator samples them. en rises on the falling edge after
the third rising edge after enable rises. rst is high while en is low and
falls 16 cycles after en rises (6.4 us), so that the bias, the doubler and
the common-mode loops settle, and dvalid follows two rising edges later. dout
registers the modulator's bit on every rising edge of clk, and ovl is
asserted on the 32nd equal bit and released on the first differing bit, with
its counter cleared while rst is high. arst_n forces every output low at
once. Its ports are listed below.

| Port | Direction | Function |
|---|---|---|
| clk | in | 2.5 MHz master clock |
| arst_n | in | asynchronous reset, active low |
| enable | in | enable request, asynchronous to clk |
| bit_in | in | the modulator's dout |
| en | out | modulator enable |
| rst | out | modulator reset |
| dout | out | registered bitstream |
| dvalid | out | high while dout is valid |
| ovl | out | high after 32 equal bits |

The behavioural model (model/levelgate_model.py) is the loop of the
architecture with finite-gain leakage, slew-limited and linear settling,
kT/C noise, OTA noise (an estimate from .noise), the sampler's distortion
with its dependence on tone frequency, the offsets and the resonator's g.
The model and modulator benches fit it to the block benches of their corner
(model/fit.py) through signoff's header and netlist. The modulator bench
(model/modulator.py) runs the transistor modulator at one DC input and
prints the bitstream mean and its error, the power, the least time between a
dout edge and a clk rising edge, the model's mean over the same reads and
their difference, and the transient's Newton iterations and timepoints.
The modulator benches and ota_stb raise the supply, the references and the
input from 0 V in their first 100 ns, so each run starts from the unpowered
circuit, because the powered circuit with en low has no well-posed
operating point at ss (design note 4.13).

## 2 Results

The sampler is drawn (layout/levelgate_sampler.tcl) and every bench that
holds it, the switch, OTA and modulator benches among them, simulates its
capacitance-only extraction. The other blocks are schematic with estimated
wire loads. The drawn sampler is signed off on its own in
signoff/levelgate_sampler.toml with zero DRC errors, an LVS match and
39,689 um2 of area; in the same CI run its thd_extracted was
-126.8 dB, -125.8 dB and -114.3 dB at tt, ss and ff.

The rows below come from the `.ci/run` of a clean clone of commit 4fcad2f
with an empty HOME (build/signoff/levelgate and build/signoff/levelgate_sampler,
91 minutes on 8 cores and 494 CPU minutes), which ended SIGNOFF PASS for both configurations.
The full table with every row and its tag is doc/datasheet.md, generated from
that run; its switch_ron curves come from `signoff sim` runs on a clone of
4abe66b, whose circuits and switch_ron bench are those of 4fcad2f.

| Row | Limit | tt | ss | ff | Netlist |
|---|---|---|---|---|---|
| Sampled THD | <= -76 dB | -126.8 dB | -125.8 dB | -114.3 dB | extracted sampler |
| Sampled THD, 10 mismatch samples at tt | <= -76 dB | -126.0 dB to -117.9 dB |  |  | extracted sampler |
| OTA DC gain, worst configuration | >= 50 dB | 54.6 dB | 54.2 dB | 52.5 dB | schematic OTA, extracted sampler |
| OTA phase margin, worst configuration | >= 60 deg | 73.0 deg | 67.9 deg | 73.0 deg | schematic OTA, extracted sampler |
| CMFB loop phase margin, worst configuration | >= 45 deg | 65.5 deg | 66.5 deg | 65.0 deg | schematic OTA, extracted sampler |
| Output common mode 5 us after enable | <= 20 mV | 3.4 mV | 1.5 mV | 3.0 mV | schematic |
| Bias start-up to 2 % | <= 2 us | 0.12 us | 0.15 us | 0.14 us | schematic |
| Bitstream mean error, dc = -0.5, 0, +0.5 | <= 0.02 | 0.007812, 0, 0.007812 | 0, 0, 0.007812 | 0.007812, 0, 0.007812 | extracted sampler |
| Analog power | <= 0.8 mW | 0.366 mW |  |  | extracted sampler |
| SNDR at -6 dBFS, worst of five tones | >= 70 dB | 71.5 dB | 71.8 dB | 71.4 dB | model |
| Model against transistor means, dc = -0.5, 0, +0.5 | <= 0.015 | 0.007812, 0, 0 | 0.007812, 0, 0 | 0, 0, 0 | model, extracted sampler |
| Controller self-checking testbench | 0 failures | 0 |  |  | RTL |
| Controller outputs unknown after reset | 0 | 0 |  |  | RTL |
| Controller setup slack, slow and fast, 5 % derate | >= 0 ns | 99.29 ns, 99.70 ns |  |  | routed layout |
| Controller hold slack, slow and fast, 5 % derate | >= 0 ns | 0.292 ns, 0.124 ns |  |  | routed layout |
| Controller routing and antenna violations | 0 | 0 |  |  | routed layout |
| Resonator gain g (project row) | 1.43e-3 to 1.93e-3 | 1.679e-3 | 1.665e-3 | 1.694e-3 | extracted sampler |
| Controller in the loop: en, rst, dvalid edges and register reads (project rows) | 3, 16, 2 and 0 | 3, 16, 2, 0 | 3, 16, 2, 0 | 3, 16, 2, 0 | extracted sampler, controller in d_cosim |
| dout edge to clk rising edge, least over the 256 reads (project row) | >= 100 ns | 198.5 ns | 196.0 ns | 199.0 ns | extracted sampler |
| p1d delay, -40 C and 85 C, 1.08 V and 1.32 V (project row) | 2 ns to 4 ns | 2.63 to 3.17 ns | 2.92 to 3.66 ns | 2.41 to 2.73 ns | schematic |
| Non-overlap, same points (project row) | 1.5 ns to 12 ns, 3 ns to 8 ns at tt | 3.68 to 6.52 ns | 4.44 to 8.42 ns | 2.98 to 5.08 ns | schematic |
| Shortest phase, same points (project row) | >= 185 ns | 190.4 ns | 188.0 ns | 192.2 ns | schematic |
| Reset release cycles, rst 0.3 ns, 350 ns, 395 ns after clk rises (project rows) | exactly 1 | 1 | 1 | 1 | schematic |
| Preset release after p1 rises, same points as p1d (project row) | >= 0 ns | 0.46 ns | 0.57 ns | 0.35 ns | schematic |
| ib_smp compliance margin (project row) | >= 0.1 V | 0.225 V | 0.177 V | 0.267 V | schematic |

The planted faults were all caught in that run: fault_model_circuit (Cg
sampled across x2, doubled g) by resonator_g, fault_logic (reset count one
short) by logic_bench, fault_layout by LVS and fault_switch by
thd_extracted.

Other block figures, printed by the same runs, are listed below. They have no
rows of their own. Noise figures are estimates from .noise.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Doubler output at the sampling instants, lowest | 2.10 V | 1.91 V | 2.24 V | switch |
| Doubler output 8 cycles after en | 2.07 V | 1.88 V | 2.21 V | switch |
| Switch on-resistance 130 ns into p1 at vcm + 0.15 V | 1.75 kohm | 2.13 kohm | 1.47 kohm | switch |
| Sampled THD at 16 held inputs, for slow tones | -110.8 dB | | | switch_static (schematic sampler) |
| OTA slew rate, differential | | 40.9 V/us | | ota_settle |
| OTA white noise, input-referred, estimate | 11.3 nV/rtHz | 10.1 nV/rtHz | 12.0 nV/rtHz | ota_noise (before the bias change) |
| Analog power at dc = 0 | | 0.268 mW | 0.539 mW | modulator |

The crossings of the supply, temperature and passive ranges are in
doc/crossings.rst, the offsets in doc/offsets.rst, the layout picture in
doc/levelgate_sampler_layout.png. The routed controller from `make flow` is
drawn in doc/levelgate_ctrl_layout.png.

## 3 Setting up

Two commands set up a fresh machine, draw the sampler, run the whole
modulator on transistors at the typical corner and run the tests:

```
make modulator CORNER=tt
make test
```

Both install what they need first (Debian's libopenblas-dev, then a virtual
environment in .venv from requirements.txt). On a fresh clone of ff8544e
with an empty HOME, `make modulator CORNER=tt` made the virtual environment,
drew and extracted the sampler and ran the three DC inputs to their end in
1,672 s of wall time and 4,741 s of CPU time (4,722 s user, 19 s system),
and printed the bitstream means -0.49219, 0 and +0.49219. libopenblas-dev
was already installed on that machine, and up to five simulations of other
runs shared its 8 cores meanwhile. `make test` then passed its 211 tests. The sign-off command `signoff`,
ngspice and Magic with the IHP SG13G2 kit under PDK_ROOT are required tools
and are not installed by the project, as are OpenROAD and
OpenROAD-flow-scripts at FLOW_HOME for the controller's flow. Only a last
line of `SIGNOFF PASS` from `signoff run` means that the design is signed
off; `SIGNOFF OPEN` means that everything that failed stands in
signoff/pending.

CI runs `.ci/run` (also `make ci`). It installs the Debian packages, runs the
test command `make test`, draws the sampler (`make layout`), then runs
`signoff run` on every configuration in signoff/ and prints signoff/pending.
It fails on a failed test or on SIGNOFF FAIL. The clean-clone `.ci/run` of
4fcad2f with an empty HOME took 5467 s (91 minutes) of wall time and
494 CPU minutes (user plus system time of the script and its children,
from `time` around it) on 8 cores, against the aim of 30 minutes and 200 CPU
minutes (ci_time in signoff/pending). Two simulations for the datasheet
shared the cores during its first 15 minutes.

## 4 Make targets

The targets are listed below. CORNER is tt, ss or ff (default tt).

| Target | Runs |
|---|---|
| make layout | the Magic script of the sampler, writes build/layout/levelgate_sampler.gds |
| make extracted | the sampler's extraction with each device's fingers merged, build/merged/levelgate_sampler.spice, which the modulator's configuration simulates |
| make switch CORNER=ss | the compensated switch pair into the real first integrator, 0.6 Vpp differential at 19.53 kHz, 128 coherent samples, prints thd_db; then the static transfer at 16 held inputs (thd_static_db, which stands for slow tones) |
| make opamp | ota_ac, ota_stb, ota_cm and ota_noise at CORNER, and ota_settle at ss |
| make modulator CORNER=ff | the modulator bench at DC inputs of -0.5, 0 and +0.5 of full scale, three runs side by side: each bitstream mean, its error, the power, the dout margin and the model's difference |
| make bias, make comparator, make clockgen | the block benches at CORNER |
| make crossings | the shortest bench of each block and the modulator at dc = 0 at six crossings of the ranges, outside CI; writes doc/crossings.rst |
| make offsets | the comparator and OTA input offsets over 10 fixed-seed samples at tt |
| make flow | the stock OpenROAD flow of the controller into build/flow, then its setup and hold slack at the slow and fast corners and the routing violations |
| make reset_phase | the modulator bench at tt and dc = 0 with rst falling 0.3 ns after clk rises and 150 ns after it falls, in place of the controller's launch after a falling edge, outside CI |
| make logic | the controller's self-checking testbench and its reset test in Icarus (failures, unknown_outputs) |
| make test | the pytest tests of the measurement code, the model, the controller benches and the generators |
| make ci | .ci/run, what CI runs |
| make budget CORNER=ff | the model bench at CORNER (block benches, fit, SNDR), then the SNDR with every effect and with each effect alone (quantisation, kT/C, OTA noise, distortion, settling and leakage, offset) |
| make datasheet | the switch_ron bench (RON of the compensated and a plain switch against the input level) at tt, ss and ff, extracted and schematic, then doc/datasheet.py, which writes doc/datasheet.md and its figures from the last `signoff run` of both configurations; it stops when either values.csv is missing |

## 5 Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written ngspice subcircuit a block |
| layout/ | the Magic Tcl script of the sampler, the finger merger of its extraction and the script that draws the layout pictures |
| rtl/ | the controller in SystemVerilog and its d_cosim wrapper |
| model/ | the behavioural model, its fit to the block benches, and the model and agreement benches |
| flow/ | the OpenROAD flow of the controller: design configuration, constraints, run script and slack readout |
| benches/ | plain ngspice decks, one a bench |
| analysis/ | measurement code: spectrum (FFT, THD, harmonics, static THD, SNDR, decimation), bitstream mean and power, controller figures |
| crossings/ | configuration of the crossing corners (kept out of CI) and the script that writes their table |
| tests/ | pytest tests on synthetic records and known answers, the controller's Icarus testbenches (tests/logic/), test inputs (tests/cases/) and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes, crossings and offsets results, layout pictures, and the datasheet generator |
