=====================
flaxsig design notes
=====================

Each note records a design failure met while the first transistor cut was
simulated, its cause and its fix. Figures name the bench and corner that gave
them and come from the schematic with estimated wire loads.

1. Amplifier
============

1.1 Gain of the plain two-stage amplifier
-----------------------------------------

The first amplifier had a plain NMOS pair with a PMOS mirror and gave 41 to
53 dB over the corners. A sweep of single devices at 55 uA showed why: the
NMOS of this kit keeps an intrinsic gain of 15 to 30 at drain voltages of 0.2
to 0.45 V even at L = 2 um (Early voltage of 1 to 2.5 V), while the PMOS
reaches 100 to 250. The first stage was limited by the pair itself and the
second stage by M7. Longer devices bought little and cost bandwidth.

Fix: NMOS cascodes (16/0.3 um) on the pair, biased from the vcmi branch. The
gain is now 56.4 to 60.7 dB (ota_ac, nine points). The cascode takes about
0.15 V of the stack below X, so X, vcmi and vcas were set together at ss,
1.08 V, -40 C.

1.2 Mirror ratios from unequal fingers
--------------------------------------

With the diode Mb drawn as one 4 um finger and M9 as one 16 um finger, M9
carried 66 uA instead of 40 uA. Ratios built from fingers of different width
were wrong by 12 to 66%, and the same held for the PMOS replica M13 and the
diode MC. Fix: every ratio is a count of identical unit fingers.

1.3 Room for M12 and the overdrive of M8
----------------------------------------

Vsg6 = Vsd12 + Vgs8 when A sits at the level of X, so the room for M12 and
the overdrive of M8 share Vsg6, which is about 0.6 V at ss, 1.08 V, -40 C and
0.43 V at ff, 1.32 V, 105 C. With M8 and M10 at L = 0.4 um, M12 fell into
triode and Vgs8 - Vtn was 0.03 V. At L = 1 um the overdrive was right but the
gate capacitance of M8 at X cost 5 degrees of phase. Fix: L = 0.5 um, M10 at
3.5 um, about 9 uA. The margin for M12 is still slightly negative at the fast
corner and the overdrive of M8 slightly short at ff, -40 C (see the pending
list).

1.4 Phase margin against the capacitance at X
---------------------------------------------

With M6 at L = 0.3 um the phase margin at ff, 1.32 V, -40 C was 37 degrees
even with an ideal resistor for Rz, because C_X (about 0.3 pF) moved the
output pole well below gm6/CL. Fix: M6 at L = 0.17 um, M3 and M4 at 0.22 um,
and a cascode of 0.3 um length. Rz gm6 came out near 4, above 1 + CL/Cc,
because the zero must also cover C_X (1 + CL/Cc).

1.5 Input common mode drawn down by C1
--------------------------------------

The first vcmi branch ran at 14 uA through 14 kohm. In the loop, C1 moves by
up to 0.6 V at its left plate during phase 1 while S3 holds the right plate
at vcmi, so about 60 fC is drawn from vcmi in every cycle. vcmi jumped by
about 120 mV and recovered with a time constant of about 10 ns, and the held
integrator step crept for 30 ns. Fix: the branch runs at 100 uA through
1.7 kohm and 2.6 kohm, for an output impedance of about 1.9 kohm at vcmi.

1.6 Slow tail from the bias line
--------------------------------

After the fix of 1.5, the held step still crept by about 20 mV with a time
constant of 10 to 15 ns. Holding vcmi or ibias with an ideal source in a
copy of the bench cut the settling time from 13.1 ns to 9.3 ns and 8.1 ns at
tt, 105 C, so the bias line was moving vcmi. The swing of out kicks about
13 fC through Cgd of M7 into the ibias line, and vcmi moves by about 3 mV for
each millivolt there. A 50 kohm resistor to the gate of M7 helped (31 ns to
13 ns). Isolating M5 in the same way made it worse (25 ns), because the tail
current then wandered, and so did filtering the gate of M13 (25 ns). Fix: M7
has a diode of its own, MB7, fed by MP7 from node A.

1.7 Settling at ss, 105 C
-------------------------

With Cc = 0.43 pF and I5 = 110 uA the worse step took 7.25 ns at ss, 1.08 V,
105 C. The exponential part had a time constant of about 1.1 ns. Fix: Cc =
0.33 pF with seven fingers in M8 for the phase margin, and I5 = 130 uA. The
step then took 6.88 ns there, and the phase margin at ff, -40 C was 60.8
degrees (60.5 degrees after the wire load of 1.8), so both are close to
their limits.

1.8 Wire load at the cascode sources
------------------------------------

The first cut had no wire estimate on d1 and d2, the nodes between the pair
and its cascodes, so the cascode pole was simulated with device capacitance
alone. Fix: 2 fF on each for the strap between pair and cascode. In ota_ac at
ff, 1.32 V, -40 C the phase margin fell from 60.8 to 60.5 degrees, and the
integrator step at ss, 1.08 V, 105 C went from 6.88 to 6.87 ns (signoff sim
of each bench at its corner).

2. Benches
==========

2.1 Servo of the open-loop bench
--------------------------------

The servo of ota_ac first took its reference from vcmi while the AC drive
was also referred to vcmi. During the supply ramp the ideal source and the
drive capacitor closed a positive loop, vcmi was pulled to -0.6 V and every
figure was wrong. Fix: the drive is referred to ground, and the bench prints
no figure unless the operating point equals the state that the supply ramp
reached.

2.2 Step of the integrator
--------------------------

A bench that forced q with a fixed pattern clipped the step, because the
integrator has no reset and its state after the ramp was unknown (vint near
1 V at tt). Fix: the whole loop runs, vin is taken to vrefp so that vint
rests between vcm and vcm + 0.3 V, and the steps come from taking vin to
vrefn and back. Both steps are then the largest of normal operation.

2.3 Time step and run time
--------------------------

A print step of 10 ps also capped the internal step and cost 77 s of CPU for
the integrator step at ss, 105 C against 24 s at 50 ps, with the same figure
to 0.01 ns. trtol = 20 saved a further 20 to 25% and moved the settling time
by 3 ps and the equivalent input of a 64-cycle record by 0.03 mV. trtol = 40
changed the bitstream and was not used. reltol = 3e-4 stopped the spectrum
run with a time step too small after 2.4 us.

2.4 Comparator kickback
-----------------------

With a 2/0.5 um pair the strobe pulled inp down by 2.5 mV and q stopped
toggling at 1 mV at tt and ff. A 0.5/0.5 um pair fixed that but took 3.2 ns
at ss, -40 C. Fix: a 1.5/0.5 um pair with two dummies on the inputs, whose
channels return the charge as the pair's channels form, and an internal
clock buffer so that the cancellation does not depend on the edge rate of
the clock line.

2.5 Clock generator
-------------------

The first cut gave a delayed-phase lag of 96.6 ps at ff, -40 C and edges of
150 ps at ss. The drivers and taps were widened and the delay line retuned.
Cross-coupled keepers on the complement outputs did not reduce skew and
widened the spread of the gap, so they were removed. The gap spread between
ss and ff (about 2.45) leaves 4 to 5% of margin on the 150 to 400 ps window.

2.6 Time step failures in mismatch runs
---------------------------------------

In the offset run with 16 samples, one sample at ss, 1.08 V, -40 C (sample
13) and one at ff, 1.32 V, 105 C (sample 14) stopped with "timestep too
small" at node vdd, after about 30 cycles. 2 pF of MIM decoupling between
vdd and vss in sdm let both run, and it stays in the design because the
modulator shares one supply with its own clock and latch. After the wire
load of 1.8 was added, sample 1 at ff stopped in the same way at 1.24 us
(whole sign-off run), so the decoupling had only moved the failure. The
stops are repeatable, and itl4 = 100 did not help. Fix: rshunt = 1e12 in
every deck and in the sign-off options, a 1 Tohm shunt from each node to
ground. It is the usual remedy where a node is held only by capacitance,
as the capacitor plates are between switch phases, although the node behind
these stops was not found. It costs 1 pA at 1 V. All three samples then ran to
the end in copies of their decks, the first two also without the
decoupling.

2.7 S1 resistance at the low input level
----------------------------------------

The switch bench printed an S1 on-resistance of -0.44 kohm at vcm - 0.3 V
at ss, 1.08 V, 27 C, and -0.58 kohm at 105 C, while the row took the worst
of the three levels and so showed the middle one. Cause: the S1 path of the
bench closes through the DAC switch that q selects, and q was high at every
level, so S2P alone carried it. At 0.3 V its Vsg is below threshold, and the
picoamperes that flowed were swamped by leakage into the plate. Fix: q low
for the low and middle levels (S2N), high for the high one (S2P). The low
level now reads 0.56, 0.73 and 0.99 kohm at ss, 1.08 V, -40, 27 and 105 C,
and the row (worst level) 2.70 kohm at ss, -40 C (switch bench, signoff sim
at the three corners, schematic).

2.8 Input of the spectrum bench ahead of the supply
---------------------------------------------------

The spectrum deck held vin at vdd/2 from t = 0 through the sine source's
offset, while the supply still ramped from zero, so for the first tens of
nanoseconds the input stood above the supply and forward-biased the well of
S1's PMOS. Every other deck ramps its input with the supply. Fix: a ramped
common mode with the tone in series, starting at the first clock edge.
Nothing before the counted cycles changes the circuit, but the SNDR at
tt, 1.20 V, 27 C moved from 48.66 dB to 46.07 dB (signoff sim of the
spectrum bench, schematic), and power stayed at 1.056 mW. The first-order
loop keeps the start state in its idle pattern, so a 1024-cycle SNDR moves
by a few dB with the start; the row is met by 4 dB, not the 6.7 dB read
before.

3. Run time
===========

Before the record lengths were fixed, the whole sdm netlist was run over 64
clock cycles after the supply ramp at each corner, with trtol = 20 and no
cap on the time step. It took 74 s of CPU at tt, 1.20 V, 27 C, 87 s at ss,
1.08 V, -40 C and 78 s at ff, 1.32 V, 105 C. A
cap of 200 ps on the time step then saved about 19%. The spectrum record
was set to 1024 counted cycles and the offset record to 64.

The table gives the CPU time of each bench in three whole runs of
`signoff run signoff/sdm.toml` on the schematic, both on clean clones with
eight runs at a time on eight cores, from the rusage line of each ngspice
log. The same deck took up to two fifths more CPU in a later run, so the
figures are a range and not a constant of the deck. CI prints them after
every run.

.. list-table::
   :header-rows: 1
   :widths: 25 45 30

   * - Bench
     - Runs
     - CPU time of one run
   * - ota_ac
     - 9 (3 corners at 3 temperatures)
     - 1 to 2 s
   * - switch_ron
     - 9
     - under 1 s
   * - comparator
     - 9
     - 3 to 5 s
   * - clock_gen
     - 9
     - 12 to 19 s
   * - integrator_step
     - 9
     - 14 to 18 s
   * - offset
     - 51 (nominal and 16 samples at each corner)
     - 53 to 76 s
   * - modulator
     - 3 (528 cycles)
     - 277 to 446 s
   * - spectrum
     - 1 (1041 cycles, tt)
     - 575 to 787 s

The spectrum run stays under the 20 CPU minutes (1200 s) set for it in
all three.

4. Corners, crossings and the drawn core
========================================

Figures in this section come from `signoff sim` runs of single benches on
copies of the cells, with the wire loads of the first cut, unless they name
the extracted core. The copies and their driving scripts were scratch work
and are not kept.

4.1 Settling budget at ss, 1.08 V, 105 C
----------------------------------------

With the poly at bcs and the MIM at wcs the worse step of integrator_step
takes 7.58 ns on the schematic and 7.48 ns with the extracted core. The
record of the falling step splits it as follows.

.. list-table::
   :header-rows: 1
   :widths: 50 25

   * - Part
     - Time
   * - p2d delay and slewing, error still 260 mV at 1 ns
     - 1.0 ns
   * - Linear part, time constant about 1.45 ns, 126 mV to 3 mV
     - 5.4 ns
   * - vcmi still recovering from the S3 charge (7.6 mV at the start of
       phase 2), which the step follows
     - about 0.2 ns
   * - Total against 7 ns
     - 7.58 ns

The time constant of the linear part is about twice the 0.75 ns that a
feedback factor of 0.54 and gm1/(2 pi Cc) predict. Holding vcmi and vcas
with ideal followers in a copy of the bench gave 7.34 ns, so the reference
accounts for about 0.25 ns.

This note first blamed the pair, read as 52 mV inside triode, and took the
feedback factor as 0.54. Both were wrong. The 52 mV was the pair_headroom
figure, which subtracts a further 50 mV, so the pair was 2 mV into triode.
The tail M5 was 65 mV into triode (Vdsat5 0.223 V against Vds5 0.158 V)
and carried 112 uA in place of 130 uA. The error at inn over the error at
vint from 4 to 7 ns gives the true feedback factor, 0.35 to 0.37, because
the summing node carries about 0.27 pF beyond C1 and Cf. Section 6 gives
the redesign that follows from these figures.

At fs, 1.32 V, 105 C a different part sets the figure. vcmi drops 44 mV when
S3 closes and recovers with about 2.5 ns, and the opening of S3 kicks it by
another 12 mV at the start of phase 2. The step then carries a slow tail of
about 4 mV, which crosses the 1% band late whenever the fast part overshoots.

One more trial was run on the merged extraction of note 5.5. At tt, 1.20 V,
27 C the step crosses zero error at about 4.5 ns, undershoots by about 1%
and returns with a time constant of several nanoseconds, which fits the
kick that vcmi takes when S3 opens (above). The vcmi decoupling CD1 was
changed in copies of the netlist and the schematic, and integrator_step
was run at the five corners and three temperatures. Sides of 9 and 12 um
(about 0.12 and 0.22 pF, scaled from 0.49 pF at 18 um) put the longest
step at 8.73 and 8.67 ns (ff, 1.32 V, 105 C, rising step), and a side of
24 um (about 0.86 pF) at 8.15 ns (tt, 1.20 V, 27 C, falling step), against
7.485 ns with the drawn 18 um. CD1 was left as drawn.

4.2 Phase margin at the cold crossings
--------------------------------------

The lead zero of M8 sits near the unity-gain frequency, so the margin moves
about 9 degrees between the MIM corners at -40 C. Each change below was run
at the 60 crossings of ota_ac (the 40 crossings and the 20 with the poly at
bcs and the MIM at wcs) and at the 60 of integrator_step.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Change
     - Least margin
     - Longest step
     - Where the step misses
   * - First cut
     - 56.0 deg
     - 7.58 ns
     - ss, 1.08 V, 105 C, poly bcs
   * - M8 from 7 to 9 fingers
     - 56.2 deg
     - 7.96 ns
     - fs, 1.32 V, 105 C, wcs
   * - M8 13 fingers, Cc 15.2 um square, I6 up by 40% (M7 52 units, M6 23
       fingers), R1 27 um, R2 40 um
     - 60.0 deg
     - 11.03 ns
     - ss, 1.08 V, 105 C, bcs, and 8.6 ns at ss, 1.08 V, -40 C, wcs
   * - R1 from 24 to 30 um
     - 55.6 deg
     - 8.60 ns
     - fs, 1.32 V, 105 C, wcs
   * - vcmi branch at twice and three times the current, same drops
     - 56.0 deg
     - 7.39 and 7.31 ns
     - ss, 1.08 V, 105 C, poly bcs
   * - M8 9 fingers and I6 up by 40% (M7 52 units, M6 23 fingers)
     - 61.3 deg
     - 8.29 ns
     - fs, 1.32 V, 105 C, wcs, and 7.4 to 7.9 ns at seven cold crossings
   * - The same with the vcmi branch at three times the current
     - 61.3 deg
     - 8.43 ns
     - fs, 1.32 V, 105 C, bcs, and 7.24 ns at ss, 1.08 V, 105 C, poly bcs;
       the supply current rises by about 420 uA, which the power limit of
       1.5 mW at typical does not leave

The M8 and I6 change was also drawn, and passed DRC and LVS by table edits
alone. Its extracted core gave 62.0 degrees at sf, 1.08 V, -40 C, bcs, but
the step at ss, 1.08 V, 105 C, poly bcs took 7.43 to 10.59 ns over the three
temperatures, so it was not kept. Runs at four cold corners and three hot
ones alone looked better for several more changes (Cc 16 um square gave 63.8 degrees, a 33 um pair with the PMOS
mirror at 0.3 um gave 61.3 degrees and 6.8 ns), but each of those checked at
every crossing put the step at 8 to 10 ns somewhere. The first cut is kept,
and the phase-margin row stays in signoff/pending.

4.3 Drops of the vcmi branch independent of the poly sheet
----------------------------------------------------------

Three ways were tried, each with the rest of the first cut.

1. R1 and R2 as NMOS in triode with the gate at vdd. The drop rose about
   twice from -40 to 105 C and the step took 8.1 to 9.8 ns at the hot
   corners.
2. vcas from a long NMOS diode standing on the replica node A (2.5 uA), with
   vcmi on R1 alone. The step took 12.7 to 15 ns. A replica node of its own
   for the diode (A2, a copy of M11 and M9) still gave 10.4 ns, and the vcas
   level sat 0.1 to 0.15 V above the window of the cascode.
3. The same diode at 0.5 uA in weak inversion, with 1 pF on vcas, to bring
   the level down. The operating point no longer reached the ramped state in
   400 ns, because the branch could not charge its decoupling.

Larger rppd drops (R1 30 um, R2 44 um) moved the step at the failing corner
to 6.9 ns but put the DC gain at 53.4 dB at fs, 1.08 V, 105 C, wcs, where
vcas then leaves the cascode no room. The settling row stays in
signoff/pending.

4.4 Gate of M12
---------------

With its gate on A, M12 shares the gate voltage of M11 and runs at the same
overdrive, while Vsd12 = Vsg6 - Vgs10 is only 80 to 130 mV. Vsd12 - Vdsat12
is -70 mV at sf, 1.08 V, -40 C. A gate from a wide PMOS diode in weak
inversion (16/0.5 um, fed by one NMOS unit finger) raised it to -26 mV
there, -18 mV at ss, 1.08 V, 105 C and -63 mV at ff, 1.32 V, 105 C. With
I10 then fixed by ibias, the integrator step at ss, 1.08 V, 105 C stretched
to 12 ns, so the change was undone.

4.5 Modulator at -0.75 FS
-------------------------

The modulator deck takes its DC input as vin_dc. With vin_dc = -0.225 V at
tt, 1.20 V, 27 C the run reached its end both with the extracted OTA core
(density 0.125, equivalent input -224.5 mV, 1009 s of analysis time) and on
the schematic with its wire loads (density 0.125, -224.3 mV, 484 s), from
`signoff sim signoff/sdm.toml modulator --at vin_dc=-0.225`, with and
without --schematic. The stop at 7.28 us that the review met was not seen
in either run, so its node and cause were not found here. `make low-input`
repeats the run with the extracted core. Both runs shared the machine with
seven others, so their times compare with each other only. The extracted
core takes about twice the time of the schematic, so the modulator and
spectrum benches were given 45 and 60 minutes.

4.6 Drawn core
--------------

The core is drawn by layout/ota.py from placement tables, 137.3 by 66.2 um.
The input pair is split into 2-finger segments in ABBA ABBA order and the
cascodes and the PMOS mirror in ABBA order, with dummies at the row ends.
The NMOS mirror takes two rows. The lowest holds Mb, M5 and M9 on the
4/0.9 um finger (53 um), and the next holds MB7 and all 37 fingers of M7 on
the 4/1.8 um finger (89 um), which sets the width of the core.

The two segments of R9 stand upright beside the right channel, left of R2
and R1. M9 stands at the right end of the lowest row, and its gate track
runs right to a short g9 trunk beside the vss trunk, level with the g9 end
of R9B. The ibias end of R9A lies over the tie strip under M7, so its
Metal4 wire crosses the core over vss. A first drawing that gave ibias a
trunk on the right ran the ibias and g9 tracks side by side across the row
and put 14.8 fF between them, a path around the filter. The drawing before
this one put M9 in a row with 22 fingers of M7, whose out track and gate bar
lay under the g9 track. g9 then shared 0.67 fF with out and 3.3 fF with g7.
The out coupling alone made the integrator step at tt, 1.20 V, 27 C creep
by 1% and settle in 11.8 ns, against 4.1 ns with that capacitor deleted
from a copy of the extraction. With MB7 beside M7, g7 and ibias now share
1.0 fF (9.6 fF before). The a track of M9 crosses the drains of M5 and
shares 2.4 fF with tail.

Every capacitor from g9 above 0.1 fF in the extraction of this drawing is
listed below. g9 shares 0.03 fF with g7 and none with out, z, x or vcas.

.. list-table::
   :header-rows: 1

   * - Other net
     - Capacitance (fF)
   * - vss
     - 6.35
   * - a (drain of M9)
     - 1.16
   * - ibias
     - 0.25
   * - vcmi
     - 0.11

The extraction of this drawing gives 421.6 fF of wiring, and the extracted
core alone has 62.0 to 79.1 degrees of phase margin at the 15 points of
ota_ac, the least at sf, 1.08 V, -40 C, bcs. The integrator step with the
extracted core settles in 4.14 ns at tt, 1.20 V, 27 C (`signoff sim
signoff/sdm.toml integrator_step`, the other cells on the schematic). The
wiring of the nets that set the margin and the bias is listed below, each
the sum of its extracted capacitors.

.. list-table::
   :header-rows: 1

   * - Net
     - Wiring (fF)
   * - x
     - 14.7
   * - z
     - 13.7
   * - d1
     - 9.8
   * - d2
     - 8.0
   * - y
     - 7.4
   * - tail
     - 24.0
   * - vcmi
     - 51.1
   * - ibias
     - 41.6
   * - g9
     - 8.0

The comparisons below were measured on an earlier drawing (107.3 by
66.2 um, 332.6 fF), before Mb, M5, M9, Cc, M13, MC, R1 and R2 changed in
the schematic and before R9 was added. Against the schematic with its wire
loads the extracted core loses 0.4 degree of phase margin at sf, 1.08 V,
-40 C. The integrator step moves more: at ss, 1.08 V, -40 C it takes
7.13 ns with the extracted core (whole sign-off run) against 4.87 ns on the
schematic, while at ss, 1.08 V, 105 C with the poly at bcs it goes from 7.58
to 7.48 ns. The cause at the cold corner was not looked into. Removing one net's wiring at a time showed where the margin goes:
x about 1.7 degrees, d1 and d2 1.4, y 1.0, z 0.8, a and b 0.7, tail 0.6.

The kit and its PCells needed these fixes:

- KLayout finds no SG13_dev PCell unless KLAYOUT_PATH points at the kit,
  and then creates no cell without an error, so the script stops with a
  hint.
- The MOS PCell leaves gate fingers unconnected. A poly bar 0.18 um above
  the active, 0.30 um tall and 0.1 um past the outer gates keeps the
  enclosure on 0.17 and 0.22 um gates.
- The PCell's diffusion columns are 0.16 um of Metal1, so every Via1 on
  them needs a 0.21 by 0.29 um Metal1 patch (V1.c, V1.c1).
- Via pads of 0.29 um and short trunks fail the minimum area of Metal2 and
  Metal3, so stacked pads are 0.4 um and wires at least 0.6 um long.
- The gate bar of a dummy reaches only 0.1 um past its outer gates, which
  left a notch in Metal1, so the bar covers every column.
- ntap1 draws nBuLay and must be 1 um wide, so tie strips are ntap1 turned
  by 90 degrees with the strip length as l.
- The out trunk beside the vcmi trunk gave 8.5 fF between them, and vcmi is
  the bench's non-inverting input, so out now has only z beside it.
- a and b routed to the left channel carried 36 and 33 fF. Trunks beside the
  pair row cut them to 15 fF each and gave back 0.45 degree.
- Magic's substrate is vss, so all wire capacitance to the substrate is
  reported to vss.

4.7 Time-step stops with the extracted core
-------------------------------------------

The first whole sign-off run with the extracted OTA core lost two modulator
runs (ss, 1.08 V, -40 C at 2.86 us and sf, 1.08 V, -40 C, bcs at 1.68 us)
and three offset samples (ff sample 6 at 0.26 us, ss samples 9 and 12 near
1.3 us) to "timestep too small" at node vdd, the stop of note 2.6. A second
whole run with rshunt = 1e9 let the two modulator runs through but stopped
others, and moved the integrator step to 8.54 ns at tt, 1.20 V, 27 C (6.73
ns with 1e12), so a 1 Gohm shunt loads some bias node and rshunt stays at
1e12.

Every node was saved over the last 8 ns before the stop at sf, 1.08 V,
-40 C, bcs. The stop falls 1.6 ns after the strobe, while the StrongARM
regenerates: the buffer node bn moves 0.45 V between two accepted points,
and r_n overshoots vdd by 11 mV. The extracted core only moves vint, and
with it the instant of a close decision. Copies of the five failing decks
were run with the options changed.

.. list-table:: Failing decks against simulator options
   :header-rows: 1

   * - Options (gear unless stated)
     - Modulator sf -40 C bcs
     - Modulator ss -40 C
     - Offset ff 6, ss 9, ss 12
   * - As signed off before (trtol = 20, 200 ps ceiling)
     - stops at 1.68 us
     - stops at 2.86 us
     - stop at 0.26, 1.32, 1.25 us
   * - abstol = 1e-10, vntol = 1e-5
     - runs to 1.75 us (copy cut there)
     - stops at 3.70 us
     - run, 131 to 173 s each
   * - the same with gmin = 1e-10
     -
     - stops at 3.70 us
     -
   * - the same with trap in place of gear
     - stops at 5.57 us
     - runs, 768 s
     - run, 100 to 114 s each
   * - trap, and 2 fF in place of 0.5 fF on bn and bp
     - stops at 3.21 us
     -
     -
   * - gear, and 2 fF on bn and bp
     - runs, 984 s
     - runs, 961 s
     -
   * - abstol and vntol with a 50 ps step ceiling
     - runs, 1215 s
     - runs, 1219 s
     -

A copy of the ss deck was saved in full around its stop at 3.70 us and
showed the same event as at sf: bn rose 0.37 V in one accepted step of
104 ps, and r_n was pushed 31 mV above vdd through the Cgd of its driver.
With a 200 ps ceiling the solver can step across the onset of the
regeneration, whose time constant is tens of picoseconds.

Fix: abstol = 1e-10 A and vntol = 10 uV in every deck and configuration,
and a 50 ps step ceiling in the modulator, offset and spectrum decks (the
integrator step deck already runs at 50 ps). Newton then stops on a
residual of 100 pA, against bias currents of 9 uA and more. Three passing
ff offset samples moved by 0.007 to 0.024 mV with the new tolerances. The
wire loads of the comparator were left at their estimate, because a
heavier load would have been chosen for the simulator and not for the
layout. The times in the table come from copies run eight at a time.

4.8 Crossings before and after
------------------------------

`make crossings` runs the short benches at the 40 crossings of process,
supply ends, temperature ends and passive corners. doc/crossings_before.md
is the first cut on the schematic with its wire loads and the headroom rows
read from device probes. doc/crossings_after.md is the same design with the
extracted OTA core (run at rshunt = 1e12, before the change of note 4.7),
and doc/headroom_after.md holds the Vdsat margins on the schematic, with
M12 now judged by Vsd12 - Vdsat12. The circuit was not changed between them,
so the tables compare the schematic estimate with the extraction.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Row
     - Before (schematic)
     - After (extracted core)
   * - Phase margin, least
     - 56.0 deg, sf, 1.08 V, -40 C, bcs
     - 55.6 deg, same crossing
   * - Integrator step, longest
     - 6.91 ns, fs, 1.32 V, -40 C, wcs
     - 8.39 ns, fs, 1.32 V, 105 C, wcs
   * - Zero over output pole
     - not measured
     - 0.58 to 1.87
   * - S4 on-resistance at vcmi, largest
     - 1.23 kohm, ss, 1.08 V, -40 C, wcs
     - 2.40 kohm, ss, 1.08 V, -40 C, bcs
   * - Vsd12 - Vdsat12, least
     - not measured (the old proxy read -43.8 mV)
     - -144.0 mV, sf, 1.32 V, 105 C, wcs

Every miss is listed in signoff/pending with its figure.

4.9 A fault on M8's gate
------------------------

M8's gate was moved in the schematic and in the layout together, so that LVS
still matches. On vdd, the fit of the compensation zero gave a negative
output capacitance at about half the points, and the post script of ota_ac
stopped, which voided every row of those runs, the phase margin among them.
On node a or with one finger, the amplifier oscillated in the servo of the
supply ramp, so the bench printed no figure. Later trials on the merged
extraction of note 5.5 (scratch copies, ota_ac at the five corners and
three temperatures) gave no figure either with the gate on vcas, vcmi,
ibias, g7, y or tail, and put the zero/pole fit out at 8 of 15 points with
M12's gate on vss.

The post script now prints the zero figures only where the fit is physical:
where it gives a negative resistance or capacitance it writes the reason to
its error output and prints nothing, so that zero_tracking fails as
unmeasured at that point while the deck's own figures (gain, phase margin,
headroom) stand. Any other error still voids the run (tests/test_post.py).

With that, M8's gate on vdd (tests/faults/m8_gate_on_vdd.patch) reads a
phase margin of 47.1 to 58.8 degrees at all 15 points of ota_ac, against
13 of 15 over 60 degrees without it (scratch run of the patched netlists,
with `signoff sim`). It stands as a [[fault]] of signoff/ota.toml against
the row ota_phase_margin_extracted, built by `make layout pex`. signoff
judges a fault only against a row that passes without it. On the drawing
of note 4.6 the row passes (62.0 to 79.1 degrees), and the fault brings it
down to 49.4 degrees at ff, 1.32 V, -40 C, with 12 of the 15 points under
60 degrees, so signoff catches it.

4.10 Systematic offset at ff, 1.32 V, 105 C
-------------------------------------------

The nominal offset of the offset bench is -6.48 mV at ff, 1.32 V, 105 C,
bcs with the extracted core (-7.15 mV with --schematic), against +0.22 to
+2.08 mV at the other four corners. Copies of the bench were run at that
corner with one part changed at a time (scratch runs, `signoff sim` and
plain ngspice on copies of its decks).

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Change at ff, 1.32 V, 105 C
     - Offset (mV)
   * - none
     - -6.48
   * - S3 and S4 ideal switches of 300 ohm
     - +0.54
   * - S3 ideal alone, S4 ideal alone
     - -151.2, +143.7
   * - PMOS halves of S3 and S4 left out
     - -16.3
   * - NMOS halves of S3 and S4 ideal, PMOS halves kept
     - +9.8
   * - none, at 27 C and at -40 C
     - -3.00, -2.36
   * - S3 and S4 ideal, at 27 C
     - +0.12
   * - S1 at twice and three times its width
     - -3.60, -2.53
   * - S2 ideal
     - -7.77
   * - 50 fF and 100 fF more on the left plate of C1
     - -4.70, -4.26

The channel charge of S3 and S4 alone would each give about 150 mV of
offset, and the two cancel to within about 5%. The rest is the offset. At
ff the NMOS halves leave the larger part and the offset is negative, while
at ss and sf the PMOS halves do. With both switches ideal the offset is
+0.24 to +0.72 mV at the five corners. The share of S3's charge that stays
on C1 when it opens depends on how firmly S1 holds the left plate, so a
wider S1 moves every corner towards the ideal-switch figure. DC leakage
into inn and the right plate (0.26 nA in phase 1 and 3.08 nA in phase 2 at
105 C) accounts for -0.26 mV. The amplifier's own input offset at mid-rail
output is +0.29 to +0.90 mV at the corners tried, of the opposite sign, and
moves by about -1.3 mV per volt of output, so its finite gain over the
levels that vint visits adds about 0.2 mV either way.

No fix was adopted. A wider S1 halves the offset at twice the width but
loads p1d and p1d_n, whose drivers in clock_gen and the non-overlap rows
were not checked with it. Shorter NMOS halves of S3 and S4, with less
charge, put S3's on-resistance at ss, 1.08 V, -40 C over 2 kohm (2.36 kohm
at 7/0.35 um). The offset stays as stated, 8.5 mV inside the limit of
15 mV, and the model takes it from its zero-input run at each corner.

5. Model
========

5.1 Settling parameters of the model
------------------------------------

A log-linear fit of the held step's error between 5% and 0.2% gave a time
constant of 5.6 ns at ss, 1.08 V, -40 C, because the tail of the step is the
slow recovery of vcmi from the S3 charge (note 4.1), while the error after
the regular phase 2 is only 0.99%. One pole of 5.6 ns would leave 28% of
the step. The model bench therefore measures the error that the held step
leaves after the median width of the regular phase-2 pulses, and solves for
the time constant with which slewing and one pole leave exactly that error
(1.57 ns there). The largest step then settles as badly in the model as on
the transistors, and smaller steps settle a little better than the slow
tail allows.

5.2 A third circuit fault for the model
---------------------------------------

Two slips were planted in sc_branch and run through the model bench at tt,
1.20 V, 27 C. Neither is kept, because neither failed a model row by its
figure.

- Both C1 units drawn at 0.572 um in place of 5.72 um. The charge transfer
  fell to 0.062 and the noise estimate rose to 0.47 mV across C1 and 1.6 mV
  referred from vint, still about 54 dB under a -6 dBFS tone in the band,
  and the transistor run of the bench then stopped at 6.03 us with the
  time-step stop of note 4.7.
- The second input of the S2N gate NOR on p2d_n in place of q, so that S2N
  closes in every phase 2. In the held step with q high, S2P and S2N then
  hold the left plate at a divider of the references and the step was
  0.1 mV, so the settling law had no solution and the bench stopped.

A first-order loop takes an input and its own DAC through the same C1, so
an error that mixes the input with the references (incomplete sampling, a
divider in phase 2) cancels in the ones density, and the model's SNDR moves
only with the swing, a gain under about 10, or slewing that truncates the
largest step. Those live in the drawn OTA core.

An error that scales the input alone does not cancel. The third slip puts
the input switch S1 on the early phase p1 and the right-plate switch S3 on
the delayed phase p1d, the two phases swapped, so that S1 opens first and
leaves its channel charge, which falls as the input rises, on C1: bottom-plate
sampling is lost. One run of the model bench at tt, 1.20 V, 27 C with the
slip read an offset of -21.0 mV at zero input (0.2 mV without it), which the
model takes in, and a transistor density of 0.6019 at +FS/4 against the
model's 0.5900, that is 2.39% FS against the limit of 1% FS; the model's
SNDR stayed at 49.0 dB. This slip is kept as the planted fault of the model
(tests/faults/sampling_phases_swapped.patch).

A fault reruns its row at every corner of its configuration, and the model
bench takes about 20 minutes of one core at each corner, so a fault in
signoff/sdm.toml would have added about half an hour to every CI run after
the main run. The fault therefore stood in a configuration of its own,
which held the model bench at the typical corner alone with the same limit.
It now stands in signoff/sdm.toml on a row of the project's own that names
the typical corner alone (note 5.6).

5.3 Run time of the whole sign-off
----------------------------------

Run E (`.ci/run` on a clean clone of commit c00611c, with an empty HOME)
took 3530 s, 59 minutes, on 8 cores, while one core also ran `make
long-spectrum`. The spec check of signoff/sdm.toml took 3415 s, and
signoff/model_fault.toml ran on one core beside it (1181 s for its spec
check and 1220 s for its fault). The spectrum run alone took 2053 s of
analysis time, each modulator run 915 to 962 s, each 512-cycle transistor
run of the model bench 969 to 1038 s, and each mismatch sample of the
offset bench 137 to 261 s. The model bench repeats the 512-cycle transistor
run at each corner, because a bench shares no results, and so doubles the
modulator's share. The CI aim of 30 minutes is missed by that much, and no
record was shortened to meet it. An earlier whole run on the same circuits
and benches, before the model's fault had a configuration of its own, took
about 70 minutes on another machine of the same size. Run F, the same on a clean clone of
commit 964f4e0 (documents and plots changed, circuits and benches not),
took 2972 s, 50 minutes, with nothing else on the machine, and gave the
same figures.

The cost is in the devices: the extracted core has one PSP instance a
finger (about 150, against 21 instances with fingers on the schematic), and
a run spends about 3 ms a time step on them. Copies of the decks were timed
with other solver settings, up to eight at a time:

.. list-table:: Solver settings against run time
   :header-rows: 1

   * - Setting
     - Deck
     - Result
   * - KLU in place of Sparse 1.3
     - offset, tt, sample 1, 81 cycles
     - 126 s against 126 s
   * - 100 ps step ceiling in place of 50 ps
     - the same
     - 103 s against 126 s, 30% fewer points
   * - 200 ps ceiling
     - modulator, sf, 1.08 V, -40 C, bcs, 300 cycles
     - stopped at 3.40 us ("timestep too small", note 4.7)
   * - 200 ps ceiling, trtol = 7
     - the same
     - 588 s against 545 s with the signed-off settings
   * - 200 ps ceiling, and breakpoints every 100 ps from 0.6 to 4.2 ns after
       each clock edge, over the strobe and the regeneration
     - the same, and ss, 1.08 V, -40 C, wcs
     - 466 and 482 s, both ran through
   * - 49 in place of 81 cycles (32 counted)
     - offset, tt, 16 samples
     - about 97 s against 133 s a sample, offsets within 0.14 mV

None was adopted: the gains are 14 to 27% of a bench, each needs its own
check over every corner and sample, and none brings the whole run near 30
minutes. KLU also breaks .noise (kit notes).

Run G, the first whole run with the merged fingers of note 5.5 (`.ci/run` on
a clean clone of commit e5d93fd with an empty HOME), took 2399 s, 40
minutes. Each modulator run took 483 to 510 s of analysis time, the spectrum
run 1386 s and an offset sample about 85 s. signoff starts the benches in
the order of the rows, so the spectrum run started 680 s into the spec
check, after the 48 offset samples, and the model benches ran last. The
spec check of signoff/sdm.toml took 2292 s. Run G did not pass: two
layout builds of the faults of signoff/ota.toml ran at once and collided in
the temporary folder of the kit's PCell library, and the spectrum record
held three rows with one printed time, which the record reader refused.
Each layout build now has its own temporary folder, and the reader keeps
the last of equal times (tests/test_records.py).

Run H, the same on a clean clone of commit 63e47e8 with both mended, passed
(exit 0, SIGNOFF OPEN with only pending rows failing) in 1879 s, 31
minutes, while up to three scratch ngspice runs of the offset study of note
4.10 shared the machine for most of it. The spec check of signoff/sdm.toml
took 1740 s, the spectrum run 920 s and each modulator run 535 to 561 s of
analysis time. That meets the aim of about 30 minutes on 8 cores, so the
run-time item is closed.
Run I, the same on a clean clone of commit ac4205a (documents, plots and
comments changed against run H) with nothing else on the machine, took
1746 s, 29 minutes, with the same verdicts and a spec table equal to run
H's.

5.4 Bench traps of the model decks
----------------------------------

- The gain deck first stepped its output level with a vector inside the
  control loop. Each ac analysis makes a new current plot, so the vector
  was lost after the first level and no gain line was printed. The levels
  are now a foreach list of strings.
- The noise deck first gave its input source no AC value, so ngspice
  aborted the sweep with "ac input not found". Vin now has ac 1.
- The gain and noise decks took their operating points afresh, with no
  check against the state that a supply ramp reaches. Both now ramp the
  supply with the servo closed, take the operating point, and print its
  distance from the ramped state in x and out (gain_startup_mv,
  noise_startup_mv, and noise_phase2_mv for the second phase of the noise
  deck). The model bench stops above 10 mV, as ota_ac does. The gain deck
  read under 0.001 mV at the five corners (scratch runs of the deck alone).
  The noise deck did not: at ff, 1.32 V, 105 C its old operating point had
  inn at -1.39 V, vcmi at -0.73 V, out at 0 V and x at vdd. The unbounded
  servo source had driven inn below ground, which turned S4N on through its
  grounded gate (2.5 mA) and, with S3N, pulled vcmi down while the amplifier
  was off. Scratch runs of the old deck at the five corners found that
  state in both phases at four corners and in the second phase at sf,
  1.08 V, -40 C, bcs, so the model's noise so far came from it.
  Holding the servo between the rails removed it at the five corners
  (distances under 0.001 mV in both phases). Node sets alone did not: they
  cured the hot corners and left both cold ones in the same state.
- At the true operating point the noise of the second phase is much larger.
  Scratch runs of the noise deck alone with the extracted core read, at ff,
  1.32 V, 105 C, 1.47 mV at vint against 0.11 mV, and 0.43 mV across
  C1 against 0.25 mV. From 1 kHz to 100 kHz alone the second phase gives
  1.18 mV. At 1 kHz the largest parts are the gate and junction leakage
  noise of S4N and S4P, a current into inn that Cf integrates, and the
  flicker noise of M11 and M13, which moves vcmi. In the modulator the
  loop takes a current into inn as an input of i/(fs C1), and vcmi reaches
  C1 in phase 1 and the amplifier in phase 2, so most of both cancels
  there. The integration still starts at 1 kHz, so the noise estimate is
  pessimistic by that much. The model's figures in the datasheet come from
  the true operating point.
- signoff refused a row's `at = {cycles = [...]}` for a deck that used
  cycles only inside another .param line ("the deck ... never uses
  {cycles}"). spectrum.sp now takes cycles in its .tran line, which moved
  no figure: run E read 49.3 dB, as the run on the earlier sources did.

5.5 Parallel fingers of the extraction merged
---------------------------------------------

Magic writes one PSP instance for every gate finger, 147 in the core, and
the solver spends most of each time step on them (note 5.3). With
capacitance-only extraction the fingers of one device share their four
nets and nothing lies between them, so they are exactly one device of
multiplicity m. `make pex` takes Magic's netlist from `signoff extract`
and flaxsig/merge_fingers.py writes each group of parallel fingers as one
instance with m, the schematic device's name and the mean diffusion area
and perimeter on each net. That keeps the junction area of every net, and
the kit then draws one mismatch sample with the sigma of the whole area,
as for the schematic's device with its fingers. The 8 dummy fingers, whose
four terminals are vss, are left out, as LVS leaves them out. The script
stops on a finger that matches no schematic device, on a schematic device
with no finger, and on widths that do not add up to the schematic's.
signoff takes the file as the project's own extraction: LVS matches it
against the schematic and it must hold Magic's capacitance.

The merged netlist has 19 MOS instances. On it, the worst phase margin and
the longest integrator step of `signoff sim` at the five corners were those
of run E with one instance a finger (55.598 degrees at sf, 1.08 V, -40 C,
bcs and 7.485 ns at ss, 1.08 V, 105 C, poly bcs), and the 512-cycle
modulator run at tt, 1.20 V, 27 C took 420 s of analysis time against 915
to 962 s a corner in run E. The names also let device probes reach the
extracted core: a copy of ota_ac read Vds of M1 through
@n.xdut.xm1.nsg13_lv_nmos[vds] as 201.9 mV at tt, 1.20 V, 27 C, the figure
that the labelled nets give.

`make pex` runs `signoff extract` into a fixed folder, so two make targets
that both rebuild the extraction must not start at once: `make model-hot`
and `make model-sweeps` started together after a layout change, and the
second stopped with "another run is using build/signoff/ota.extract.ota".
It was started again once the first had built the netlist.

The offset sigma moved. Run E, with one instance a finger, read 1.70 to
1.88 mV over 16 samples at the three corners that the row names, and run G
on the merged netlist read 2.96 to 3.61 mV. The kit's model draws the
threshold shift of an instance with a sigma that falls as 1/sqrt(m w l),
but its length and width errors (2 and 4 nm) once an instance whatever its
size. One instance a finger averaged those over the fingers, while the
merged device, like a schematic device drawn with ng fingers, takes one
draw for all of them. The first cut on the schematic read 2.49 mV. The
larger figure is kept, and it meets the limit of 5 mV.

5.6 Run time of the long decks
------------------------------

The last whole CI run before these changes took about 217 CPU minutes of
analysis time, more than a two-core machine can give in the 120 minutes of
a CI run. Three changes bring it down, and no row, corner or mismatch
sample was dropped.

The offset record counts 16 decisions after the 16 discarded cycles, in
place of 64, so the deck runs 33 cycles and not 81. The offset is taken from
charge balance, the ones density corrected by the change of vint, so a short
record loses little. The 81-cycle nominal records (extracted core, `signoff
sim` of the offset bench on the sources before the change) were read over
both windows.

.. list-table:: Nominal offset from a short and a long counted record
   :header-rows: 1

   * - Corner
     - 16 decisions
     - 64 decisions
   * - tt, 1.20 V, 27 C
     - 0.253 mV
     - 0.220 mV
   * - ss, 1.08 V, -40 C
     - 1.868 mV
     - 1.819 mV
   * - ff, 1.32 V, 105 C
     - -6.399 mV
     - -6.482 mV

A discard of 8 cycles read -6.151 mV at ff, 0.33 mV short of the settled
figure, so the discard stayed at 16 cycles on that circuit.

The redesigned circuit (section 6) added 52 switching devices in the gate
boosts, and its whole run K took 156.4 CPU minutes, over the 150 of the
run-time budget (run J read 145.3 on nearly the same sources, so the figure
moves by several percent from run to run). The records of run K were read
again with fewer discarded cycles. With 8 in place of 16 the nominal
offsets moved by 0.02 mV at ss, 1.08 V, -40 C and ff, 1.32 V, 105 C, by
0.24 mV at tt, 1.20 V, 27 C, and two mismatch samples by under 0.01 mV,
against a sigma limit of 5 mV. The offset deck now discards 8 cycles and
runs 25, and one run takes about 27 s of analysis time in place of 31 to
37 s. Run L, on the sources with the shorter discard, took 144.6 CPU
minutes of analysis time in 221 ngspice runs and 31 minutes on 8 cores.

The 50 ps ceiling of the modulator, offset and spectrum decks (note 4.7)
is needed only while the comparator strobes and regenerates. Two sources
of the bench's own (benches/strobe_step.inc), a sine and a cosine of
1.2 GHz on 1 pF each, run from 0.4 to 3.5 ns after every rising clock
edge and touch nothing else in the circuit. The truncation error of their
charge holds the step under 50 ps over that window, which covers the
strobe (0.66 ns after the clock edge at ff, 1.32 V, 105 C, 1.34 ns at ss,
1.08 V, -40 C) and the latch's decision (q at most 2.75 ns after the edge
at ss, 1.08 V, -40 C). The ceiling is 200 ps elsewhere. Most of the time
of a run is spent in the clock edges, where the truncation error already
holds the step near 12 ps, so the change saves less than the count of
points suggests. Copies of the modulator deck, 100 cycles at tt, 1.20 V,
27 C with the extracted core, gave the equivalent input of 80 counted
decisions and its CPU time.

.. list-table:: Step control against run time and the equivalent input
   :header-rows: 1

   * - Setting
     - CPU time
     - Equivalent input
   * - 50 ps ceiling (as before)
     - 85.3 s
     - 75.10 mV
   * - 25 ps ceiling
     - 114.3 s
     - 75.00 mV
   * - 25 ps ceiling, trtol = 5
     - 145.5 s
     - 75.34 mV
   * - 200 ps ceiling, no step limit at the strobe
     - 64.4 s
     - 75.31 mV
   * - 200 ps ceiling and the step limit at the strobe
     - 70.1 s
     - 75.27 mV
   * - the same with reltol = 2e-4
     - 52.8 s
     - 74.57 mV
   * - the same with reltol = 3e-4
     - 49.9 s
     - 74.91 mV

The equivalent input spreads over 0.34 mV with the solver settings alone,
and the new setting lies inside that spread. reltol above 1e-4 was not
kept: over 512 counted cycles it moved the equivalent input at tt by
-1.1 mV (2e-4) and -1.2 mV (3e-4), outside that spread. A 200 ps ceiling
without the step limit at the strobe is the setting that stopped in note
4.7, and was not tried again at the cold corners.

The planted fault of the sampling phases had a configuration of its own,
whose spec check repeated the typical model bench
of signoff/sdm.toml. It is now held to a row of the project's own in
signoff/sdm.toml, model_agreement_typical (the model agreement at typical
alone), and signoff reruns only that row's corner for the fault, so the
model bench runs six times and not seven.

The table gives the CPU time of single runs before and after, the analysis
time that each ngspice log prints, all with the extracted OTA core and the
other blocks from their schematics. Before is a `signoff sim` run of the
bench on the sources ahead of these changes (the offset at tt is the zero
run inside the model bench), after is the whole run of `.ci/run` on the
sources of commit ad014ac with three runs at a time. Both shared
the machine with other work, so single figures carry some tens of percent.

.. list-table:: CPU time of single bench runs
   :header-rows: 1

   * - Run
     - Corner
     - Before
     - After
   * - modulator, 529 cycles
     - tt, 1.20 V, 27 C
     - 443 s
     - 373 s
   * - modulator, 529 cycles
     - ss, 1.08 V, -40 C
     - 445 s
     - 388 s
   * - spectrum, 1041 cycles
     - tt, 1.20 V, 27 C
     - 862 s
     - 714 s
   * - model bench, all its runs
     - tt, 1.20 V, 27 C
     - 533 s
     - 412 s
   * - its transistor run at +FS/4
     - tt, 1.20 V, 27 C
     - 439 s
     - 367 s
   * - offset, nominal
     - tt, 1.20 V, 27 C
     - 67 s
     - 25 s
   * - offset, nominal
     - ss, 1.08 V, -40 C
     - 74 s
     - 24 s
   * - offset, nominal
     - ff, 1.32 V, 105 C
     - 71 s
     - 24 s

The whole run of `.ci/run` took 116.2 CPU minutes of analysis time in 215
ngspice runs: offset 21.8 (53 runs of 22 to 27 s), model bench 34.1 (five
corners), its fault 6.6, modulator 29.8, spectrum 11.9, and the short
benches and the clock fault 12.0. Every row gave the same verdict as run H.

.. list-table:: Figures that moved, run H against the run above
   :header-rows: 1

   * - Figure
     - Run H
     - After
   * - Ones density at +FS/4, five corners
     - 0.615 to 0.629
     - 0.615 to 0.629
   * - Offset sigma, worst of three corners (ff, 1.32 V, 105 C)
     - 3.61 mV
     - 3.60 mV
   * - Nominal offset, ff, 1.32 V, 105 C
     - -6.48 mV
     - -6.60 mV
   * - Nominal offset, tt, 1.20 V, 27 C
     - 0.22 mV
     - 0.45 mV
   * - Transistor SNDR at tt (fitted shape, in-band bins)
     - 49.2 dB, 49.3 dB
     - 48.3 dB, 46.9 dB
   * - Power at tt
     - 1.06 mW
     - 1.06 mW
   * - Model SNDR, worst corner (ff, 1.32 V, 105 C)
     - 45.8 dB
     - 46.4 dB
   * - Model SNR, worst corner (ff, 1.32 V, 105 C)
     - 50.2 dB
     - 50.7 dB
   * - Model against transistors, worst corner
     - 0.18% FS
     - 0.13% FS
   * - Sampling-phase fault, model against transistors at tt
     - 2.40% FS
     - 2.49% FS

The transistor SNDR moves with the idle pattern that the start state sets
(note 2.8), and the model's with its offset parameter (the datasheet gives
45.2 to 48.9 dB at tt over start states and seeds). Both stay within those
spreads.

The default make target ran the modulator and the spectrum together and
printed nothing until the spectrum ended, about 30 CPU minutes. It now runs
the modulator's rows alone, 5.7 CPU minutes (user and system time of the
whole target), and `make spectrum` runs the spectrum, 11.1 CPU minutes.

6. Redesign of the tail, common mode and right-plate switches
=============================================================

Figures in this section come from `signoff sim` and `signoff run` of copies
of the cells on the schematic with its wire loads (scratch configurations
of ten crossings, not kept), unless they name the extracted core.

6.1 What limited the first cut
------------------------------

Two rows missed on the extracted core: the phase margin (55.6 deg at sf,
1.08 V, -40 C, bcs) and the integrator step (7.485 ns at ss, 1.08 V,
105 C, poly bcs). Each change of Cc, M8 or I6 in section 4 moved one row
across its limit and the other away from it, because three parts of the
circuit cost settling time that the amplifier had to buy back with
bandwidth, and bandwidth cost phase margin cold.

- The tail M5 ran at 10 uA on a 4/1.8 um finger. At ss, 1.08 V, 105 C its
  Vdsat was 0.223 V against Vds5 = 0.158 V, so it sat 65 mV in triode and
  carried 112 uA instead of 130 uA. The old tail_headroom row judged
  Vds5 - 0.15 V and read +8 mV there.
- S3 and S4 were complementary switches of 10 um a side, sized for 2 kohm
  where neither device conducts well (vcmi near 0.5 V at 1.08 V). With the
  pair and the wiring the summing node carried about 0.27 pF beyond C1 and
  Cf, and the feedback factor in phase 2 was 0.37 against the 0.54 of
  note 4.1. The time constant of the linear part, about 1.1 to 1.5 ns,
  matched 1/(2 pi beta f_u) for beta = 0.37.
- vcmi recovers from the S3 charge through the branch's own resistance,
  about 2 kohm, and follows the pair's kick when S3 opens.

6.2 Changed circuit
-------------------

The table lists the changes. Everything else, the pair, the cascodes, the
mirrors M3 and M4, the second stage and the bias chain of M8, is as
before.

.. list-table::
   :header-rows: 1
   :widths: 25 35 40

   * - Part
     - Before
     - After
   * - Mb, M5, M9 finger
     - 4/1.8 um at 10 uA
     - 4/0.9 um at 5 uA, a quarter of the density
   * - M5, M9
     - 13 and 4 fingers
     - 30 and 7 fingers, I5 about 140 uA at tt
   * - M9's gate
     - on the ibias line
     - through R9, 50 kohm of rppd in two segments
   * - Cc, M8
     - 14.7 um square (0.33 pF), 7 fingers
     - 16 um square (0.39 pF), 8 fingers
   * - vcmi branch
     - M13 4 fingers, MC 18, R1 4/24 um, R2 4/36 um, about 100 uA
     - M13 8 fingers, MC 36, R1 6.9/25 um, R2 7.38/36 um, about 250 uA
   * - S3, S4
     - NMOS 10/0.5 um and PMOS 10/0.13 um, two fingers each
     - one NMOS 4/0.13 um each, with a boosted gate

Each boost has a capacitor Cb of 4.6 um square, a PMOS pass device that
hands the boosted node t to the gate, a weak precharge PMOS gated by the
switch gate, a pair of PMOS that switch the shared well to the higher of
vdd and t, a cascoded pull-down, a kick capacitor Ck on the pass device's
gate, and a small delay chain (two inverters, a NOR and a NAND) that orders
the edges from the switch's own phase. The gate reaches 1.47 to 1.75 V, so
Vgs is 0.93 to 1.26 V at vcmi, and S3 and S4 read 0.16 to 0.36 kohm at the
five corners and three temperatures (switch bench, schematic), against
2 kohm. Their junctions and straps add about 10 fF to the summing node,
where the old switches added about 100 fF. The largest steady voltage
across any oxide of the boost is the supply, and the largest transient one
is 1.36 V at ff, 1.32 V, -40 C, for tens of picoseconds at each edge
(integrator_step records, schematic).

Doubling C1 and Cf (200 and 400 fF) was tried first. The feedback factor
rose to 0.47, but the step at ss, 1.08 V, 105 C, poly bcs still took 6.9 to
7.6 ns, because the DAC and right-plate switches then formed a second time
constant with the larger C1, and the doubled S3 charge moved vcmi by 60 to
75 mV in each phase 1. C1 and Cf stay at 100 and 200 fF. A capacitor of
0.5 pF on the tail node, to keep the pair's common-mode kick off vcmi,
moved the step by under 0.05 ns and was not kept.

6.3 Headroom of the first-stage stack
-------------------------------------

The table gives the stack at the crossings where it is tightest, from
ota_ac with the extracted core (`signoff sim` of the final sources) and
from ota_op on the schematic. Margins are each device's Vds less its own
Vdsat.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Crossing
     - vcmi
     - Vds5 - Vdsat5
     - Vds1 - Vdsat1
     - Vds1C - Vdsat1C
   * - ss, 1.08 V, 105 C, poly bcs
     - 0.509 V
     - +5.5 mV
     - -2 mV
     - +36 mV
   * - ss, 1.08 V, 105 C, poly wcs
     - 0.54 V
     - +34 mV
     - +27 mV
     - -25 mV
   * - sf, 1.08 V, -40 C, bcs
     - 0.565 V
     - +61 mV
     - +54 mV
     - +99 mV
   * - ss, 1.08 V, -40 C, wcs
     - 0.590 V
     - +63 mV
     - +57 mV
     - +24 mV

At 1.08 V and 105 C the stack has no room for the poly corner. The drops of
R1 and R2 move together with the sheet, so the pair sits at its Vdsat with
the poly at bcs and the cascode 25 mV inside triode with the poly at wcs,
where the DC gain is 55.5 dB. R1 and R2 were set to split that spread (note
6.7). Drops that follow Vdsat in place of the sheet would remove it, and
were not built.

6.4 Settling and phase-margin budget
------------------------------------

The table gives the figures of the extracted core at the corners that
bound them (`signoff sim` of integrator_step and ota_ac on the final
sources, with the other blocks on the schematic).

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Corner and temperature
     - Unity-gain frequency
     - Phase margin
     - Integrator step
   * - ss, 1.08 V, 105 C, poly bcs
     - 341 MHz
     - 78.5 deg
     - 6.85 ns
   * - sf, 1.08 V, -40 C, bcs
     - 650 MHz
     - 61.3 deg
     - 3.5 to 4.1 ns
   * - tt, 1.20 V, 27 C
     - 485 MHz
     - 71.1 deg
     - about 4.1 ns

The step at ss, 1.08 V, 105 C, poly bcs read 6.42 ns in run J and 6.85 ns
in runs K and L, which differ only in the wire load of C1's right plate (3
and 4 fF). With 3.5, 4 and 5 fF the falling step is 316.8 mV and takes
6.85 to 6.86 ns, and with 3 fF the loop reaches the held phase from
another state, the step is 320.0 mV and it takes 6.42 ns (`signoff sim` of
that bench alone, extracted core). The falling step crosses the 1% band
with a slope of about 1% a nanosecond, so a few millivolts of start state
move the figure by 0.4 ns, and 6.85 ns, with 0.15 ns of margin, is the
figure to design against.

At ss, 1.08 V, 105 C, poly bcs the step splits into about 0.3 ns of p2d
delay and the boosted gate's rise, about 1 ns of slewing and a linear part
whose time constant is about 1.0 ns with a feedback factor near 0.5. The
supply current of the OTA at tt, 1.20 V, 27 C is 0.975 mA (ota_ac,
extracted), against 0.84 mA before.

6.5 Gate boost of S3 and S4
---------------------------

The first boost lifted Cb with the phase and passed t to the gate through a
PMOS gated by the complement phase. The review of section 6 found three
faults in it. The pass device's gate sat at vss while its source was at
1.7 to 1.8 V, so its oxide saw more than the supply in every phase. The
precharge PMOS kept its well on t, which fell about 0.45 V below vdd after
each phase and forward-biased the junction by up to 0.9 V. And the boost
depended on the order of the p1 and p1_n edges: with p1_n 100 ps ahead of
p1 the gate reached only 0.89 V at ss, 1.08 V, -40 C (a scratch deck of the
branch with skewed phases), because the hold of the pass device's gate was
still on when the kick came.

Fixes, in the order they were made: the pass device's gate is kicked down
from vdd through Ck to about 0.4 vdd and never reaches vss; the wells
follow the higher of vdd and t; the kick and the pull-down were taken from
a local inverter of the phase, which made the boost independent of the
complement line. That version lifted Cb one gate delay before the pass
device opened, so t rose to 2.0 to 2.1 V against a gate still near vss,
and the precharge PMOS saw 1.7 to 2.0 V across its oxide at each rising
edge. Gating the precharge from the delayed phase removed that, but let it
conduct while the gate was high at ff, 105 C; the gate drooped by 0.23 V
over a held phase 2 and the step crept for 30 ns (14.4 ns at ff, 1.32 V,
105 C). The final boost orders every edge from the phase alone with a NOR
and a NAND of the phase and its twice-inverted copy, as the netlist's
comments describe, and keeps the precharge gated by the switch gate. The
skew test then reads the same gate level for p1_n 100 ps early or late.
The planted fault of the sampling phases, which swapped S1 and S3, had to
follow the boost: it now feeds the boost of S3 with p1d in place of p1,
and S1 with p1 in place of p1d.

6.6 Bias line and vcmi
----------------------

With the new tail, the held step at tt, 1.20 V, 27 C undershot by 1% and
came back with a time constant of about 3 ns (7.5 ns on the extracted
core). vcmi followed the same curve by about 2 mV. The tail swings by tens
of millivolts in each integrating phase and kicks the ibias line through
the Cgd of M5, which has twice the width it had. M9 carried the kick to
node A and M13 to the vcmi branch, whose level moves by about 2.5 mV for
each percent of its current. Filtering M9's gate through R9 removed the
drift on the schematic (4.1 ns). On the first drawing with R9 the step
still crept by 1% over 12 ns (11.8 ns), and deleting the 0.67 fF from out
to g9 alone in a copy of the extraction brought it back to 4.1 ns: g9 is a
high-impedance node, and out swings by 0.3 V. The drawing now keeps every
out track out of the row of M9 and puts vss between them (no capacitance
from out to g9 is extracted), and the step at tt reads 4.14 ns.

6.7 DC gain with the poly at wcs
--------------------------------

With M9 on eight fingers the extracted core read 54.93 dB at the locked
ss, 1.08 V, -40 C corner run at 105 C, where the poly is at wcs and the
cascode sits in triode. M9 on seven fingers lowers I6 by about 12% and
gives 56.3 dB on the schematic, but it also lowers the vcmi branch current,
and with it the drops of R1 and R2 by about 25 and 35 mV, which put the
tail 16 mV and the pair 12 mV inside triode at ss, 1.08 V, 105 C, poly bcs.
R1 and R2 were narrowed to 6.9 and 7.38 um at their drawn lengths (the
resistance of 29 and 39 um at 8 um), and M8 took an eighth finger to
restore the phase margin that the lower I6 cost (58.96 to 64.06 deg at sf,
1.08 V, -40 C, bcs on the schematic).

6.8 Settling with the bench current 10% low
-------------------------------------------

Runs J and L met every row of the specification on the extracted core,
but the project's own row integrator_settling_ibias read 7.04 and 7.05 ns
at ss, 1.08 V, 105 C, poly bcs with 9 uA into ibias (6.42 and 6.85 ns at
10 uA). Three changes were
tried with `signoff sim` of integrator_step at that corner, the OTA
extracted.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - Step at 9 uA
     - Cost
   * - S3 and S4 at 3 and 2.5 um in place of 4 um, for less capacitance on
       the summing node
     - 7.03 ns
     - none measured
   * - Every device of the boost's delay chain twice as wide, so that S4
       closes sooner
     - 7.02 ns
     - the held step no longer settles within its window at two points
   * - M5 on 32 fingers in place of 30 (schematic)
     - 6.66 ns
     - phase margin 61.2 deg at sf, 1.08 V, -40 C, bcs on the schematic,
       about 59 deg extracted, and 60.0 deg at 11 uA on the schematic

The step at 9 uA is set by gm1, and the phase margin at 11 uA by the same
gm1 against the second stage's poles, so the two rows of the bench current
leave no room for each other with this amplifier. The row stays in
signoff/pending with its figure.

7. Second-order loop
====================

Figures in this section come from `signoff sim signoff/sdm2.toml` of single
benches with both OTAs extracted, unless they name another run.

7.1 Cells
---------

sdm2 is built from sdm's leaf cells. The boosted right-plate switch and the
DAC switch pair with its gate logic became cells of their own
(boost_switch, dac_switch), so that both branches use them. sc_branch is
the same circuit as before, and the integrator step of sdm at ss, 1.08 V,
105 C, poly bcs read 6.85 ns at 10 uA and 7.05 ns at 9 uA before and after
the change. The new order of the devices gives the mismatch runs other
draws, and the offset sigma of run O is 1.91 mV against 1.89 mV in run M.
The first branch, sc_branch1, is sc_branch with four more units
of Cf (Cf1 = 400 fF). The second branch, sc_branch2, holds C2 = 200 fF and
C3 = 100 fF on one right plate with one S3/S4 pair and Cf2 = 400 fF. C2's
input and vcm switches are S1's pair doubled, and C3's vcm switch is S1's
pair. The sizes follow the second-order plan in the architecture, section
10. A ratio of 1.5 on all three capacitors was tried for a larger feedback
factor (note 7.2).

7.2 Bench current of the second OTA
-----------------------------------

At 10 uA the second integrator's 0.2 V step took 7.13 ns at ss, 1.08 V,
105 C, poly bcs. The record showed no ringing. After the first nanosecond
the error fell with one time constant of 1.44 ns, so the loop's bandwidth
of about 110 MHz set it. Two changes were tried at that corner.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Change
     - Second step
     - Cost
   * - C2, C3 and Cf2 at 300, 150 and 600 fF, feedback factor 0.45
     - 7.99 ns
     - the load on vint2 grows faster than the feedback factor
   * - ibias2 at 12 uA in place of 10 uA
     - 6.65 ns
     - about 0.2 mW

The second OTA now runs at 12 uA into ibias2. That is a bench current of
the pin and not a change of the cell, so the drawn core is the same in
both places. The first integrator's step (0.15 V at a feedback factor of
0.52) takes 4.9 ns at the same corner with 10 uA.

7.3 Loop gain in the integrator's own loop
------------------------------------------

benches/loops2.sp breaks each OTA's loop at its inverting input with the
switch gates held at the levels of one phase. The OTA's input capacitance
is not small against the summing node, so a series voltage injection alone
reads the loop gain 13% high on a loop of known return ratio
(tests/cases/loop_probe.sp). With the shunt current injection beside it,
the combined figure equals the return ratio to 1e-6. The gate of the closed
right-plate switch is held at vdd + 0.4 V, because an operating point
cannot keep the boost.

The first version of the deck reached the operating point through a
servo with a bare 1 nH inductor, as the noise deck does. At ff, 1.32 V,
-40 C the servo rang with the summing node all through the supply ramp,
and vint1 ended 218 mV away from the operating point. A 1 kohm resistor
in series damps it, and the startup row now holds the ramped state to the
operating point within 10 mV. The noise deck's servo had the same fault: with
sdm2's Cf1 of 400 fF it rang through the ramp at ss, 1.08 V, -40 C, the
model bench stopped on a phase-1 operating point 70 mV from the ramped
state, and the same 1 kohm mended it (noise figures at tt moved by under
0.01%). Only the phase-2 operating point of loops2 is held to the ramped
state; the phase-1 point is taken from an operating point after the
switch levels change, as in the noise deck.

7.4 Step bench
--------------

benches/steps2.sp closes each integrator in a first-order loop of its own,
with a comparator on its output, and holds phase 2 twice for 33 ns. Loop A
gives the first integrator its largest steps (a1 x 0.6 V = 0.15 V). Loop B
feeds vint1 from a source, so that the second integrator takes its largest
steps of 0.2 V (vint1 at vcm -+ 0.25 V with the opposite DAC level). A
step ceiling of 100 ps in place of 50 ps moved the figures by under
0.02 ns and saved a quarter of the run. The second integrator as the load
of C2 on vint1 was dropped from loop A, because C2 is away from vint1 in
phase 2. With it the first step read 4.89 ns and without it 4.85 ns, and
the run took 39 s in place of 29 s.

7.5 Clock generators
--------------------

The phase lines of sdm2 carry about twice sdm's load. The charge that each
line draws per edge from the switch gates and the comparator was read from
a scratch deck with ideal phases: the second branch adds 11 fF to p1 and p2,
19 fF to p1d and 14 fF to p2d. With clock_gen's bench loads doubled, the
non-overlap grew to 424 ps at ss, 1.08 V, -40 C, and to 465 ps with them
tripled, against 400 ps at most. Each integrator now has its own clock
generator. The first drives the first branch and the comparator, the load
of sdm, and the second drives the second branch alone. The second's bench
loads are the charges above with 5 fF of wire on each line, and its
non-overlap reads 164 to 375 ps with the longest lag 290 ps (rows of
signoff/sdm2.toml). The two generators take the same clk, and their phases
differ by the difference of their loads, tens of ps, against a non-overlap
of at least 150 ps.

7.6 Model and its bench
-----------------------

The second integrator is a model of its own (model/sdm2.sv), which leaves
the first-order model's figures unchanged. The model bench of sdm2
(flaxsig/model_bench2.py) takes both OTA gain tables (10 and 12 uA), the
comparator's offset and hysteresis, both integrators' steps, the noise of
the first integrator and its offset at each corner. The offset comes from
the first integrator in a first-order loop (benches/model/offset1.sp),
because the second integrator's offset moves only the level about which
vint1 settles. The model starts from vint1, vint2 and the last decision of
the transistors at the first counted strobe.

7.7 Noise of the second-order loop
----------------------------------

The sampled-noise estimate (datasheet section 9) read 0.28 to 0.96 mV a
sample for sdm2's first integrator over the five corners (run O), against
0.18 to 0.23 mV of kT/C for C1. The cold corners are near kT/C and the
flicker part. At the hot corners the bias noise of the OTA's vcmi branch
dominates: it reaches vcmi up to about 13 MHz, where R9 and M9's gate end
it, and it stands on C1's right plate in both phases. In run O the
estimate counted it twice, as if the two phases were independent, and at
ff, 1.32 V, 105 C the parts were 0.69 mV sampling, 0.58 mV integrating and
0.34 mV flicker, and the model's SNDR at -6 dBFS read 59.7 dB against the
design's own 60 dB. At tt, 1.20 V, 27 C, where the row read 61.6 dB, 35
seeds and starts read 58.3 to 61.4 dB (median 59.5 dB).
Three changes were tried against it.

.. list-table::
   :header-rows: 1
   :widths: 45 25 30

   * - Change
     - Noise at ff, 1.32 V, 105 C
     - Cost
   * - 10 pF from vcmi to vss in sc_branch1
     - 0.58 mV at tt (0.81 mV before)
     - the first integrator's step took 10 to 14 ns at every corner,
       because vcmi then recovers from each switch kick with 20 ns
   * - 2 pF from vcmi to vss
     - 0.85 mV (0.96 mV before)
     - the first step took 7.74 ns at ss, 1.08 V, 105 C, poly bcs
   * - ibias1 at 12 uA
     - 0.93 mV
     - 0.2 mW, and 0.1 dB

S3 leaves C1's right plate at vcmi when it opens at the end of phase 1,
and in phase 2 the loop holds the summing node at inp, which is vcmi. The
charge moved into Cf is C1 times the voltage across C1 at the end of
phase 1 less that at the end of phase 2, half a period (7.8 ns) later, so
the part of vcmi's noise well below fs/2 cancels, as in correlated double
sampling. The estimate now pairs the first OTA's noise over that delay.
Every device of the first OTA reaches C1 in phase 1 through vcmi alone, so
their density across C1 in phase 1 is the common density S(f). The noise
deck finds the transfer from vcmi to the voltage across C1 in each phase,
H1 and H2, by driving a current into vcmi alone in an AC run, and the
common part of a sample is

.. math::

   \sigma_c^2 = \int S(f) \left| 1 - \frac{H_2(f)}{H_1(f)} e^{j 2 \pi f \Delta t} \right|^2 df

with ngspice's phasors (e^{j 2 pi f t}), so that a lag of the summing node
behind vcmi shortens the delay. For H2 = H1 the weight is 4 sin^2(pi f
dt), which is zero at DC and 2 on average far above 1/dt. H2/H1 is within
0.1% and 3 degrees of one up to 13 MHz at ff, 1.32 V, 105 C. The estimate
assumes that the noise is stationary and that each plate follows vcmi as
the AC transfer of its phase says, which holds for noise well inside the
loop's bandwidth, because the loop settles within the phase. Each OTA
device's share in phase 2 is the squared magnitude of H2/H1 times its
phase-1 density, but never more than its whole phase-2 density, and the
rest of phase 2 (the pair, S4, the DAC switches) stays in the integrating
part. The estimate is from .noise and is still an estimate, not a
simulated noise.

The credit is modest, because only 37% of the common power at ff, 1.32 V,
105 C lies below 13 MHz, and the part near fs (the half-period delay puts
the weight at 4 there) counts more than before. Treated as white over
fs/2, the paired part is 1.2 dB above its own in-band density folded from
all multiples of fs, so the white model stays on the safe side for it. The
table gives the parts from `signoff sim signoff/sdm2.toml model2` on
commit b0831c9 (before) and bc97bc2 (after), single runs with the
extracted OTA core. The other three corners name run O for the figures
before.

.. list-table::
   :header-rows: 1
   :widths: 22 12 12 12 12 12 12 10

   * - Corner
     - sampling (uV)
     - integrating (uV)
     - common (uV)
     - flicker (uV)
     - total (uV)
     - before (uV)
     - SNDR (dB)
   * - ff_1p32V_105C
     - 242
     - 311
     - 694
     - 336
     - 865
     - 963
     - 61.1 (59.7)
   * - tt_1p20V_27C
     - 196
     - 218
     - 576
     - 277
     - 703
     - 809
     - 62.2 (61.6)
   * - ss_1p08V_m40C
     - 147
     - 34
     - 1
     - 231
     - 276
     - 279
     - 67.0 (68.3)
   * - ss_1p08V_105C_poly_bcs
     - 212
     - 227
     - 464
     - 371
     - 671
     - 758
     - 62.4 (61.6)
   * - sf_1p08V_m40C_bcs
     - 183
     - 50
     - 16
     - 222
     - 292
     - 324
     - 67.8 (66.4)

At the cold corners the noise deck's operating point holds S3 and S4 in
subthreshold. Their boosted gates get no boost in a DC solution and rest
at 0.88 V at ss, 1.08 V, -40 C, against vcmi at 0.59 V, where a running
cycle lifts them to about vdd + 0.45 V. The transfer from vcmi to C1 there
falls to 0.1% at 10 MHz, so the estimate at the cold corners holds little
of the OTA's noise, with or without the pairing, and reads low. At
ff, 1.32 V, 105 C the gates rest at 1.20 V and both switches conduct.
Fix: the noise deck now holds the closed switch's gate at vdd + 0.4 V and
the open one's at 0, as the loop-gain bench does. At ss, 1.08 V, -40 C
sdm2's first integrator reads 510 uV a sample and 65.0 dB in run S, with
the redesigned amplifier of section 8 as well, against 276 uV and 67.0 dB
on commit bc97bc2, and the first-order loop 494 uV (datasheet section 9).

The SNDR column is the bench's one seed and start, after and (before). The
model sweeps' 35 seeds and start states at -6 dBFS, run on the parameters
of each run, read as follows.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Corner
     - Before
     - After
   * - ff_1p32V_105C
     - 57.0 to 60.3 dB, median 58.4 dB
     - 58.1 to 61.5 dB, median 59.1 dB
   * - tt_1p20V_27C
     - 58.3 to 61.4 dB, median 59.5 dB
     - 59.5 to 62.9 dB, median 60.8 dB

The row now holds at the bench's seed at both corners, and the median at
tt, 1.20 V, 27 C clears 60 dB by 0.8 dB. At ff, 1.32 V, 105 C the median
still misses by 0.9 dB, so the row stays in signoff/pending.

R9 (50 kohm) with M9's gate is the filter that keeps the tail's kick off
vcmi (note 6.2), and a capacitor on M9's gate behind R9 would lower the
common part. It is now drawn as CG9 of 0.3 pF (section 8.6). Its effect was estimated in a scratch copy of the OTA schematic
with an ideal capacitor from g9 to vss: the noise deck at ff, 1.32 V, 105
C, with the schematic OTA, and the model with the parameters of the run
after at that corner with only the noise replaced, over the 35 seeds and
start states of the model sweeps. The start-up columns come from a 1.5 us
transient of the noise deck's supply ramp with the same schematic, and
give the deviation of vcmi at 275 ns, where the offset bench starts to
count, and the time at which vcmi stays within 1 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Cg9
     - common (uV)
     - total (uV)
     - SNDR median (dB)
     - vcmi at 275 ns, ff / ss (mV)
     - vcmi within 1 mV, ff / ss (ns)
   * - none
     - 722
     - 891
     - 59.4
     - 0.002 / 0.000
     - 126 / 129
   * - 0.3 pF
     - 526
     - 741
     - 60.5
     - 0.007 / 0.002
     - 164 / 133
   * - 0.5 pF
     - 504
     - 725
     - 60.6
     - 0.02 / 0.31
     - 158 / 235
   * - 1 pF
     - 489
     - 715
     - 60.5
     - 4.1 / 13.0
     - 352 / 430

ss is ss, 1.08 V, -40 C, poly wcs. The schematic OTA reads 3% more noise
than the extracted core at ff. Beyond 0.3 pF the common part falls
little, because the rest of it comes from the drain noise of M11 and M9
at node A and of M13 and M12, which the capacitor does not filter (with
1 pF, 278, 210, 139 and 98 uV across C1 in phase 1, against 141 uV for
each half of R9). 1 pF leaves vcmi
13 mV off at 275 ns at the cold corner, well inside the offset bench's
count, so 0.3 pF takes most of the gain at no start-up cost.

7.8 Run time with sdm2
----------------------

Run O (`.ci/run` on a clean clone of commit 0b3661b with an empty HOME,
nothing else on the machine) took 2574 s, 43 minutes, on 8 cores, and
195.2 CPU-minutes of analysis time in 264 ngspice runs: 0.6 for ota, 142.9
for sdm and 51.7 for sdm2. Run P, the same on commit bbac7be (documents
changed against run O), took 2577 s and 194.4 CPU-minutes, with spec tables
equal to run O's. sdm stays within its 150, but the whole misses the 180
that a 2-core machine allows. The table gives each bench's share in run O.

.. list-table::
   :header-rows: 1
   :widths: 40 15 45

   * - Bench
     - CPU-min
     - Runs
   * - sdm model
     - 48.5
     - five corners, each a 529-cycle transistor record and the blocks
   * - sdm modulator
     - 42.5
     - five 529-cycle transistor records
   * - sdm offset
     - 22.5
     - 48 mismatch samples and five nominal runs of 25 cycles
   * - sdm spectrum
     - 17.2
     - one 1041-cycle record at typical
   * - sdm integrator_step, clock_gen, comparator, ota_ac, switch_ron
     - 11.6
     - the short benches at three temperatures
   * - sdm faults
     - 0.6
     - one offset run and one clock run at typical
   * - sdm2 model2
     - 43.9
     - 553 transistor cycles at typical (16.4 min), 169 at the other four
       corners (about 5.4 min each), and the blocks
   * - sdm2 steps2, loops2, clock_gen
     - 7.3
     - both temperature ends at five corners, the clock at five corners
   * - sdm2 fault
     - 0.4
     - one step run at typical
   * - ota, both checks
     - 0.6
     -

The clock fault and the sampling fault of sdm were moved to rows at typical
(note 7.9), which took sdm's faults from 8.6 to 0.6 CPU-minutes, but the
benches themselves ran about 12% longer than in run M on the same circuits.
A cycle of sdm2 costs 1.8 s against sdm's 0.95 s, so its five transistor
records alone take 39 CPU-minutes against the plan's 30 for the whole of
sdm2. The model bench of each configuration repeats at every corner the
transistor record of the modulator bench, because a bench shares no
results, and that is 42 CPU-minutes of sdm. A step ceiling of 400 ps in
place of 200 ps away from the strobe saved 9.5% of a 129-cycle modulator
run at tt, 1.20 V, 27 C and moved its equivalent input by 3 uV. It was not
taken, because it would change every locked transistor figure and was
tried at one corner only, and it would bring the whole to about 178
CPU-minutes, still at the limit. It was later taken after a record at all
five corners (note 7.10).

Signoff runs the configurations one after the other. On two workers the
runs of run O pack as below, longest first, which gives 71.5 minutes for
sdm, 25.8 for sdm2 and 0.3 for ota, 97.6 minutes of analysis in all, with
netlist loading, the layout, the extraction and pytest on top. signoff
starts the runs in the order of the rows, not longest first, so the real
figure will be longer.

.. list-table::
   :header-rows: 1
   :widths: 12 12 76

   * - Config
     - Worker
     - Runs
   * - sdm
     - 1
     - spectrum, the model bench at two corners, the modulator at two
       corners, 27 offset runs, half the short benches, both faults
   * - sdm
     - 2
     - the model bench at three corners, the modulator at three corners,
       26 offset runs, the other short benches
   * - sdm2
     - 1
     - model2 at typical and one other corner, two step runs, the short
       clock and loop runs
   * - sdm2
     - 2
     - model2 at three corners, eight step runs, the fault

Run S (`.ci/run` on a clean clone of commit 5bc9c77 with an empty HOME,
nothing else on the machine) took 51 minutes on 8 cores and 153.5
CPU-minutes of analysis time in 259 ngspice runs: 0.8 for ota, 100.4 for
sdm and 52.4 for sdm2. The table gives each bench's share against run O.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 30

   * - Bench
     - Run O
     - Run S
     - Change
   * - sdm model
     - 48.5
     - 47.5
     - 400 ps ceiling, redesigned amplifier
   * - sdm modulator
     - 42.5
     - none
     - dropped, the model bench gives its density
   * - sdm offset
     - 22.5
     - 14.2
     - 8 counted decisions, no nominal runs
   * - sdm spectrum
     - 17.2
     - 16.6
     - 400 ps ceiling
   * - sdm short benches
     - 11.6
     - 12.4
     - clock_gen alone 4.4, at a 10 ps step
   * - sdm faults
     - 0.6
     - 9.7
     - the sampling fault reruns the model bench
   * - sdm2 model2
     - 43.9
     - 44.7
     - 400 ps ceiling, redesigned amplifier
   * - sdm2 steps2, loops2, clock_gen and the fault
     - 7.7
     - 7.7
     -
   * - ota
     - 0.6
     - 0.8
     -

The whole misses the 150 CPU-minutes that two cores give in 120 minutes
with room, by 3.5, and stands in signoff/pending. The model benches of
both loops are 92 of the 153.5, and their transistor records, which rows
at every corner need, most of that. The clock generator's bench, which
runs 240 ns at a 10 ps step, and the model bench's 16 discarded cycles
(the offset deck discards 8) are the next savings, and were not taken
because each moves locked figures and needs its own record.

7.9 Faults
----------

The fault of the second branch puts C3 on swapped phases: its left plate
takes the DAC level in phase 1 and vcm in phase 2, so the DAC's charge
enters the second integrator with the wrong sign. Its step at typical then
reads -4.7 mV against -180 to -220 mV (a `signoff sim` of the patched copy,
and run O). The held steps print their sizes before the settling time, so
a step that never settles still gives its size to the row.

The sampling fault of sdm (S1 and S3 on swapped phases) moves the nominal
offset at tt, 1.20 V, 27 C to -27.9 mV, outside the +-15 mV window. It is
held to model_agreement_typical, the model agreement at typical alone,
because the specification asks for a planted fault that moves a figure of
the model, and no other fault of sdm does. A `signoff sim` of the model
bench at tt, 1.20 V, 27 C on a patched copy of commit 728210c (200 ps
ceiling) read an offset of -27.94 mV at zero input, which the model takes
in, and an equivalent density of 0.5901 on transistors at +FS/4 against
the model's 0.5784, that is 2.35% FS against the limit of 1% FS. The plain
density fell to 0.5918, under the function row's 0.600. The fault reruns
the model bench at one corner, about 10 CPU-minutes, in place of one
25-cycle offset run, and offset_nominal_typical was removed. The clock
fault is held to nonoverlap_21_typical in the same way.

7.10 Step ceiling away from the strobe
--------------------------------------

The modulator, offset and spectrum decks hold the step under 50 ps in the
strobe window (note 5.6), and their ceiling elsewhere was raised from
200 ps to 400 ps. The model bench of sdm runs the modulator and offset
decks inside its command, so its transistor record and zero run changed
too. Every locked transistor figure was recorded on the same circuit with
both ceilings, the drawn OTA core extracted and the other blocks from
their schematics. The 200 ps figures come from a `signoff run` of a
scratch configuration that held the model, offset and spectrum benches
and rows of signoff/sdm.toml, on commit 728210c with three runs at a time.
The 400 ps figures come from `signoff run signoff/sdm.toml -j 3` on commit
0444b97 (run Q). The mismatch samples use the same seeds in both.

.. list-table:: Locked transistor figures with a 200 ps and a 400 ps ceiling
   :header-rows: 1

   * - Figure
     - Corner
     - 200 ps
     - 400 ps
     - Limit
   * - Ones density, model bench, +FS/4
     - tt, 1.20 V, 27 C
     - 0.6211
     - 0.6211
     - 0.600 to 0.650
   * -
     - ss, 1.08 V, -40 C
     - 0.6211
     - 0.6211
     -
   * -
     - ff, 1.32 V, 105 C
     - 0.6230
     - 0.6230
     -
   * -
     - ss, 1.08 V, 105 C, poly bcs
     - 0.6230
     - 0.6230
     -
   * -
     - sf, 1.08 V, -40 C, bcs
     - 0.6230
     - 0.6230
     -
   * - Equivalent density, model bench, +FS/4
     - tt, 1.20 V, 27 C
     - 0.62186
     - 0.62186
     -
   * -
     - ss, 1.08 V, -40 C
     - 0.62186
     - 0.62193
     -
   * -
     - ff, 1.32 V, 105 C
     - 0.62237
     - 0.62244
     -
   * -
     - ss, 1.08 V, 105 C, poly bcs
     - 0.62271
     - 0.62278
     -
   * -
     - sf, 1.08 V, -40 C, bcs
     - 0.62263
     - 0.62266
     -
   * - Model against transistors
     - tt, 1.20 V, 27 C
     - 0.131% FS
     - 0.127% FS
     - 1% FS max
   * -
     - ss, 1.08 V, -40 C
     - 0.106% FS
     - 0.099% FS
     -
   * -
     - ff, 1.32 V, 105 C
     - 0.188% FS
     - 0.183% FS
     -
   * -
     - ss, 1.08 V, 105 C, poly bcs
     - 0.075% FS
     - 0.052% FS
     -
   * -
     - sf, 1.08 V, -40 C, bcs
     - 0.028% FS
     - 0.027% FS
     -
   * - Nominal offset, offset bench and the model bench's zero run
     - tt, 1.20 V, 27 C
     - -2.233 mV
     - -2.220 mV
     - +-15 mV
   * -
     - ss, 1.08 V, -40 C
     - -1.544 mV
     - -1.522 mV
     -
   * -
     - ff, 1.32 V, 105 C
     - -2.085 mV
     - -2.028 mV
     -
   * -
     - ss, 1.08 V, 105 C, poly bcs
     - -1.542 mV
     - -1.447 mV
     -
   * -
     - sf, 1.08 V, -40 C, bcs
     - -1.305 mV
     - -1.291 mV
     -
   * - Offset sigma, 16 samples
     - tt, 1.20 V, 27 C
     - 1.669 mV
     - 1.679 mV
     - 5 mV max
   * -
     - ss, 1.08 V, -40 C
     - 1.454 mV
     - 1.466 mV
     -
   * -
     - ff, 1.32 V, 105 C
     - 1.912 mV
     - 1.918 mV
     -
   * - SNDR, -6 dBFS, 1024 cycles
     - tt, 1.20 V, 27 C
     - 49.35 dB
     - 49.29 dB
     - 42 dB min
   * - Power
     - tt, 1.20 V, 27 C
     - 1.2334 mW
     - 1.2334 mW
     - 1.5 mW max

No figure moved materially. The plain densities are equal, and the
equivalent densities moved by at most 7e-5 (0.04 mV of input). The model
agreement moved by at most 0.023% FS. Every offset moved up, the nominal
ones by 0.013 to 0.094 mV (most at ss, 1.08 V, 105 C, poly bcs) and the
mismatch samples by 0.004 to 0.099 mV, so the sigmas moved by 0.006 to
0.012 mV. The SNDR fell by 0.06 dB, inside the spread that the start
state gives (note 2.8), and the power is equal to 0.1 uW.

The next table gives the analysis time of each run from its log. Both
runs shared the 8 cores with other work, at a load average near 13 for the
first and near 7 for most of the second, so the saving below is larger
than the 7 to 9.5% that single runs on a quiet machine showed, and a
single figure carries some tens of percent.

.. list-table:: Analysis time with a 200 ps and a 400 ps ceiling
   :header-rows: 1

   * - Run
     - Corner
     - 200 ps
     - 400 ps
   * - model bench, of it the transistor record
     - tt, 1.20 V, 27 C
     - 760 s, 689 s
     - 579 s, 520 s
   * -
     - ss, 1.08 V, -40 C
     - 758 s, 685 s
     - 593 s, 533 s
   * -
     - ff, 1.32 V, 105 C
     - 746 s, 670 s
     - 573 s, 515 s
   * -
     - ss, 1.08 V, 105 C, poly bcs
     - 655 s, 588 s
     - 545 s, 488 s
   * -
     - sf, 1.08 V, -40 C, bcs
     - 716 s, 646 s
     - 600 s, 532 s
   * - offset, nominal
     - each of the five
     - 29 to 32 s
     - 24 to 26 s
   * - offset, 16 samples
     - tt, 1.20 V, 27 C
     - 519 s
     - 492 s
   * -
     - ss, 1.08 V, -40 C
     - 529 s
     - 425 s
   * -
     - ff, 1.32 V, 105 C
     - 484 s
     - 401 s
   * - spectrum, 1041 cycles
     - tt, 1.20 V, 27 C
     - 1124 s
     - 992 s
   * - all of the above
     -
     - 107.4 min
     - 88.7 min

sdm2's decks (modulator2.sp, spectrum2.sp and the model bench's
offset1.sp) keep the 200 ps ceiling, because no such record was made for
its model2 figures.

Run Q also ran without the modulator bench, whose five records the model
bench repeats, and with the sampling fault held to the model agreement at
typical (note 7.9). It took 112.7 CPU-minutes of analysis time in 173
ngspice runs, split as the table gives. The short benches did not change
and took 14.1 against run O's 11.6, so the load of the machine added
about a fifth to every figure of run Q. The fault failed its row with
2.35% FS.

.. list-table:: Analysis time of sdm in run Q
   :header-rows: 1

   * - Bench
     - CPU-min
   * - model
     - 48.1
   * - offset
     - 24.1
   * - spectrum
     - 16.5
   * - integrator_step, clock_gen, comparator, ota_ac, switch_ron
     - 14.1
   * - faults (the model bench at typical, one clock run)
     - 9.9

With the redesigned amplifier of section 8, a `signoff run
signoff/sdm.toml -j 3` on commit fac87d7 took 110 CPU-minutes, so the
whole came to about 163 with sdm2 against 150. Two more cuts were taken. The offset record counts 8 decisions after
its 8 discarded cycles, in place of 16, so the deck runs 17 cycles in
place of 25. Over the 48 mismatch samples of that run, the first 8
decisions of each record read within 0.27 mV of its 16 (0.10 mV rms), and
the sigma at the three corners moved from 2.747, 2.715 and 2.987 mV to
2.773, 2.718 and 2.996 mV. The equivalent input takes the change of vint
over the counted cycles, so a lossless loop gives the same figure from any
number of decisions, and the leak of a 56 dB amplifier moves it by a
fraction of a millivolt. sdm2's model bench counts its first integrator's
offset over 8 decisions in the same way. The nominal offset row reads the
model bench's zero-input run, which is the same nominal run of the same
deck, so the offset bench runs its 48 samples alone. sdm2's long decks
(modulator2.sp, spectrum2.sp and offset1.sp) take the 400 ps ceiling too.
Their figures with 200 ps come from `signoff run signoff/sdm2.toml -j 4`
on commit fac87d7 and with 400 ps from run S, whose offset1 deck also
counts 8 decisions in place of 16. The table gives the model bench's
figures at each corner, 200 ps before 400 ps.

.. list-table::
   :header-rows: 1

   * - Corner
     - density
     - equivalent density
     - agreement (% FS)
     - offset (mV)
     - SNDR (dB)
     - transistor record (s)
   * - tt_1p20V_27C
     - 0.6211 / 0.6191
     - 0.62116 / 0.62116
     - 0.071 / 0.072
     - -2.05 / -2.05
     - 63.1 / 62.7
     - 1134 / 1077
   * - ss_1p08V_m40C
     - 0.6250 / 0.6250
     - 0.62249 / 0.62246
     - 0.097 / 0.087
     - -1.20 / -1.25
     - 64.9 / 65.0
     - 380 / 319
   * - ff_1p32V_105C
     - 0.6172 / 0.6172
     - 0.62167 / 0.62171
     - 0.050 / 0.065
     - -1.81 / -1.74
     - 61.9 / 60.7
     - 375 / 319
   * - ss_1p08V_105C_poly_bcs
     - 0.6172 / 0.6172
     - 0.62229 / 0.62229
     - 0.046 / 0.046
     - -1.43 / -1.43
     - 62.7 / 62.7
     - 366 / 300
   * - sf_1p08V_m40C_bcs
     - 0.6172 / 0.6250
     - 0.62314 / 0.62316
     - 0.060 / 0.053
     - -0.90 / -0.90
     - 62.4 / 63.6
     - 349 / 329

The plain density of a 128-cycle record moves in steps of 1/128, and the
equivalent density, which takes the end states in, moved by 4e-5 at most.
The model's SNDR moved by up to 1.2 dB with its parameters, inside the
spread of 2 to 3 dB that its start state and seed give (note 7.7), and the
least is 60.7 dB at ff, 1.32 V, 105 C against 60 dB. The first run shared
the machine with other runs, so its transistor records read long.

8. Settling margin
==================

Figures in this section come from `signoff sim` of single benches at ss,
1.08 V, 105 C, poly bcs (the corner of the slowest step) and at the other
corners that bound a row, on the sources of commit 4a0e607 unless they
name another circuit. "Extracted" marks the drawn core from its merged
extraction and "schematic" the netlist of cells/ota.spice. Scratch copies
of the run folders with one part changed are not kept.

8.1 Step budget
---------------

The table splits the falling step of integrator_step, the slower of the
two, at 10 uA. The error is vint less its final value, over the step.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Part
     - Extracted
     - Schematic
   * - Step to 1%
     - 6.85 ns
     - 6.21 ns
   * - Error at vint 1 ns after phase 2 rises
     - about 85%
     - 83%
   * - Error at inn over error at vint, 2 to 6 ns
     - 0.427
     - 0.450
   * - Time constant of the error, 2 to 6 ns
     - 1.36 ns
     - 1.16 ns
   * - 4.6 time constants from 1 ns
     - 6.3 ns
     - 5.3 ns

The first nanosecond holds the boost of S4's gate (0.3 to 0.4 ns after
phase 2), the DAC switch on p2d, and C1's left plate reaching the
reference about 0.75 ns after phase 2 rises. The summing node is then
about 110 mV from vcmi and the pair is switched. Drivers three times as
wide in dac_switch took 0.04 ns off the step and were not kept. From 2 ns
on the error falls with one time constant, and vcmi stays within 2 mV of
its final value, so the linear loop sets the row.

With the MIM at wcs (C1 = 110 fF, Cf = 220 fF) a feedback factor of 0.450
puts 159 fF on the summing node beyond C1 and Cf on the schematic, and
0.427 puts 185 fF there extracted. The schematic's part is mostly the
input pair: with the pair at 26.4/0.3 um in place of 44/0.5 um (the same
W/L, 36% of the area) the factor rose to 0.524, so the pair's gate carries
about 100 fF. CWI and CWR add 10 fF, and the two boosted switches the rest.
The extracted part is the wiring of inn in the core, 28.0 fF (14.6 fF to
vss, 10.9 fF to inp, which runs beside it in the pair's gate tracks).
Deleting those 28 fF from a copy of the extraction gave 6.24 ns, the
schematic's figure, so the whole extracted excess of the step is inn.

8.2 Loop bandwidth against ota_ac
---------------------------------

ota_ac reads 341 MHz of unity-gain frequency at this corner, and 0.427 of
it would give a time constant of 1.09 ns. The loop is slower because the
open-loop gain does not fall as 1/f up to that frequency. Gain times
frequency is 276 to 289 MHz from 10 to 150 MHz and rises to 343 MHz at the
crossing, where the zero, 0.73 of the output pole at this corner, lifts
the magnitude. The loop crosses near 120 MHz, where gm1/(2 pi Cc) is
about 285 MHz, and 1/(2 pi 0.427 x 283 MHz) is 1.32 ns against 1.36 ns
measured. The unity-gain row overstates the integrator's bandwidth by
about 20% at this corner.

8.3 Change
----------

The step needs a larger feedback factor or a larger gm1/Cc, and the phase
margin at sf, 1.08 V, -40 C, bcs with 11 uA (62.1 deg on the schematic,
60.2 deg extracted) left no room for gm1/Cc. The change takes the room
from the pair's gate, and spends part of the phase margin that the
smaller pair gives back on a smaller Cc.

- Input pair M1 and M2 at 26.4/0.3 um on eight fingers (3.3 um) in place
  of 44/0.5 um, the same W/L in 36% of the area. The feedback factor rises
  from 0.450 to 0.524 on the schematic. gm1 falls by 2% at ss, 105 C and
  by 7% at sf, -40 C, and the unity-gain frequency with it, so the phase
  margin at sf, -40 C rose by 10 deg with the pair alone. MC keeps the
  pair's finger (36 fingers of 3.3/0.3 um). The pair's threshold sigma
  rises by 1.67 times, to about 2 mV for the pair.
- Cc at 15.5 um square (0.36 pF) in place of 16 um.
- M6 and every PMOS biased from node A (M11, MP7, M12, M13) 1.5 times as
  wide (M6 on 24 fingers), so every current stays and X rises from 0.533
  to 0.566 V at ss, 1.08 V, 105 C on the schematic. The stack below X gains
  that room and Vdsat6 falls from 203 to 188 mV.
- M3 and M4 at 15.6/0.26 um in place of 8.8/0.22 um, at M6's Vsg, for
  1.7 dB more gain at every corner. The longer mirror lowers its own pole,
  which costs about 3 deg at sf, -40 C, and Cc at 15.5 um in place of
  15.25 um buys it back.
- R2 at 28 um in place of 36 um, which moves about 30 mV from the pair to
  the cascode at the hot corners, where the cascode was in triode with the
  poly at wcs.
- CG9, 0.3 pF from M9's gate to vss (section 8.6).
- In the drawn core, inn's trunk stands beside the pair row in place of
  the left channel, and inn's gate track lies next to the vss track, not
  inp's. inn carries 7.7 fF of wiring in place of 28.0 fF.

The faster step comes from the feedback factor, 0.450 to 0.524, and from
inn's wiring. gm1/Cc at the loop's crossing (gain times frequency at
120 MHz) stayed near 290 MHz at ss, 1.08 V, 105 C, poly bcs (287 MHz on
the schematic before, 290 MHz extracted in run S).

The table compares the extracted core before (`signoff sim` of ota_ac and
integrator_step on commit 4a0e607) and after the change (run S, the whole
run that the README cites), at every locked corner and temperature.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18

   * - Figure and point
     - Before
     - After
   * - Step at 10 uA, ss, 1.08 V, 105 C, poly bcs
     - 6.85 ns
     - 5.64 ns
   * - Step at 9 and 11 uA there
     - 7.05, 6.35 ns
     - 5.99, 5.28 ns
   * - Step at 45 and 55% duty there
     - 6.83, 6.87 ns
     - 5.64, 5.64 ns
   * - Phase margin, least at 10 uA (sf, 1.08 V, -40 C, bcs)
     - 61.3 deg
     - 63.6 deg
   * - Phase margin at 11 uA there (9 uA after: 64.8 deg)
     - 60.2 deg
     - 62.6 deg
   * - DC gain, least over the locked points
     - 55.5 dB
     - 56.6 dB (sf, 1.08 V, bcs at 105 C)
   * - Vds5 - Vdsat5, least (ss, 1.08 V, 105 C, poly bcs)
     - 5.5 mV
     - 8.4 mV
   * - Zero over output pole, locked points
     - 0.73 to 1.69
     - 0.69 to 1.46
   * - Unity-gain frequency, least
     - 341 MHz
     - 360 MHz

The tail stays within 10 mV of its Vdsat at ss, 1.08 V, 105 C, poly
bcs, against the 30 mV that was aimed at. The stack below X holds about
70 mV over the three devices' own Vdsat there and with the poly at wcs,
but the poly corner moves the tail by 30 mV and the cascode by 57 mV, so
no split of that room gives the tail 30 mV and keeps the cascode
saturated at both poly corners. The
DC gain is 56 dB or more at every locked point with the tail as it is.

8.4 Start state of the step bench
---------------------------------

With the new core, integrator_step read a falling step of -15.7 mV in
place of -316 mV at ss, 1.08 V, 105 C, poly bcs at -40 and 27 C, and the
settling measurement refused it as unsettled. Idle steps of 0.15 V and
held input steps of 0.3 V keep vint on one lattice, so the fixed input of
the bench had left vint within 2 mV of the comparator's threshold before
the measured steps, and q came out 0 for the falling step. The bench now
takes the input of cycles 6 and 7 from q, which places vint 75 to 225 mV
below the threshold with q = 0 from any idle state, and measures the
rising step first. The post script also refuses held steps that are not
one rise and one fall of 0.2 V or more, so that a lost decision can no
longer pass as a fast step (tests/test_post.py).

8.5 Zero tracking
-----------------

W6 of the review of the drawn core asked for the fit's C_X against a
direct AC figure at X. A current injected into X with the input shorted
gives the admittance of node X less the Cc branch. Its capacitive part
on the schematic of commit 4a0e607 reads 340, 205, 182 and 172 fF at 100, 200,
400 and 800 MHz at ss, 1.08 V, 105 C, poly bcs, and 496, 377, 221 and
189 fF at ff, 1.32 V, -40 C, where the fit gives 238 and 443 fF. The
fit's C_X is therefore right for the band it is fitted over. Above
400 MHz node X carries the 170 to 190 fF of M6's gate and the junctions,
and below it M6's Cgd multiplied by the second stage's gain, which the
nodal model has no branch for and folds into C_X.

zero_tracking reads 0.69 to 1.46 on the extracted core after the change
(0.727 to 1.421 on the schematic), against the design's own 0.70 to 1.43.
At each process corner the ratio falls by 1.4 to 1.6 times from -40 to
105 C, and the spread over process at -40 C is 1.65 times, so no single
size of M8 holds it. The bias chain cannot see two things. At 1.08 V
M12 leaves M10 50 to 100 mV of overdrive, so M8 runs in moderate
inversion, where its on-resistance follows kT/q over the current rather
than 1/sqrt(K'n I), and Rz gm6 rises with temperature. And the output
pole falls with C_X's Miller part, which grows with the second stage's
gain when cold. A larger overdrive of M8 and M10 would need room above B
that M12 does not have at 1.08 V. Three attempts are recorded.

.. list-table::
   :header-rows: 1
   :widths: 40 25 35

   * - Change (schematic, locked points)
     - Zero over pole
     - Cost
   * - M8 on seven fingers
     - 0.68 to 1.30
     - 4 deg of phase margin at sf, -40 C, and 0.2 ns of step
   * - Cc at 16 um with the new pair and PMOS
     - 0.70 to 1.32
     - 0.7 ns of step at ss, 105 C
   * - The change of section 8.3 (Cc at 15.5 um)
     - 0.73 to 1.42, extracted 0.69 to 1.46
     - none, the drawn core moves both ends out by 3 to 5%

The row stays in signoff/pending with its figure.

8.6 Capacitor on M9's gate
--------------------------

CG9 of 0.3 pF (cap_cmim, 14 um square) stands from g9 to vss beside R9.
It lowers the bias noise that node A carries to vcmi (note 7.7) and
filters the tail's kick that reaches M9's gate, and the step at ss,
1.08 V, 105 C, poly bcs moved from 5.90 to 5.64 ns with it (extracted).
R9 with M9's gate and CG9 settles in about 30 ns, and vcmi is within 1 mV
by 164 ns after the supply ramp at ff, 1.32 V, 105 C, before any bench
counts.

8.7 Review of the change
------------------------

The plan above, with the two netlists, was reviewed before the core was
redrawn (design review record, section 7). The review's figures that led
to changes are in sections 8.3 to 8.5.
