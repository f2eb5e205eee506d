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
