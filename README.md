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
| levelgate_sampler | circuits/levelgate_sampler.spice | both compensated switches with MD, hv current sources and references, the doubler, Cs1 |
| levelgate_ota | circuits/levelgate_ota.spice | folded-cascode OTA, NMOS input, dynamic switched-capacitor CMFB (used twice) |
| levelgate_comparator | circuits/levelgate_comparator.spice | preamplifier, regenerative latch, SR latch with preset |
| levelgate_clockgen | circuits/levelgate_clockgen.spice | non-overlapping two-phase clock with delayed phases, reset timing |
| levelgate_bias | circuits/levelgate_bias.spice | self-biased constant-gm reference with start-up and enable |
| levelgate_integrator1 | circuits/levelgate_integrator1.spice | sampler, OTA, Ci1, bottom-plate and DAC switches, resonator, reset |
| levelgate_integrator2 | circuits/levelgate_integrator2.spice | OTA, Cs2, Cdac2, Ci2, switches, reset |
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
| rst | in | high shorts Ci1 and Ci2 and presets the comparator to q = 1, released one clock later for the comparator |
| dout | out | bitstream, read on the rising edge of clk |

## 2 Results

RESULTS_TABLE

## 3 Setting up

Two commands set up a fresh machine, run the whole modulator on transistors at
the typical corner and run the tests:

```
make modulator CORNER=tt
make test
```

Both install what they need first (Debian's libopenblas-dev, then a virtual
environment in .venv from requirements.txt). The sign-off command `signoff`
and ngspice with the IHP SG13G2 kit under PDK_ROOT are required tools and are
not installed by the project. Only a last line of `SIGNOFF PASS` from
`signoff run` means that the design is signed off; `SIGNOFF OPEN` means that
everything that failed stands in signoff/pending.

CI runs `.ci/run`, which installs the Debian packages and calls the test
command `make ci`: pytest, then `signoff run` on every configuration in
signoff/, then it prints signoff/pending.

## 4 Make targets

The targets are listed below. CORNER is tt, ss or ff (default tt).

| Target | Runs |
|---|---|
| make switch CORNER=ss | the compensated switch pair into Cs1, 0.6 Vpp differential at 19.53 kHz, 128 coherent samples, prints thd_db |
| make opamp | ota_ac, ota_stb and ota_cm at CORNER, and ota_settle at ss |
| make modulator CORNER=ff | the whole modulator on transistors for 256 cycles at DC inputs of -0.5, 0 and +0.5 of full scale |
| make bias, make comparator, make clockgen | the block benches at CORNER |
| make test | the pytest tests of the measurement code |
| make ci | what CI runs |
| make budget, make datasheet | not built yet (signoff/pending); they exit with an error |

## 5 Layout of the project

| Path | Contents |
|---|---|
| circuits/ | one hand-written ngspice subcircuit a block |
| benches/ | plain ngspice decks, one a bench |
| analysis/ | measurement code: spectrum (FFT, THD, SNDR, decimation) and bitstream mean and power |
| tests/ | pytest tests of analysis/ on synthetic records |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
