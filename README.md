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

The top-level ports are listed below.

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.08 V to 1.32 V |
| vinp, vinn | in | input around vcm, full scale 0.6 V differential peak |
| vrefp, vrefn | in | vcm + 0.3 V and vcm - 0.3 V |
| vcm | in | common-mode reference, vdd / 2 |
| clk | in | 2.5 MHz master clock, 50 % duty |
| en | in | high for operation; low stops the bias, the doubler and the clocks |
| rst | in | high shorts Ci1 and Ci2 and presets the comparator to q = 1; the integrators leave reset at the first clk rising edge after rst falls and the comparator one clock later |
| dout | out | bitstream, read on the rising edge of clk |

## 2 Results

Every figure below is from the schematic (no block is drawn yet). The rows
were measured by `make ci` (`signoff run signoff/levelgate.toml`, whose
table is left in build/signoff/levelgate/spec/table.md) on this revision,
and the other figures by `signoff sim signoff/levelgate.toml BENCH --corner C`. The model rows (SNDR, agreement) and the logic rows
are not built yet and stand in signoff/pending.

| Row | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Sampled THD | <= -76 dB | -127.5 dB | -121.4 dB | -110.6 dB | switch |
| Sampled THD, 10 mismatch samples at tt | <= -76 dB | -117.4 dB to -99.9 dB | | | switch --samples 10 |
| OTA DC gain, integrator load, worst configuration | >= 50 dB | 55.6 dB | 55.0 dB | 54.0 dB | ota_ac |
| OTA phase margin, worst of four configurations | >= 60 deg | 72.5 deg | 68.1 deg | 71.9 deg | ota_stb |
| CMFB loop phase margin, worst configuration | >= 45 deg | 67.0 deg | 66.9 deg | 67.1 deg | ota_stb |
| Output common mode 5 us after enable | <= 20 mV | 3.7 mV | 1.6 mV | 3.6 mV | ota_cm |
| Bias start-up to 2 % | <= 2 us | 0.12 us | 0.16 us | 0.14 us | bias |
| Bitstream mean error, dc = -0.5, 0, +0.5 | <= 0.02 | 0.0078, 0, 0 | 0.0078, 0, 0.0078 | 0.0078, 0, 0.0078 | modulator |
| Analog power | <= 0.8 mW | 0.334 mW | 0.244 mW | 0.493 mW | modulator |
| Resonator gain g (project row) | 1.43e-3 to 1.93e-3 | 1.679e-3 | 1.665e-3 | 1.692e-3 | resonator |

Other block figures, printed by the same benches, are listed below. They have
no rows of their own.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Doubler output at the sampling instants, lowest | 2.17 V | 1.95 V | 2.39 V | switch |
| Doubler output 8 cycles after en | 2.13 V | 1.91 V | 2.34 V | switch |
| Switch on-resistance at vcm + 0.15 V | 1.75 kohm | 1.61 kohm | 1.82 kohm | switch |
| OTA residual after the worst packet, 12 ns non-overlap | | 4.4e-7 | | ota_settle |
| OTA slew rate, differential | | 38.3 V/us | | ota_settle |
| Comparator resolution time for 1 mV | 1.20 ns | 3.38 ns | 0.72 ns | comparator |
| Clock non-overlap, smaller of the two | 5.44 ns | 8.08 ns | 4.18 ns | clockgen |

## 3 Setting up

Two commands set up a fresh machine, draw the sampler, run the whole
modulator on transistors at the typical corner and run the tests:

```
make modulator CORNER=tt
make test
```

Both install what they need first (Debian's libopenblas-dev, then a virtual
environment in .venv from requirements.txt). The sign-off command `signoff`,
ngspice and Magic with the IHP SG13G2 kit under PDK_ROOT are required tools
and are not installed by the project. Only a last line of `SIGNOFF PASS` from
`signoff run` means that the design is signed off; `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending.

CI runs `.ci/run` (also `make ci`). It installs the Debian packages, runs the
test command `make test`, draws the sampler (`make layout`), then runs
`signoff run` on every configuration in signoff/ and prints signoff/pending.
It fails on a failed test or on SIGNOFF FAIL.

## 4 Make targets

The targets are listed below. CORNER is tt, ss or ff (default tt).

| Target | Runs |
|---|---|
| make layout | the Magic script of the sampler, writes build/layout/levelgate_sampler.gds |
| make switch CORNER=ss | the compensated switch pair into the real first integrator, 0.6 Vpp differential at 19.53 kHz, 128 coherent samples, prints thd_db; then the static transfer at 16 held inputs (thd_static_db, which stands for slow tones) |
| make opamp | ota_ac, ota_stb, ota_cm and ota_noise at CORNER, and ota_settle at ss |
| make modulator CORNER=ff | the whole modulator on transistors for 256 cycles at DC inputs of -0.5, 0 and +0.5 of full scale |
| make bias, make comparator, make clockgen | the block benches at CORNER |
| make crossings | the shortest bench of each block and the modulator at dc = 0 at six crossings of the ranges, outside CI; writes doc/crossings.rst |
| make offsets | the comparator and OTA input offsets over 10 fixed-seed samples at tt |
| make test | the pytest tests of the measurement code |
| make ci | .ci/run, what CI runs |
| make budget, make datasheet | not built yet (signoff/pending); they exit with an error |

## 5 Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written ngspice subcircuit a block |
| layout/ | the Magic Tcl script of the sampler and the script that draws its picture |
| benches/ | plain ngspice decks, one a bench |
| analysis/ | measurement code: spectrum (FFT, THD, static THD, SNDR, decimation) and bitstream mean and power |
| crossings/ | configuration of the crossing corners (kept out of CI) and the script that writes their table |
| tests/ | pytest tests of analysis/ and crossings/ on synthetic records, and the planted faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | design review table, design notes, crossings and offsets results, layout picture |
