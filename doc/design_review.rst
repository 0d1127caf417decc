=============================
levelgate design review table
=============================

1 Scope
=======

The plan was reviewed before any design work by reviewers who had no part in
it and worked concrete cases through it. A second reading of the plan and the
specification added the case of the resonator in the circuit (R1). Each case
that held for the plan is listed below with its fix and the run or test that
covers it. "Not yet covered" means that the part holding the fix is still on
signoff/pending.

2 Findings
==========

The table gives every finding with its severity, its fix, and its coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 0
     - With both NTF zeros at DC the ideal loop reaches only 69.3 dB to
       70.1 dB SQNR at -6 dBFS and OSR 62.5, so the 70 dB row fails before
       any circuit noise.
     - blocker
     - A resonator capacitor Cg from x2 into stage 1 places the zeros at
       11.5 kHz (g = 1.68e-3), for 72.8 dB to 73.7 dB. The 74 dB stretch row
       lies above this limit.
     - The spectrum test on a pydsm bitstream of the resonator loop
       (73.0 dB at 1 kHz). Not yet covered: the model bench with the
       resonator on and off.
   * - 1
     - An unwindowed FFT of a coherent single-bit stream reads about 3 dB
       low, because out-of-band noise leaks into the band.
     - major
     - Every bitstream record is windowed (Hann with the signal in 5 bins,
       or 4-term Blackman-Harris in 9).
     - tests/test_spectrum.py, pydsm bitstream case, which the unwindowed
       estimate fails by more than 2 dB.
   * - 2
     - The SNDR budget assumed -85 dBc of distortion while the switch row
       asks only -76 dB, and its noise figures were low.
     - major
     - Sampler target of -85 dB at typical and -82 dB at every corner and
       mismatch sample. Noise figures corrected to 79.3 dB thermal SNR.
     - switch bench at tt, ss, ff and 10 mismatch samples (rows thd,
       thd_mismatch). Not yet covered: the model's frequency-dependent
       switch distortion.
   * - 3
     - OTA1 sized for 10 MHz and 10 V/us leaves a slew-dependent residual
       of 1.8e-3 after a kicked packet.
     - major
     - Identical OTAs with at least 17 MHz at ss and 40 V/us differential,
       slewing and settling budgeted together.
     - ota_settle bench at ss with 12 ns non-overlap (make opamp).
   * - 4
     - The doubler with small capacitors collapses to 0.2 V to 1.2 V, and
       hv NMOS transfer devices keep only 0.13 V of overdrive at ss.
     - major
     - MD at 1 uA, 2 x 2.5 pF flying and 15 pF output, hv PMOS transfer
       devices.
     - switch bench prints vdbl_min_v and vdbl_8cycles_v at every corner.
   * - 5
     - During reset x2 is exactly 0, a symmetric latch stays undecided and q
       sits at mid-rail, half-opening both DAC switches.
     - blocker
     - rst presets the SR latch to q = 1, released one clock after the
       integrators, so the first free decision sees x2 = -a2. A mid-rail
       read of dout gives no figure.
     - modulator bench at dc = 0, -0.5, +0.5 with every read checked, and
       tests/test_bitstream.py. Not yet covered: the model's tie rule and
       first bit.
   * - 6
     - The dynamic CMFB leaves nodes without a DC path, so .op puts the
       output common mode 0.3 V off.
     - major
     - AC and stability benches settle in a clocked transient, then hold the
       CMFB and summing nodes through 1 GH paths.
     - ota_ac and ota_stb, which print the held and settled node voltages.
   * - 7
     - Uncharged CMFB capacitors leave the output common mode 63 mV off after
       the refreshes left once the bias has started.
     - major
     - Extra refresh capacitors switched in only while rst is high.
     - ota_cm bench from en = 0 with uncharged capacitors (row
       ota_cm_settling).
   * - 8
     - The lv sink that references the hv MD current source would sit near
       1.9 V, and SWSOA = 0 hides hv junction stress.
     - major
     - The reference devices are hv and live in the sampler, the bias cell
       hands over a current only. hv junctions are held to 3.0 V.
     - The switch bench at ff with SWSOA = 1 warns of drain-bulk above the
       kit's 1.6 V on the MD current sources (2.43 V), four level-shifter
       devices (2.6 V) and the reference cascode (1.61 V), all under the
       3.0 V project limit. Not yet covered: the modulator bench with
       SWSOA = 1.
   * - 9
     - A per-tone 0.3 dB match of the model against pydsm fails a correct
       model at 3 of 8 tones.
     - major
     - The ideal model is compared on in-band noise averaged over at least
       8 tones.
     - Not yet covered: the model is pending.
   * - R1
     - No bench checks the resonator in the circuit. Cg wired across x2
       doubles g, crossed outputs reverse its sign (about 65 dB), and the DC
       means hardly move, so every row passes while SNDR misses 70 dB.
     - major
     - Each side's Cg samples its own x2 against vcm and is dumped into the
       other side's summing node, so g = Cg / Ci1 with the right sign.
     - resonator bench at every corner: a forced x2 of +-0.3 V and the signed
       x1 step per cycle (project row resonator_g). Not yet covered: the
       model taking its g from this bench.
