=============================
flaxsig design review record
=============================

1. Scope
========

The plan of the modulator was reviewed before design work against the
specification. The findings R1 to R10 below are those of that review, with
the fix that the plan took and the bench or test that now covers each one.
Findings R11 to R14 were met while the first transistor cut was
simulated, and R11 to R13 change the amplifier and its bias. Those three
changes were then reviewed on their own against the requirements and the
plan, without the netlist, by working cases by hand and with single-device
probes of the kit's models. R15 to R17 are the findings of that review, each
compared here with the figures of the schematic.

2. Findings
===========

The table gives each failing case, its severity, the fix and what covers it.
"ota_ac", "integrator_step", "switch_ron", "offset", "modulator" and
"spectrum" are benches of signoff/sdm.toml. Every bench runs at the three
corners of the specification, and the short ones also at -40, 27 and 105 C.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A PMOS series device hung below X from two stacked PMOS diodes needs
       about 1.3 V at ss, 1.08 V, -40 C, so Rz opens and the phase margin
       collapses.
     - blocks rows
     - M8 is an NMOS in triode with its source at X. Its gate is the drain of
       the NMOS diode M10, which stands on the PMOS replica node A and is fed
       by M12. M8 and M10 are built from one 3.5/0.5 um finger.
     - ota_ac: m12_headroom, m9_headroom and m8_overdrive rows at nine points,
       phase margin at nine points. The sf and fs crossings are not run yet.
   * - R2
     - An NMOS pair at vcm = 0.54 V leaves the tail under 0.1 V at ss, 1.08 V,
       -40 C.
     - blocks rows
     - The input common mode vcmi is made on chip from a replica of the pair
       and sits near 0.57 V there. S3 restores the right plate of C1 to it.
     - ota_ac: tail_headroom and pair_headroom rows; integrator_step at
       ss, -40 C.
   * - R3
     - S3 and S4 at mid-rail sit in a dead band at ss, 1.08 V, -40 C, and
       long NMOS switches inject 10 to 20 fC.
     - blocks rows
     - S3 and S4 are equal transmission gates (NMOS 10/0.5 um, PMOS
       10/0.13 um) with equal edges from the clock generator. They measure
       1.3 kohm at vcmi, ss, -40 C. No bootstrapping was needed.
     - switch_ron: s3_ron and s4_ron at vcmi and S3 at vcm - 0.3 V, vcm and
       vcm + 0.3 V; offset_nominal at every corner; function_corners.
   * - R4
     - An amplifier sized at typical sits on every limit at ss, 105 C and
       ff, -40 C.
     - blocks rows
     - Sized at ss, 1.08 V, 105 C for bandwidth and at ff, 1.32 V, -40 C for
       phase margin, with wire and plate loads.
     - ota_ac at all nine points on the schematic. The extracted core is not
       drawn yet.
   * - R5
     - The settling budget closed only at typical.
     - blocks a row
     - Cc is 0.33 pF and I5 is 130 uA, so the largest step settles in the
       7 ns window at ss, 1.08 V, 105 C.
     - integrator_step at all nine points.
   * - R6
     - A band drawn round the value at the end of a normal phase 2 passes a
       failing integrator.
     - wrong figure
     - The bench holds phase 2 for 42 ns, takes the final value at its end
       and reports the last exit from +-1% of the step, the worse polarity.
     - tests/test_settling.py: tau = 1.6 ns reads 7.37 ns, a record cut at
       7.4 ns is refused, a doublet's slow tail is read, unequal records in
       both orders give the worse.
   * - R7
     - A 2064-cycle transistor spectrum exceeds the CPU time of one run.
     - blocks rows
     - The netlist was timed over 64 cycles at each corner (74 to 87 s of
       CPU). The spectrum record is 1024 counted cycles and the offset
       record 64.
     - The spectrum run took 575 to 787 s of CPU at tt in three whole
       runs, under the 1200 s set for it. CI prints the CPU time
       of every bench run, and the design notes keep a table of them.
   * - R8
     - Model agreement depends on the start state of the two runs.
     - erodes margin
     - The figure is taken from the equivalent density, which adds the change
       of vint over the record to the count of ones, so the start state drops
       out.
     - tests/test_bitstream.py: two start states agree within 0.02% FS, and
       3 mV reads 1.0% FS. The model itself is not built yet.
   * - R9
     - M6 leaves saturation inside the full-scale swing.
     - erodes margin
     - Vdsat6 is held at or under 0.2 V at ss, 105 C.
     - ota_ac: m6_vdsat row and DC gain at vcm - 0.3 V and vcm + 0.3 V at
       nine points. The model bench takes the OTA's gain against output
       level from AC runs at 100 Hz across the swing at each corner, and `make model-hot` ran the
       model once at ss and ff, 1.08 V, 105 C (doc/model_hot.md: SNDR 47.0
       and 47.7 dB, swing to vcm + 0.45 V at ss).
   * - R10
     - A minimum-length StrongARM pair barely conducts at vcm at ss, -40 C.
     - erodes margin
     - Input pair of 1.5/0.5 um with kickback dummies.
     - comparator: decision time with 1 mV at vcm, 1.5 ns at ss, 1.08 V,
       -40 C, and every strobe correct at nine points.
   * - R11
     - With the NMOS output resistance of this kit (Early voltage of about 1
       to 2.5 V at these lengths) the plain two-stage amplifier reached at
       most 52 dB.
     - blocks a row
     - The pair has NMOS cascodes (16/0.3 um) biased from the vcmi branch.
     - ota_ac: ota_dc_gain and cascode_headroom rows at nine points.
   * - R12
     - S3 draws C1 (vin - vdac), up to 60 fC, from vcmi at every phase 1.
       With a 14 uA replica branch vcmi jumped by about 120 mV and recovered
       with a 10 ns time constant, so the transferred charge depended on the
       signal.
     - blocks a row
     - The vcmi branch runs at 100 uA (1.7 kohm and 2.6 kohm of rppd), so
       vcmi recovers within about 1 ns.
     - integrator_step at nine points; modulator density at three corners.
   * - R13
     - The output swing kicks about 13 fC into the gate of M7, on the same
       line that sets the vcmi current. vcmi then drifted by millivolts for
       tens of nanoseconds and the held step never settled.
     - blocks a row
     - M7 has a diode of its own (MB7), fed by MP7 from the replica node A.
     - integrator_step at nine points.
   * - R14
     - The ota_ac servo took its reference from vcmi while the AC drive was
       referred to vcmi too, which closed a positive loop during the ramp.
     - wrong figure
     - The AC drive is referred to ground, and the bench prints no figure
       unless the operating point equals the ramped state within 10 mV.
     - ota_ac: ota_startup row at nine points.
   * - R15
     - At 1.08 V the cascode stack has no room for both devices. X falls
       with the supply while the string sets vcas a fixed drop above vcmi,
       so the spare voltage goes to the pair and the cascode runs near
       triode.
     - erodes margin
     - Not fixed yet. The fix in view takes vcas from a replica of X (node
       A) so that the cascode keeps its Vds as X moves. On the schematic
       the cascode keeps 28.8 mV at ss, 1.08 V, -40 C, but pair_headroom
       misses at ss, 27 C (-3.6 mV) and 105 C (-22.0 mV) and
       cascode_headroom at ss, 105 C (-5.5 mV). The gain row is still met
       there (56.4 dB).
     - ota_ac: pair_headroom, cascode_headroom and ota_dc_gain at nine
       points. The misses are listed in signoff/pending.
   * - R16
     - The phase-margin budget of the plan had no entry for the cascode
       node, a pole near 4 GHz that costs about 8 degrees at the
       unity-gain frequency at ff, 1.32 V, -40 C.
     - erodes margin
     - None needed on the schematic. The pole is in the netlist, with 2 fF
       of wire on each cascode source, and the phase margin there is
       60.5 degrees at ff, 1.32 V, -40 C.
     - ota_phase_margin at nine points on the schematic. The extracted
       core is not drawn yet.
   * - R17
     - The replica that sets vcmi runs its diode at Vds = Vgs while the pair
       sits at 0.2 to 0.27 V, so the tail could sit 13 to 28 mV under the
       0.15 V that the plan asks for.
     - erodes margin
     - None needed. On the schematic the tail keeps at least 7.6 mV over
       0.15 V at every point, the least at ss, 1.08 V, -40 C.
     - ota_ac: tail_headroom at nine points.

3. Review of the first cut
==========================

The first transistor cut was read device by device, its benches were run
again on a clean clone, and its short benches were run at crossings of the
ranges. Two corners were added to the locked limits from that review:
ss, 1.08 V, 105 C with the poly at bcs and the MIM at wcs, and sf, 1.08 V,
-40 C with the passives at bcs. The table gives each finding, V1 to V8, with
what was done and the run or test that covers it. "Extracted" names a run on
the drawn OTA core, "schematic" one on the netlist with estimated wire loads.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - Phase margin of 56.0 degrees at sf, 1.08 V, -40 C with the passives
       at bcs, and under 60 degrees at seven more cold crossings with the MIM
       at bcs. Cc moves with the MIM corner against the fixed 0.4 pF load,
       I6 moves with the supply through mirrors at unequal Vds, and the gate
       capacitance of M8 hangs along Rz.
     - blocks a row
     - Not fixed. The extracted core gives 55.6 degrees there. A larger Cc,
       more fingers in M8, a larger I6, a shorter M8 and M10 and a smaller
       pair each raised the cold margin to 60 to 66 degrees but moved the
       integrator step over 7 ns at other crossings (design notes 4.2). The
       row is listed in signoff/pending.
     - ota_phase_margin at the five corners and both temperature ends,
       extracted; ota_phase_margin_extracted in signoff/ota.toml; the
       crossings tables.
   * - V2
     - The integrator step takes 7.58 ns at ss, 1.08 V, 105 C with the poly
       at bcs. The vcmi and vcas drops are a fixed current through rppd, so
       at low sheet resistance the pair falls into triode (-52 mV of pair
       headroom at ss, 1.08 V, 105 C, bcs).
     - blocks a row
     - Not fixed. Triode MOS drops, a vcas diode on the replica node A or
       on a replica of its own, and larger rppd drops were tried (design
       notes 4.3). Each one moved the step over 7 ns elsewhere or the DC
       gain under 55 dB at fs, 1.08 V, 105 C. The extracted core gives
       7.48 ns at the failing corner. The settling budget is in design note
       4.1. With the extracted core the step also takes 7.13 ns at ss,
       1.08 V, -40 C (4.87 ns on the schematic). The row is listed in
       signoff/pending.
     - integrator_settling at the five corners and both temperature ends,
       extracted OTA; the crossings tables.
   * - V3
     - The documents state Rz gm6 = (CL + Cc)/Cc, about 2.3, while M8 gives
       4.7 to 5.5.
     - erodes margin
     - The zero belongs on the output pole that C_X and the output
       capacitance set, so Rz gm6 = (1 + C_O/Cc)(1 + C_X/Cc). ota_ac now
       fits gm6/Cc, C_O/Cc, C_X/Cc and Rz Cc to the AC node voltages of x,
       z and out and prints both sides and the zero over the pole. On the
       extracted core at sf, 1.08 V the ratio is 1.18, 0.99 and 0.78 at
       -40, 27 and 105 C, and Rz gm6 is 4.46 to 5.84 against 5.07 to 4.76
       from the formula. Over the five corners at both temperature ends the
       ratio spans 0.73 to 1.72, so Rz follows 1/gm6 but not the
       capacitances that the pole sees. The row misses at ff, 1.32 V, -40 C
       and is listed in signoff/pending.
     - zero_tracking row (0.7 to 1.43) at every corner and temperature end,
       extracted; tests/test_zeropole.py.
   * - V4
     - M12 is in triode at every point, while the old figure read a margin
       from Vsg6 - Vgs10 - 0.12 V.
     - wrong figure
     - The figure is now Vsd12 - Vdsat12 from the device, a row of the
       schematic headroom configuration. It is -70 mV at sf, 1.08 V, -40 C.
       A gate from a wide PMOS diode in weak inversion gave -26 mV there
       and stretched the integrator step to 12 ns, so it was not kept.
     - m12_headroom in crossings/headroom.toml at the 40 crossings; listed
       in signoff/pending.
   * - V5
     - Nominal input offset of -7.1 mV at ff, 1.32 V, 105 C, against +0.6 mV
       at typical.
     - erodes margin
     - Cause found and stated, not fixed (design note 4.10). It is the part
       of the channel charge of S3 and S4 that does not cancel: with both
       switches ideal the offset is +0.5 mV there and +0.2 to +0.7 mV at the
       five corners, while leakage, the amplifier's own offset and its
       finite gain together give under 1 mV. The model carries the offset
       from its zero-input run.
     - offset_nominal (within 15 mV) at every corner; the crossings tables;
       the scratch runs of design note 4.10.
   * - V6
     - The modulator at typical with -0.75 FS at its input stopped at 7.28 us
       with a time step too small at vdd.
     - blocks a run
     - The modulator deck takes the DC input as the parameter vin_dc. At
       -0.225 V the run reached its end with the extracted core and on the
       schematic (density 0.125 in both), so the stop was not reproduced
       and its cause was not found (design note 4.5).
     - `make low-input`, recorded in design note 4.5.
   * - V7
     - At ff, 1.32 V, -40 C each 5 fF on d1 and d2 costs about 0.7 degree,
       0.4 degree on y, 0.3 on x, and 2 fF from y to out 0.5 degree.
     - for the drawing
     - The layout keeps d1, d2, x and y on trunks beside the pair axis, out
       beside z only, and y away from out. Extracted wiring is 9.8 fF on d1,
       8.0 on d2, 7.4 on y and 14.3 on x. Against the schematic with its
       wire loads the extracted core loses 0.4 degree at sf, 1.08 V, -40 C.
     - ota_phase_margin extracted; LVS and DRC in signoff/ota.toml.
   * - V8
     - The transistor SNDR of 1024 counted cycles with the tone in bin 5
       took its noise from the four in-band bins 2, 3, 7 and 8. The ideal
       loop over 61 start states and 21 offsets within 5 mV read 38.3 to
       60.6 dB against a long-record median of 48.7 dB, so the figure could
       not resolve the 42 dB limit.
     - wrong figure
     - spectrum.sndr_db is now the signal over the in-band integral of the
       first-order shape c (2 sin(pi f/fs))^2 fitted to the bins from the
       band edge to fs/8 outside the tone and its harmonics. The same grid
       reads 47.6 to 51.4 dB. The raw figure is printed beside it as
       sndr_raw_db, and the run fails when the raw bins exceed the fit by
       more than 12 dB, which an in-band tone of -40 dBFS does. A leak is
       caught from the decisions instead: a linear program finds the
       largest decision margin of a lossless first-order loop with a DC and
       a tone input that gives the same bits, and the run fails under -0.04
       of a feedback step. The ideal grid at four tone phases reads 0.0003
       or more, and loops with A = 3, 5 and 10 read -0.080 or less at every
       point.
     - tests/test_spectrum.py (spread over start states, a known shape, an
       in-band tone, leaky loops with A = 3, 5 and 10, a known pole) and
       tests/test_post.py; spectrum bench at tt, 1.20 V, 27 C; `make
       long-spectrum`, 2048 counted cycles at tt (doc/long_spectrum.md:
       48.9 dB fitted, 47.6 dB from the 16 in-band bins).

4. Review of the drawn core
===========================

The drawn core was reviewed from its netlists and records, and the
extracted core was run again at the two corners where the first cut missed
its rows. The table gives each finding, W1 to W8, with the fix that the
redesign of design notes section 6 took and the run or test that covers it.
Run L is the whole run of `.ci/run` on a clean clone of commit b8234f9
that the README cites, and run J an earlier one on commit b262aa0.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - W1
     - Settling at ss, 1.08 V, 105 C, poly bcs: the phase-2 feedback factor
       was 0.37, because S3 and S4 (complementary, 10 um a side), M2 and the
       wiring put about 0.27 pF on the summing node.
     - blocks a row
     - S3 and S4 are single 4/0.13 um NMOS with boosted gates (about 10 fF
       on the summing node). Doubling C1 and Cf was tried and dropped
       (design notes 6.2).
     - integrator_settling at the five corners and three temperatures,
       extracted OTA core (run L: 6.85 ns worst, at ss, 1.08 V, 105 C, poly bcs); switch_ron rows.
   * - W2
     - The tail M5 was 65 mV in triode at ss, 1.08 V, 105 C, poly bcs and
       carried 112 uA. The tail_headroom row judged Vds5 - 0.15 V.
     - blocks a row
     - Mb, M5 and M9 use a 4/0.9 um finger at a quarter of the old current
       density. tail_headroom now judges Vds5 - Vdsat5 from a device probe
       of the merged extraction. The drops of vcmi and vcas are still rppd
       drops; R1 was lengthened to 25 um, and the poly corner remains a
       listed crossing risk (P4).
     - tail_headroom at 15 points, extracted (run L: 5.5 mV least, at ss, 1.08 V, 105 C, poly bcs).
   * - W3
     - Phase margin 55.6 deg at sf, 1.08 V, -40 C, bcs; the complex pair of
       the output pole and the zero sat 1.4 times above the unity-gain
       frequency.
     - blocks a row
     - Cc at 16 um square (0.39 pF), M8 with eight fingers. The settling
       time that Cc costs is bought back by W1 and W2.
     - ota_phase_margin and ota_phase_margin_extracted at 15 points (run
       L: 61.3 deg least, at sf, 1.08 V, -40 C, bcs); ota_phase_margin_ibias.
   * - W4
     - vcmi (about 2 kohm) moved by up to 90 mV with the S3 charge and by
       a few millivolts with the pair's kick at phase 2.
     - erodes margin
     - The vcmi branch runs at about 250 uA with half the resistance. A
       drift of 2 mV with about 3 ns that remained came from the tail's kick
       into the ibias line through M5's Cgd, which M9 carried to node A and
       M13 to vcmi. M9's gate is filtered by R9 (50 kohm), and the drawing
       keeps g9 away from out (0.67 fF from out to g9 alone made the step
       creep by 1% over 12 ns). No split vcmi was built.
     - integrator_settling (run L); design notes 6.6.
   * - W5
     - Wrong figures in the documents: a feedback factor of 0.54, a pair
       52 mV in triode, I5 of 130 uA with 0.13 V Vdsat, and a stack with
       10 mV to spare.
     - wrong figure
     - Design note 4.1 is corrected, the netlist comments give the new
       currents, and signoff/pending was rewritten with the figures of the
       redesigned circuit.
     - Reading of the documents.
   * - W6
     - The zero and pole fit treats gm1 as real up to 1 GHz, and its C_X
       (0.31 to 0.37 pF) is about twice the device estimate.
     - erodes margin
     - Not done. M8 was not sized by the fit; its fingers were chosen from
       the phase margin at the cold corners. The zero_tracking row stays in
       signoff/pending with the fit unchecked.
     - zero_tracking at 15 points (run L), listed.
   * - W7
     - The bench current 10% off and the clock duty at 45 and 55% moved
       the failing rows further.
     - erodes margin
     - Rows of the project's own: ota_phase_margin_ibias at sf, 1.08 V,
       -40 C, bcs with 9 and 11 uA; integrator_settling_ibias and
       integrator_settling_duty at ss, 1.08 V, 105 C, poly bcs.
     - Those rows in signoff/sdm.toml (run L: 60.2 deg at 11 uA; 7.05 ns at 9 uA, listed in signoff/pending
       after three recorded attempts; 6.87 ns at 45 and 55% duty).
   * - W8
     - CI took about 217 CPU-minutes, about 110 minutes on two cores, and
       `make` about 30 CPU-minutes before its first figure.
     - blocks landing
     - The offset record counts 16 decisions, the 50 ps step ceiling holds
       only around the strobe, the sampling fault is judged in
       signoff/sdm.toml at the typical corner alone, and `make` runs the
       modulator alone (5.7 CPU-minutes). Run L took 144.6 CPU-minutes of
       analysis time and 31 minutes on 8 cores (design notes 5.6).
     - CPU totals printed by .ci/run (runs J, K and L).

5. Review of the redesign
=========================

The plan of design notes section 6 (first version, with the first gate
boost) and its two netlists were given to a reviewer who had no part in
them, with the specification. It worked cases with its own ngspice decks on
the kit's models. Note that the drawing of the core had already been
started when the review was made. The table gives its findings, P1 to P5.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - P1
     - The pass PMOS of the first boost had its gate on p1_n (0 V) while its
       source and well sat on the boosted node, 1.69 to 1.78 V at ff,
       1.32 V, 105 C, so its oxide saw more than the supply in every phase.
     - erodes margin
     - The pass gate is pulled up to vdd outside the phase and kicked down
       by the complement phase through Ck to about 0.4 vdd, never to vss.
       The largest pass Vsg is now 1.05 V and the largest Vgs of S3 1.26 V (ff,
       1.32 V), and the edges are ordered from the phase (design notes 6.5).
     - integrator_step records of the gate nodes at the corners (design
       notes 6.2).
   * - P2
     - The boosted level depended on the order of the p1 and p1_n edges,
       because the precharge PMOS is gated by the switch gate: with p1_n
       40 ps late the gate reached only 1.24 V at ss, 1.08 V, -40 C.
     - blocks a row
     - The precharge PMOS is now 0.5/0.5 um, so it loses little of the
       boost while the gate rises, and every edge of the boost is ordered from
       the switch's own phase. With p1_n 100 ps early or late the gate
       reaches the same 1.57 V at ss, 1.08 V, -40 C and 1.75 V at ff,
       1.32 V, 105 C (a scratch deck of the branch with skewed phases).
     - switch_ron and integrator_settling at every corner with the real
       clock generator.
   * - P3
     - The precharge PMOS's well on t forward-biased by 0.71 to 0.89 V after
       every phase, when t fell below vdd.
     - erodes margin
     - The wells of the boost's PMOS follow the higher of vdd and t through
       two PMOS. The largest forward bias left is 0.31 V, briefly, after each phase.
     - integrator_step records of t and the well node.
   * - P4
     - At ss, 1.08 V, 105 C with the poly at wcs the cascode sat 40 mV in
       triode and the DC gain was 55.13 dB on the schematic; the extracted
       core then read 54.93 dB at the locked ss, 1.08 V, -40 C corner run at
       105 C.
     - blocks a row
     - M9 runs on seven fingers, which lowers I6 and the vcmi branch by
       about 12%, and the gain there reads 56.3 dB on the schematic.
     - ota_dc_gain at 15 points (run L: 55.5 dB least); 54.7 dB at the
       crossing fs, 1.08 V, 105 C, wcs, listed.
   * - P5
     - The plan stated 150 uA in the tail and about 230 uA in the vcmi
       branch, where the schematic drew 140 and 277 uA.
     - wrong figure
     - The netlist comments give the currents of the final schematic.
     - Reading of the netlist.

The reviewer also found sound the power at the typical corner (1.27 mW in
the OTA), the tail margin at ss, 1.08 V, 105 C, poly bcs, the gain and
bandwidth there, the boost with aligned edges, the junction stress, a clock
held in phase 1 and the supply ramp. It did not simulate the charge
injection of the NMOS-only switches, and estimated that S4 must cancel S3's
charge to within about 15%; the nominal offset of run L (-2.09 mV at ff, 1.32 V, 105 C, against
-6.5 mV before, and -2.23 mV at worst, at tt) and its sigma (1.89 mV)
cover it.

6. Review of the second-order plan
==================================

The plan of the second-order loop (the architecture, section 10) was
reviewed against the specification before the loop was built. The reviewer
worked cases with ideal and leaky loops in Python and ran no circuit. The
table gives its findings, S1 to S5, and the fault of the model bench's noise
estimate found while the plan was written, N1, each with the fix that was
built and the run or test that covers it. Run O is the whole run of `.ci/run`
that the README cites.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - CI would not land on a 2-core machine: about 217 CPU-minutes before
       sdm2, and about 28 more with it, against at most 240 from two cores
       in 120 minutes.
     - blocks landing
     - sdm came to 140 CPU-minutes in the redesign (shorter offset records,
       a step ceiling of 200 ps away from the strobe), and both of its
       faults now rerun one short run. sdm2 adds its own benches (design
       notes 7.8, with the two-worker schedule). Not met: run O printed
       195.2 CPU-minutes, 142.9 of them for sdm and 51.7 for sdm2, and the
       total stands in signoff/pending.
     - CPU total printed by .ci/run (run O)
   * - S2
     - sdm2 ran on transistors at typical alone.
     - blocks rows
     - The model bench of sdm2 runs the transistors at +FS/4 at every
       corner, 512 counted cycles at typical and 128 elsewhere, and the
       density row holds at every corner. 512 cycles at the other four
       corners are a make target (`make sdm2-long`).
     - function_corners of signoff/sdm2.toml at five corners;
       doc/sdm2_long.md
   * - S3
     - The second integrator with C2 = 100 fF, C3 = 50 fF and Cf2 = 200 fF
       has a feedback factor of 0.32 and misses the 7 ns step at ss, 105 C.
     - blocks a row
     - C2 = 200 fF and C3 = 100 fF on one right plate with one S3/S4 pair,
       Cf2 = 400 fF. At 10 uA its 0.2 V step still took 7.13 ns at ss,
       1.08 V, 105 C, poly bcs, so ibias2 is 12 uA (design notes 7.2).
     - integrator1_settling and integrator2_settling at five corners and
       both temperature ends
   * - S4
     - An overload limit of 32 cycles fails in the plan's own clipped model.
     - wrong limit
     - 64 cycles after 64 cycles at +FS or -FS DC with the corner's offset,
       and after a full-scale sine.
     - tests/test_model2.py; overload_recovery of signoff/sdm2.toml at five
       corners
   * - S5
     - The power of about 2 mW did not follow from the plan's budget.
     - low
     - Not taken, because the plan's budget predates the measured first
       loop. The measured figure is quoted.
     - power of signoff/sdm2.toml at typical
   * - N1
     - The model bench's noise deck integrated the integrating phase's
       output noise at vint from 1 kHz, where only Cf holds the summing
       node, so leakage and flicker noise piled up on Cf, and vint's noise
       was referred to the input by k although part of it only tracks the
       summing node. The estimate read 1.34 to 2.49 mV a sample in run L.
     - wrong figure
     - A sampled-noise estimate (datasheet section 9): the noise across C1
       in each phase, the integrating phase's part above fs/2 with the
       density there held flat to DC, and the OTA's in-band flicker noise
       as the sample noise that gives the same in-band power. Both models
       take it.
     - tests/test_noise.py (kT/C of an RC network within 2%, a pole on a
       leaky integrator, a flicker band), tests/test_model_bench.py, and
       the model rows of both configurations in run O

7. Review of the settling margin plan
=====================================

The plan of design notes section 8 (its first version, with Cc at
15.25 um and M3 and M4 unchanged) and the netlists of the OTA before and
after it, the branch and its switches were given to a reviewer who had no
part in them, with the specification. It worked cases with its own
ngspice decks on the kit's models (AC and operating points at the process,
supply, temperature and passive crossings, and one supply ramp) and by
hand, and ran neither integrator_step nor a mismatch run nor any extracted
view. The core was redrawn after the review. The table gives its
findings, V1 to V6. Run S is the whole run of `.ci/run` that the README
cites.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - V1
     - DC gain at ff, 1.08 V, 105 C, wcs fell to 54.81 dB with the change
       (55.11 dB before), the cascode 7 mV out of saturation and the
       shorter pair's lower output resistance taking the cascode's boost.
     - blocks a row (at a crossing)
     - M3 and M4 at 15.6/0.26 um, at M6's Vsg, raise the first stage's
       output resistance without using room in the stack: 55.9 dB at that
       crossing on the schematic, and 1.7 dB more at every corner. Cc went
       from 15.25 to 15.5 um to keep the phase margin that the lower
       mirror pole costs (design notes 8.3).
     - ota_dc_gain at every locked point (run S); `make crossings`
       (doc/crossings_after.md)
   * - V2
     - DC gain with the bench current 10% high at 1.08 V, 105 C: 53.9 dB
       at fs, wcs and 54.0 dB at ff, wcs after the change, 53.2 and
       54.0 dB before.
     - blocks a row, if held at 11 uA
     - The M3 and M4 change of V1 adds 1.7 dB there (55.1 dB at ff,
       1.08 V, 105 C, wcs with 11 uA on the schematic). No row holds the
       DC gain at 9 and 11 uA. The specification states the gain at the
       bench's 10 uA, and the rows of the bench current hold the phase
       margin and the step, where 10% moves the figure against its limit.
     - ota_dc_gain at 10 uA (run S); not held at 11 uA
   * - V3
     - vcmi rose by 56 to 62 mV (0.620 V at tt, 1.20 V, 27 C), because
       the shorter pair and MC need more Vgs, and the boosted S3 and S4
       lose that much Vgs. With the output at vcmi + 0.3 V the gain fell
       to 43.5 dB at ss, 1.08 V, -40 C, wcs, 11 uA.
     - erodes margin
     - vint is centred on vcm, the comparator's threshold, not on vcmi, so
       the output range is vcm -+ 0.3 V, which ota_gain_low_swing and
       ota_gain_high_swing hold (51.6 dB or more, extracted). S3 and S4
       read 0.53 kohm or less against 2 kohm. The datasheet gives the new
       vcmi.
     - s3_ron, s4_ron, ota_gain_low_swing, ota_gain_high_swing and ota_ac's
       vcmi_v at every locked point (run S)
   * - V4
     - The plan claimed gm1/Cc up by 10%. gm1 falls by 2% at ss, 105 C and
       7% at sf, -40 C, 11 uA, and gain times frequency at 50 MHz moved by
       +2% and -6% there.
     - wrong figure
     - Corrected: the step's gain comes from the feedback factor (0.450 to
       0.524) and from inn's wiring (design notes 8.3). The netlist's gm/Id
       comment was corrected to 15 to 18.
     - Reading of design notes 8.3 and cells/ota.spice
   * - V5
     - The plan credited the smaller pair with 10 deg of phase margin at
       sf, -40 C, where its own table showed 2.6 deg for the whole change,
       and that rise comes from the lower unity-gain frequency.
     - wrong figure
     - Corrected: the pair alone raised it by 10 deg at the old Cc, mostly
       through the lower unity-gain frequency, and the smaller Cc spends
       most of it (design notes 8.3).
     - ota_phase_margin, ota_phase_margin_ibias (run S)
   * - V6
     - With the output at vcmi - 0.3 V the open-loop phase margin is
       53.9 deg at sf, 1.08 V, -40 C, bcs, 11 uA (48.2 deg before the
       change).
     - low
     - Not taken. The row judges the amplifier at mid-rail, as the
       specification states it. The amplifier works in the integrator at a
       feedback factor of about 0.5, not 1, and the output range is vcm -+
       0.3 V. No bench holds the phase margin at the ends of the swing.
     - Not covered

8. Review of the redesigned amplifier and sdm2
==============================================

The redesigned amplifier and the second-order loop were reviewed from the
records of a whole run on commit 4a0e607 and from review runs of the
integrator_step deck at ss, 1.08 V, 105 C, poly bcs with inn, vcmi, S4's
gate and C1's left plate saved. The table gives its findings, X1 to X6,
with what was done and the run or test that covers each. Run S is the
whole run of `.ci/run` that the README cites.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - X1
     - The integrator step took 6.85 ns at 10 uA and 7.05 ns at 9 uA at
       ss, 1.08 V, 105 C, poly bcs, and the phase margin at sf, 1.08 V,
       -40 C, bcs was 61.3 deg (60.2 deg at 11 uA), with a phase-2
       feedback factor of 0.425 and a loop bandwidth of about 115 MHz
       where ota_ac's 341 MHz predicted 145 MHz. The record held no
       budget of the step.
     - erodes margin
     - The budget is in design notes 8.1 and 8.2: the loop crosses where
       gm1/(2 pi Cc) is about 285 MHz, because the zero below the output
       pole lifts the unity-gain figure, and the extracted excess of the
       step was inn's wiring (28 fF). The pair is 26.4/0.3 um, M6 and the
       PMOS of node A 1.5 times as wide, M3 and M4 longer, Cc 0.36 pF, R2
       shorter, CG9 added and inn's wiring cut to 7.7 fF (design notes
       8.3). The held step bench now places its start state from q
       (design notes 8.4).
     - integrator_settling, integrator_settling_ibias,
       integrator_settling_duty, ota_phase_margin, ota_phase_margin_ibias,
       ota_dc_gain and tail_headroom (run S); tests/test_post.py
   * - X2
     - zero_tracking read 0.73 to 1.69 against the design's own 0.7 to
       1.43, a spread of 2.3 times where the row allows 2.04, and the fit's
       C_X was not checked against a direct figure (W6).
     - blocks a row
     - The fit's C_X agrees with the admittance of node X over the band of
       the fit (design notes 8.5). Three attempts narrowed the spread to
       0.69 to 1.46 on the extracted core (0.73 to 1.42 on the
       schematic), and the row stays in signoff/pending with the analysis
       of what the bias chain cannot see: M8 in moderate inversion at
       1.08 V and the Miller part of C_X.
     - zero_tracking at every locked point (run S), listed in
       signoff/pending
   * - X3
     - sndr_model of sdm2 read 59.7 dB at ff, 1.32 V, 105 C against 60 dB,
       and the median over 35 seeds at typical was 59.5 dB, because the
       estimate put vcmi's bias noise on C1's right plate in both phases as
       if independent.
     - blocks a row
     - The estimate pairs the first OTA's noise across the half period
       between the phase ends (design notes 7.7, datasheet section 9), and
       CG9 of 0.3 pF lowers the bias noise at node A (design notes 8.6).
       The noise deck now holds the closed right-plate switch's gate at its
       boosted level, without which the cold corners read low.
     - tests/test_noise.py (a source common to both phases cancels to
       within its 4 sin^2 weight, one independent in each does not, a
       swapped sign and a garbled input fail); sndr_model of
       signoff/sdm2.toml at five corners (run S)
   * - X4
     - CI took 195.2 CPU-minutes in run O, over 100 minutes on two cores,
       and the model bench repeated the modulator bench's five 529-cycle
       records.
     - blocks landing
     - The modulator bench left signoff/sdm.toml, and function_corners
       reads the model bench's plain ones density of its 512 counted
       decisions (`make` still runs the deck, through
       crossings/modulator.toml). The long decks take a step ceiling of
       400 ps away from the strobe, with every locked transistor figure
       recorded at the five corners before and after (design notes 7.10).
     - CPU total printed by .ci/run (run S); function_corners at five
       corners (run S); tests/test_bitstream.py
   * - X5
     - No planted fault moved a figure of the model.
     - blocks a requirement
     - The sampling fault (S1 and S3's boost on swapped phases) is held to
       model_agreement_typical. The model takes the zero-input offset and
       misses the part of S1's charge that falls as the input rises.
     - the fault of signoff/sdm.toml (run S)
   * - X6
     - doc/long_spectrum.md predated the redesign, ota_ac printed the dead
       Vds5 - 0.15 V figure, and the DC gain missed at fs, 1.08 V, 105 C,
       wcs (54.74 dB).
     - docs
     - `make long-spectrum` and `make crossings` were rerun on the new
       core, the dead figure was dropped, and the M3 and M4 change and the
       wider second stage lift the gain at the crossings (design notes
       8.3).
     - doc/long_spectrum.md, doc/crossings_after.md, doc/headroom_after.md;
       the model sweeps of both loops were rerun too
       (doc/model_sweeps_tt_1p20V_27C.md, doc/model2_sweeps_tt_1p20V_27C.md)
