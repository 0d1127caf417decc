=============================
levelgate design review table
=============================

1 Scope
=======

The plan was reviewed before any design work by reviewers who had no part in
it and worked concrete cases through it. A second reading of the plan and the
specification added the case of the resonator in the circuit (R1). The first
transistor cut was then reviewed by reading every netlist and bench and a
modulator run at ss and dc = +0.5 node by node (section 3). Each case that
held is listed with its fix and the run or test that covers it. "Not yet
covered" means that the part holding the fix is still on signoff/pending.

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
       (73.0 dB at 1 kHz), tests/test_model.py (the ideal loop with and
       without the resonator), and the model bench, which prints
       sndr_no_resonator_db beside sndr_db at every corner (68.5 dB against
       71.6 dB at tt, signoff sim of the model bench at tt, ss and ff).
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
       thd_mismatch). The model bench fits HD2 and HD3 from the 19.53 kHz
       record and from the static transfer, interpolates them at each tone
       and prints them beside the tone's SNDR.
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
     - modulator bench at dc = 0, -0.5, +0.5 with every read checked,
       tests/test_bitstream.py, the tie rule and forced first reads in
       tests/test_model.py, and the agreement bench, which starts the model
       from the same reset state and first bit.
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
     - The switch bench at ss and ff with a full-scale input and SWSOA = 1
       warns of drain-bulk above the kit's 1.6 V on the MD current sources
       and four level-shifter devices (medians 1.99 V at ss and 2.33 V at
       ff), under the 3.0 V project limit (design note 2.9). Not yet
       covered: the modulator with SWSOA = 1, whose runs did not finish.
   * - 9
     - A per-tone 0.3 dB match of the model against pydsm fails a correct
       model at 3 of 8 tones.
     - major
     - The ideal model is compared on in-band noise averaged over at least
       8 tones.
     - tests/test_model.py: in-band noise averaged over 16 tones at 2^17
       points against simulateDSM, 0.10 dB apart with the resonator and
       0.12 dB without, while single tones differ by up to 1.1 dB.
   * - R1
     - No bench checks the resonator in the circuit. Cg wired across x2
       doubles g, crossed outputs reverse its sign (about 65 dB), and the DC
       means hardly move, so every row passes while SNDR misses 70 dB.
     - major
     - Each side's Cg samples its own x2 against vcm and is dumped into the
       other side's summing node, so g = Cg / Ci1 with the right sign.
     - resonator bench at every corner: a forced x2 of +-0.3 V and the signed
       x1 step per cycle (project row resonator_g). The model takes its g
       from this bench, and fault_model_circuit (Cg sampled across x2p and
       x2n) must fail resonator_g.

3 Review of the first cut
=========================

The table gives every finding on the first cut with its fix and its
coverage.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - C1
     - rstc was rst or rst latched at the next clk rising edge, so rst
       falling 350 ns after clk rose released the preset 50 ns later and
       the first free decision saw x2 = 0, and rst registered on clk raced
       the dynamic master latch.
     - major
     - The clock generator samples rst at clk rising in two static
       flip-flops: the integrators leave reset at the first clk rising
       edge after rst falls and the preset one clock later.
     - clockgen rows reset_release_integrators and reset_release_comparator
       (rst 0.3 ns, 5 ns and 550 ns after clk rises, every corner), and
       make reset_phase (the modulator at tt, dc = 0, rst 0.3 ns after clk
       rises and 150 ns after it falls), which was taken out of CI for its
       CPU time.
   * - C2
     - No bench gave the OTA noise, the offsets, the distortion at an
       in-band tone or stage 2 settling, which the model must take from
       block runs.
     - major
     - ota_noise deck with held operating point, OTA offsets in ota_ac and
       the comparator offset in its bench, the static switch bench for slow
       tones, a stage 2 case in ota_settle.
     - Those benches at tt, ss and ff, make offsets (10 samples at tt),
       and the model and agreement benches, which run them at their corner
       and fit the model to them (model/fit.py).
   * - C3
     - The switch bench loaded Cs1 with bench copies of the stage 1
       switches and a bench current source, and the OTA benches carried
       copies of both networks with a stand-in for the compensated switch.
     - major
     - Each integrator is its OTA and a network leaf (levelgate_network1,
       levelgate_network2). The switch bench drives the real stage 1 with
       the bias cell, and the OTA benches hold the real networks, sampler,
       comparator and bias cell.
     - switch, switch_static and the OTA benches at tt, ss and ff.
   * - C4
     - The modulator bench stalled with a timestep too small at the default
       reltol and took about 17 CPU minutes a run at 1e-4.
     - major
     - The stall sits on the p1 edges. Three changes in the circuit and
       three diagnostic runs moved it but did not remove it (design note
       1.4), and three changes of the step control stalled too (design note
       5.3), so reltol = 1e-4 stays. The extraction is simulated with its
       fingers merged, 26 % less CPU time.
     - Not covered: listed as modulator_cpu and ci_time in signoff/pending.
   * - C5
     - The clock generator bench loaded p1 and p2 with 150 fF against about
       330 fF, and the bias bench held ib_smp near vdd - 0.6 V where the
       real port leaves 40 mV of compliance at ss.
     - minor
     - Every clock output is loaded with the devices that it drives, and
       the bias outputs with their real input branches, the sampler's
       through its hv cascode. The ib_smp port keeps at least 0.178 V of
       margin.
     - clockgen rows at every corner at both ends of temperature and
       supply, bias row bias_ib_smp_compliance, crossings table.
   * - C6
     - The plan held lv devices to 1.32 V against the kit's 1.6 V, so the
       compensated gate at 1.42 V (ss, full scale) was listed as a miss.
     - minor
     - The lv limit is the kit's 1.6 V.
     - switch bench at ss and ff with a full-scale input and SWSOA = 1, and
       design note 2.9. The modulator runs with SWSOA = 1 did not finish
       (soa_modulator in signoff/pending).
   * - C7
     - At p1d rising fb is dropped before fa is lifted, so xtrnb conducts
       backwards for a moment, while the sampler's comment said none does.
     - minor
     - The comment now states this edge and the early gateb edge at p1
       rising, whose fix moved vdbl by 2 mV and was not kept (design note
       2.6).
     - switch bench doubler figures (vdbl_min_v, vdbl_8cycles_v).


4 Review of the drawn sampler, the model and the controller
==========================================================

The drawn sampler, the model and the controller were reviewed by reading
every netlist, bench and the pending list and a clean-clone CI run of the
landed design, and the changed plan once more by a reviewer with no part in
it. The table gives the findings that this revision repairs, with their
coverage. Findings on the model's coefficients, the sampler at overload and
start-up and the drawing of the OTA and stage 1 network (D6, E1 to E5,
E7 to E13) are not repaired here and stand in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - D1
     - The sign-off cost 718 CPU minutes and 94 minutes on 8 cores and
       ended SIGNOFF FAIL on a modulator run that timed out while 11 to 15
       simulations shared the cores.
     - blocker
     - One modulator command bench a DC input prints the mean error, the
       power, the dout margin and the model's difference from the same
       transient; the agreement bench is gone. Every command bench runs one
       simulation at a time, and the configurations run one after the other.
       The transient's cost is held as Newton iterations and timepoints,
       which the bench prints (design notes 1.5 and 5.7).
     - CI wall and CPU time in the README. The 30-minute and 200-CPU-minute
       aims are not met (ci_time, modulator_cpu in signoff/pending).
   * - D2
     - Neither reset flip-flop had a set or reset, and the plates that float
       while en is low needed a per-bench rshunt.
     - major
     - Four set-reset latches set by rst (design note 4.6). One 10 pS shunt
       in each configuration's spice options with its reason; no bench sets
       rshunt (design note 4.11). The modulator benches and ota_stb power
       up from 0 V, because the powered, disabled modulator has no
       well-posed operating point at ss (design note 4.13).
     - Every bench's run log at tt, ss and ff in CI; op_fallback in
       signoff/pending for the disabled levels that the circuit does not
       yet set.
   * - D3
     - The first free bit reached dout 1.3 ns after the clk rising edge
       that registers it.
     - major
     - The preset is released only after p1 has risen (design note 5.5).
     - Row dout_margin (at least 100 ns) of the modulator bench at every
       corner and DC input; clockgen row reset_release_after_p1.
   * - D4
     - The controller ran the transistor modulator at tt only.
     - minor
     - modulator_ctrl's four rows at tt, ss and ff.
     - Rows controller_en_cycles, controller_rst_cycles,
       controller_dvalid_cycles and controller_register at every corner.
   * - D5
     - The clock generator timed its edges with rppd.
     - minor
     - The non-overlap is a PMOS ramp into cap_cmim. Three rsil delays
       missed the p1d window, so the delayed phases keep rppd (design note
       4.7).
     - clockgen rows at both ends of temperature and supply;
       clockgen_rppd in signoff/pending.
   * - D7
     - A second flip-flop releasing the preset at a clk edge lets the SR
       latch take the decision made on x2 = 0.
     - major
     - The second flip-flop still counts the clock; its slave opens only
       while p1d is high, after p1 has reset the regenerative latch.
     - Rows dout_margin and reset_release_after_p1; the comparator bench's
       q_preset_ok, which reads q after the release.
   * - D8
     - The mean was read from the clk edge after rst fell, the preset bit
       of the last reset cycle, and v255 lay past the run.
     - major
     - The reads start at v0, the run ends after v255 (109.35 us), and the
       model reads from v0 with the same forced first bit.
     - tests/test_bitstream.py (reads from v0, the last read) and
       tests/test_model.py (first reads); rows mean_error and
       model_agreement.
   * - D9
     - The controller launched rst on the clk rising edge, a hold race at
       the clock generator.
     - major
     - en and rst are registered on the falling edge; the 256-cycle bench
       launches them 1 ns after falling edges.
     - The controller testbench (launch-edge monitors), the controller in
       the loop at every corner, row dout_margin.
   * - D10
     - The planned runs added up to more than 200 CPU minutes.
     - major
     - The CPU of every bench is recorded as counts and the CI's CPU time
       in the README.
     - Not met: ci_time in signoff/pending.
   * - E6
     - rst_delay = 550 released rst with clk high, not 150 ns after the
       falling edge as its comment said.
     - major
     - The cases are 0.3 ns, 350 ns and 395 ns after the rising edge, early
       in clk high, 150 ns after the fall and near the end of clk low.
     - Rows reset_release_integrators and reset_release_comparator at every
       corner.
