=====================================================
flaxsig first-order sigma-delta modulator, datasheet
=====================================================

1. Description
==============

flaxsig is a first-order switched-capacitor sigma-delta modulator for the
baseband ADC of a CDMA receiver, on the IHP SG13G2 1.2 V MOS devices. It
samples at 64 MHz with an oversampling ratio of 64, so its signal band is
500 kHz, and it runs from one supply of 1.08 to 1.32 V over -40 to 105 C.
Full scale is +-0.3 V about mid-rail. The integrator has a gain of one half
on cap_cmim capacitors and is insensitive to the parasitics of its plates.
A StrongARM comparator drives an SR latch, and the 1-bit DAC switches the
sampling capacitor between the two references.

The integrator's amplifier is a two-stage Miller OTA. Its right-half-plane
zero is cancelled by an NMOS in triode whose gate comes from a diode that
stands on a replica of the output stage's gate, so Rz follows
(1/gm6)(CL + Cc)/Cc over process, supply and temperature. The OTA core with
its bias chain is drawn, and every transistor figure below is simulated
with that core extracted from its layout.

2. Block diagram
================

The blocks and their phases are shown below. S1 samples vin on C1 in the
delayed phase 1 while S3 holds the right plate at vcmi. In phase 2, S2P or
S2N takes the left plate to a reference chosen by q, and S4 moves the charge
into Cf.

::

                 S1 p1d                    S3 p1
 vin   ──────────/ ────┐              ┌────/ ──── vcmi (made in ota)
                 S2P p2d·q            │
 vrefp ──────────/ ────┼──── C1 ──────┤
                 S2N p2d·q_n          │    S4 p2          Cf = 2 C1
 vrefn ──────────/ ────┘              └────/ ────┬──────┤├──────┐
                                                 │              │
                                                 └──(-)         │
                                                        ota ────┴── vint
                                           vcmi ────(+)  ibias
 vint ──(+) comparator, strobe p1 ── s_n, r_n ── sr_latch ── q ── dout
 vcm  ──(-)
 clk  ── clock_gen ── p1, p1d, p2, p2d and their complements

3. Pins
=======

The top cell sdm has the pins below.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - one supply of 1.08 to 1.32 V
   * - clk
     - input
     - 64 MHz clock, rail to rail
   * - ibias
     - input
     - 10 uA bias current into the OTA's bias diode
   * - vin
     - input
     - analog input, full scale vcm +- 0.3 V
   * - vcm
     - input
     - mid-rail analog ground, the comparator's threshold
   * - vrefp, vrefn
     - input
     - feedback references, vcm + 0.3 V and vcm - 0.3 V
   * - dout
     - output
     - bitstream, one bit a clock cycle

4. Operating conditions
=======================

The figures of section 5 hold over the conditions in the table. The five
locked corners combine them, and the short benches also run at both ends of
the temperature range at each corner.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
   * - Supply
     - 1.08 V
     - 1.20 V
     - 1.32 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - Clock
     -
     - 64 MHz
     -
   * - Bias current
     -
     - 10 uA
     -
   * - Reference source impedance (bench)
     -
     - 50 ohm with 100 pF
     -
   * - Input source impedance (bench)
     -
     - 100 ohm
     -

5. Results
==========

The table gives the worst figure of each row over the corners and
temperatures that the row names. Every figure comes from run S, one whole
run of `.ci/run` on a clean clone of commit 5bc9c77, and says whether it is
a transistor figure with the extracted OTA core or a model figure with the
parameters that the model bench made at the same corner in that run.
Against run O the amplifier was redesigned for settling margin (design
notes section 8), the held step bench places its start state from q, the
long decks take a step ceiling of 400 ps away from the strobe, the offset
record counts 8 decisions in place of 16, and the noise deck holds the
closed right-plate switch's gate at its boosted level (section 9).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Worst corner
     - Source
   * - OTA DC gain into 0.4 pF
     - 55 dB min
     - 56.6 dB
     - sf, 1.08 V, -40 C, bcs corner at 105 C
     - extracted, ota_ac
   * - OTA DC gain at vcm - 0.3 V and vcm + 0.3 V
     - 45 dB min
     - 51.6 dB
     - ss, 1.08 V, -40 C corner at 105 C
     - extracted, ota_ac
   * - OTA unity-gain frequency into 0.4 pF
     - 200 MHz min
     - 360 MHz
     - ss, 1.08 V, 105 C, poly bcs
     - extracted, ota_ac
   * - OTA phase margin into 0.4 pF
     - 60 deg min
     - 63.6 deg
     - sf, 1.08 V, -40 C, bcs
     - extracted, ota_ac
   * - OTA phase margin, bench current 9 and 11 uA
     - 60 deg min
     - 62.6 deg
     - sf, 1.08 V, -40 C, bcs at 11 uA
     - extracted, ota_ac
   * - Tail Vds5 - Vdsat5
     - 0 min
     - 8.4 mV
     - ss, 1.08 V, 105 C, poly bcs
     - extracted, ota_ac
   * - Zero over output pole
     - 0.7 to 1.43
     - 0.69 to 1.46, missed
     - ff, 1.32 V at -40 C (1.46)
     - extracted, ota_ac
   * - Integrator settling to 1%
     - 7 ns max
     - 5.64 ns
     - ss, 1.08 V, 105 C, poly bcs
     - extracted OTA, integrator_step
   * - Integrator settling, bench current 9 and 11 uA
     - 7 ns max
     - 5.99 ns
     - ss, 1.08 V, 105 C, poly bcs at 9 uA
     - extracted OTA, integrator_step
   * - Integrator settling, clock duty 45 and 55%
     - 7 ns max
     - 5.64 ns
     - ss, 1.08 V, 105 C, poly bcs
     - extracted OTA, integrator_step
   * - S3 and S4 on-resistance at vcmi
     - 2 kohm max
     - 0.55 kohm
     - sf, 1.08 V, -40 C, bcs
     - extracted OTA, switch_ron
   * - Input offset sigma, 16 samples a corner
     - 5 mV max
     - 3.00 mV
     - ff, 1.32 V, 105 C
     - extracted OTA, offset
   * - Nominal input offset
     - +-15 mV
     - -3.23 mV
     - ff, 1.32 V, 105 C
     - extracted OTA, model bench's zero-input run
   * - Power at the typical corner
     - 1.5 mW max
     - 1.28 mW
     - tt, 1.20 V, 27 C
     - extracted OTA, spectrum
   * - SNDR, -6 dBFS, transistors, 1024 cycles
     - 42 dB min
     - 50.0 dB
     - tt, 1.20 V, 27 C
     - extracted OTA, spectrum, fitted noise shape
   * - Ones density at +FS/4, 512 cycles
     - 0.600 to 0.650
     - 0.619 to 0.623
     - tt, 1.20 V, 27 C (0.619)
     - extracted OTA, model bench
   * - SNDR, -6 dBFS, 8192 cycles
     - 42 dB min
     - 45.6 dB
     - ss, 1.08 V, -40 C
     - model
   * - SNR, -3 dBFS (stretch)
     - 50 dB min
     - 51.7 dB
     - ff, 1.32 V, 105 C
     - model
   * - Model against transistors at +FS/4
     - 1% FS max
     - 0.15% FS
     - tt, 1.20 V, 27 C
     - model and extracted OTA, model bench

The rows that miss stand in signoff/pending with their figures and reasons,
and the design notes record what was tried. The ones density and the offset
are taken as equivalent inputs, from the density and the change of vint over
the counted cycles.

The transistor SNDR is the signal over the in-band integral of the first-
order noise shape fitted to the bins from the band edge to fs/8, with the
raw figure of the in-band bins beside it (48.6 dB in run S, whose in-band
bins read 0.4 dB under the fitted shape, against a bound of 12 dB over it). The run
also fails when no lossless first-order loop with a DC and a tone input
gives the same decisions with a margin of -0.04 of a feedback step or more,
which catches a leaky integrator that the in-band bins do not show. The
transistor record of run S reads +0.0035. The plot below compares the
transistor record with the model's at the same corner. Its levels are power
per bin, so the model's longer record reads 9 dB lower in its noise.

.. image:: spectrum.png
   :width: 80%

A record twice as long, 2048 counted cycles with the tone in bin 10, was
run once at the typical corner by `make long-spectrum` (doc/long_spectrum.md,
extracted OTA core, on a clean clone of commit fac87d7, whose circuits and
spectrum deck equal those of run S): 49.4 dB from the fitted shape and
46.7 dB from its 16 in-band bins, 2.0 dB over the fit, at 1.28 mW. It took
2118 s of analysis time, which is why CI runs the 1024-cycle record.

The model's SNDR moves with its start state and noise seed. At the typical
corner it reads 47.2 to 51.9 dB (median 49.1 dB) over seven start states of
vint and five seeds, and it is plotted against the input level below, from
`make model-sweeps` with the parameters that the model bench made at that
corner in a `signoff sim` run on a clean clone of commit 4d5da42, whose
circuits, benches and model equal those of run S
(doc/model_sweeps_tt_1p20V_27C.md). Before the redesign of the amplifier
(commit 79dd17b) the same sweep read 46.5 to 50.0 dB (median 48.3 dB).

.. image:: sndr_level.png
   :width: 70%

The slowest integrator step and the offset samples are shown below.

.. image:: integrator_step.png
   :width: 70%

.. image:: offset_samples.png
   :width: 70%

6. Amplifier and its zero-tracking bias
=======================================

The OTA is a cascoded NMOS pair (M1, M2 with M1C, M2C) into a PMOS mirror
(M3, M4), followed by the PMOS common-source stage M6 with the current
source M7. Cc (0.36 pF, cap_cmim) closes the Miller loop from out to X
through M8, an NMOS in triode. The pair is small (26.4/0.3 um on eight
fingers), because its gate is most of what the summing node carries beyond
C1 and Cf, and the integrator's feedback factor sets its settling. The diode Mb takes the 10 uA bench current
on two 4/0.9 um fingers, and the tail M5 (30 fingers, about 140 uA at
typical) and the replica M9 (7 fingers) mirror it, so every ratio is a
finger count. That finger runs at a quarter of the current density of the
4/1.8 um finger of M7, which keeps the tail saturated at ss, 1.08 V,
105 C. M9's gate is taken from the ibias line through R9 (50 kohm) and
holds CG9 (0.3 pF), so that the tail's swing, which reaches the ibias line
through the Cgd of M5, does not move node A and with it vcmi, and the
bias noise that node A carries to vcmi ends near 5 MHz.

The gate of M8 comes from one diode chain. M11 copies M6 at its current
density, so its drain A sits at the level of X. The NMOS diode M10 stands on
A, has M8's finger and is fed from vdd by M12. Vgs8 then equals Vgs10, and
M8 conducts like M10 scaled by its eight fingers, so

.. math::

   R_z \approx \frac{1}{g_{m6}} \cdot \frac{C_L + C_c}{C_c}

follows gm6 over process, supply and temperature. The ota_ac bench fits
gm6/Cc, C_O/Cc, C_X/Cc and Rz Cc to the node voltages of X, Z and out
between 100 MHz and 1 GHz and prints the zero over the output pole. The
OTA's own input common mode vcmi is a replica of the pair's Vgs standing on
R1, and vcas adds the drop of R2. The branch runs at about 250 uA at
typical, so that vcmi recovers from the charge that S3 draws within the
sampling phase. The open-loop response at every corner and temperature end
follows.

.. image:: ota_bode.png
   :width: 75%

S3 and S4, the switches of C1's right plate, sit at vcmi, where neither a
plain NMOS nor a PMOS conducts well at ss, 1.08 V, -40 C. Each is a single
4/0.13 um NMOS whose gate is boosted. A capacitor Cb of 4.6 um square is
charged to vdd while the switch's phase is low and is lifted by the phase,
and a PMOS pass device hands the boosted node to the gate. The gate reaches
1.47 to 1.75 V over the corners (integrator_step records on the schematic,
before the redesign of the amplifier raised vcmi by about 60 mV), and S3
and S4 read 0.19 to 0.55 kohm (switch bench, extracted OTA core, run S). A small delay chain orders the boost's edges from the switch's own
phase, so that every gate oxide stays within the supply in steady state
(1.36 V at most, for tens of picoseconds at each edge at ff, 1.32 V), and
the wells of the boosted PMOS follow the higher of vdd and the boosted
node. The summing node then carries about 10 fF of switch
junction, where complementary switches sized for the same corner carried
about 0.1 pF, and the feedback factor in phase 2 rises accordingly.

7. Layout
=========

The OTA core with its bias chain and the vcmi generator is drawn by a
klayout.db script (layout/ota.py, `make layout`) from the kit's PCells. The
pair and its cascodes are placed in ABBA order with dummies at the row ends,
the PMOS mirror in ABBA order, M8 beside M10 in one orientation and M11
beside M6. The NMOS mirror takes two rows, the lowest with Mb, M5 and M9 on
the 4/0.9 um finger and the next with MB7 and M7 on the 4/1.8 um finger. M9
stands at the right end of its row beside the two segments of the gate
filter R9, so that no out wire runs along its gate, and CG9 stands beside
CD1. The inverting input's trunk stands beside the pair row, and its gate
track lies next to the vss track, not inp's, so inn carries 7.7 fF of
wiring. The summing node of a drawn branch is to reach that trunk. The cell
is 157.8 by 69.3 um and passes the kit's DRC and LVS against
cells/ota.spice. Magic's extraction of this drawing gives 416.0 fF of
wiring capacitance, and at most 0.03 fF from out or g7 to g9. The parallel fingers of each device are merged
into one instance of multiplicity m named after the schematic device
(`make pex`), which every bench of the modulator then simulates. The
project's own check of LU.b and of the wide-metal spacing rules finds no
violation.

.. image:: ota_layout.png
   :width: 90%

8. Model
========

model/sdm.sv is the modulator in real-number SystemVerilog, one step a
clock cycle, run in Icarus. At each cycle the comparator decides on vint
against its offset, moved by half its hysteresis towards the last decision.
The input sample carries the systematic offset and a Gaussian noise term.
The integrator then moves towards

.. math::

   v_{target} = \frac{v_{int}\,(1 + 1/A) + k\,(u - d)}{1 + (1 + k)/A}

with k the charge-transfer gain, d the DAC level and A the OTA's gain at
the present output level. The step settles for the phase-2 width by a slew
at the measured rate followed by one pole, and vint is clipped at the
output swing.

The model bench (`model` in signoff/sdm.toml) makes every parameter at its
own corner from simulations of the transistor blocks in the same run,
through the corner's models and the extracted OTA core.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Simulation
   * - OTA gain against output level, swing
     - OTA alone with its servo, AC at 100 Hz from vcm - 0.55 V to vcm +
       0.55 V in 50 mV steps; the swing ends where the gain falls under 2
   * - Charge transfer k, slew rate, time constant, phase-2 width
     - the integrator step bench, read in the model bench's own run; the
       time constant leaves exactly the error that the transistors leave
       after the regular phase 2
   * - Comparator offset and hysteresis
     - comparator and latch on a 0.125 mV-a-strobe ramp up and down
   * - Systematic input offset
     - the whole modulator at zero input, 16 counted cycles after 8
   * - Noise
     - .noise of the sampling and integrating phases (section 9)

It then runs the whole modulator on transistors at +FS/4 for 512 counted
cycles, starts the model from the transistors' vint at the first counted
strobe, and compares the two as 200 times the difference of their
equivalent ones densities, which removes the start and end states. The
model's SNDR is taken from 8192 cycles with a coherent -6 dBFS tone in bin
19 (148.4 kHz) and a periodic Hann window, so the band holds 64 bins.

The parameters that the model bench printed at the five corners of run S,
with the model's figures from them, are copied below. k is the
charge-transfer gain, A the OTA's gain at mid-rail, and the offset the
systematic input offset of the zero-input run.

.. list-table::
   :header-rows: 1

   * - Corner
     - k
     - A at vcm (dB)
     - tau (ns)
     - slew (V/us)
     - offset (mV)
     - noise (uV)
     - agreement (% FS)
     - SNDR (dB)
     - SNR (dB)
   * - tt_1p20V_27C
     - 0.499
     - 59.5
     - 1.30
     - 507
     - -3.18
     - 616
     - 0.150
     - 49.3
     - 55.3
   * - ss_1p08V_m40C
     - 0.499
     - 60.2
     - 1.37
     - 358
     - -1.40
     - 494
     - 0.070
     - 45.6
     - 54.6
   * - ff_1p32V_105C
     - 0.500
     - 58.0
     - 1.22
     - 513
     - -3.23
     - 737
     - 0.137
     - 49.1
     - 51.7
   * - ss_1p08V_105C_poly_bcs
     - 0.498
     - 57.1
     - 1.12
     - 345
     - -2.35
     - 632
     - 0.125
     - 47.6
     - 53.8
   * - sf_1p08V_m40C_bcs
     - 0.499
     - 59.7
     - 1.22
     - 427
     - -0.95
     - 537
     - 0.035
     - 48.5
     - 52.1

M6 leaves saturation first when hot at low supply, so the model was also
run once at slow and at fast transistors at 1.08 V and 105 C with typical
passives (`make model-hot` on a clean clone of commit f136fa8, which
writes doc/model_hot.md, before the redesign of the amplifier; its first-order circuits, benches and model equal
those of run O but for a damping resistor in the noise deck's servo, which
moved no noise figure by more than 0.01% in a check at tt; its runs
simulate the extracted OTA core, although signoff's table reads "on the
schematic" for a configuration without drawn checks). The swing where the
OTA's gain stays at 2 or more ends at vcm + 0.45 V at ss and vcm + 0.5 V at
ff, and at vcm - 0.5 V at both, in a sweep that reaches 0.55 V either side.

.. list-table::
   :header-rows: 1

   * - Corner
     - SNDR, -6 dBFS (dB)
     - SNR, -3 dBFS (dB)
     - agreement (% FS)
     - A at vcm (dB)
     - slew (V/us)
   * - ss, 1.08 V, 105 C
     - 49.4
     - 53.5
     - 0.017
     - 56.1
     - 281
   * - ff, 1.08 V, 105 C
     - 47.4
     - 53.2
     - 0.097
     - 55.5
     - 348

With the input switch S1 on the early phase and the right-plate switch S3
on the delayed one (a planted fault of signoff/sdm.toml), the input
switch's channel charge stays on C1. The model takes in the zero-input
offset that this leaves, but not the input-dependent part of the charge,
so the agreement row saw the slip as 2.36% FS in run S. The fault is held
to the agreement at typical alone. The same slip moves the nominal offset
there to -27.7 mV, outside the +-15 mV window.

9. Noise estimate
=================

ngspice's devices are silent in transient analysis, so the model's noise is
an estimate from .noise, not a simulated noise. It is added to every input
sample as white Gaussian noise with a fixed seed. The circuit ramps up with
its switches held in the levels of one phase, and the operating point of
each phase is checked against the ramped state. A cycle moves C1 times the
change of the voltage across C1 into Cf, so the noise across C1 at the end
of each phase refers to the input as it stands. The OTA's noise reaches C1
in phase 1 only through vcmi, on C1's right plate, and in phase 2 through
vcmi, which the loop copies onto the summing node, and through the loop
itself. The estimate adds four parts in power.

.. list-table::
   :header-rows: 1

   * - Part
     - Simulation
   * - Sampling
     - noise across C1 in phase 1 from 1 kHz to 100 GHz, less the OTA's,
       all of which the sampling folds into the band
   * - Integrating
     - noise across C1 in phase 2 less the OTA's share through vcmi, above
       fs/2 (32 MHz), with the density at 32 MHz held flat down to DC
   * - Common
     - the OTA's noise across C1 in phase 1, paired with its share in
       phase 2 half a period later
   * - Flicker
     - the OTA's input-referred noise over 1 kHz to 500 kHz less its white
       density at 32 MHz, as the sample noise that puts the same power into
       the band (8 times its in-band rms at an OSR of 64)

The integrator settles within a phase, so its closed-loop noise is white
to well above fs/2. Below that, leakage and flicker noise pile up on Cf,
the only capacitor on the summing node in phase 2, over many cycles, which
the clocked loop does not see as an error of one sample. The rule recovers
kT/C of an RC network within 2%, and drops such a pile-up in a test case
(tests/test_noise.py).

The common part has the density S(f) of the OTA's noise across C1 in
phase 1. H1 and H2 are the transfers from vcmi to the voltage across C1 in
phase 1 and phase 2, from an AC run that drives a current into vcmi alone,
and dt is half a period (7.8 ns) from the end of phase 1 to the end of
phase 2. The part is

.. math::

   \sigma_c^2 = \int S(f) \left| 1 - \frac{H_2(f)}{H_1(f)} e^{j 2 \pi f \Delta t} \right|^2 df

in ngspice's phasors, which is S(f) 4 sin^2(pi f dt) for equal transfers.
Noise well below fs/2 cancels, and noise far above it adds as two
independent samples. In phase 2 each OTA device's share is the squared
magnitude of H2/H1 times its phase-1 density, but never more than its
whole phase-2 density, and the rest stays in the integrating part. The
estimate assumes stationary noise and plates that follow vcmi as the AC
transfer of each phase says.

The table gives the parts of sdm2's first integrator from `signoff sim
signoff/sdm2.toml model2` on commit bc97bc2, single runs with the extracted
OTA core, beside the total that counts the common part in both phases as if
they were independent, as run O did.

.. list-table::
   :header-rows: 1

   * - Corner
     - Sampling (uV)
     - Integrating (uV)
     - Common (uV)
     - Flicker (uV)
     - Total (uV)
     - Unpaired (uV)
   * - ff_1p32V_105C
     - 242
     - 311
     - 694
     - 336
     - 865
     - 963
   * - tt_1p20V_27C
     - 196
     - 218
     - 576
     - 277
     - 703
     - 809
   * - ss_1p08V_m40C
     - 147
     - 34
     - 1
     - 231
     - 276
     - 279
   * - ss_1p08V_105C_poly_bcs
     - 212
     - 227
     - 464
     - 371
     - 671
     - 758
   * - sf_1p08V_m40C_bcs
     - 183
     - 50
     - 16
     - 222
     - 292
     - 324

The first-order loop shares the noise deck, its C1 and its OTA, so its
estimate takes the same credit. In run O its estimate read 0.28 to 0.94 mV
a sample over the five corners, against 0.18 to 0.23 mV of kT/C for C1,
with the largest figure at ff, 1.32 V, 105 C. There it now reads 0.84 mV
(0.94 mV unpaired), with 0.68 mV in the common part, and the first-order
model's SNDR reads 48.6 dB (`signoff sim signoff/sdm.toml model` on commit
bc97bc2, extracted OTA core).

In those runs the deck's DC operating point left the boosted gates of S3
and S4 unboosted at the cold corners (0.88 V at ss, 1.08 V, -40 C, against
vcmi at 0.59 V), so both switches sat in subthreshold, and the estimate
there held little of the OTA's noise and read low (design notes 7.7). The
deck now holds the closed switch's gate at vdd + 0.4 V, the level that its
boost reaches in a running cycle, as the loop-gain bench of sdm2 does. With
that and the redesigned amplifier (design notes section 8), the estimate
of the first-order loop in run S reads as the table gives, in uV a sample
(model bench, extracted OTA core). The totals add the sample, integrating,
common and flicker parts in power.

.. list-table::
   :header-rows: 1

   * - Corner
     - kT/C of C1
     - sample
     - integrating
     - common
     - flicker
     - total
     - unpaired
   * - tt_1p20V_27C
     - 204
     - 199
     - 251
     - 460
     - 256
     - 616
     - 697
   * - ss_1p08V_m40C
     - 179
     - 160
     - 206
     - 356
     - 222
     - 494
     - 563
   * - ff_1p32V_105C
     - 228
     - 242
     - 300
     - 554
     - 298
     - 737
     - 820
   * - ss_1p08V_105C_poly_bcs
     - 228
     - 215
     - 273
     - 416
     - 325
     - 632
     - 690
   * - sf_1p08V_m40C_bcs
     - 179
     - 183
     - 227
     - 398
     - 214
     - 537
     - 601

The cold corners now carry the OTA's noise like the others. At ff,
1.32 V, 105 C the common part fell from 0.68 mV on commit bc97bc2 to
0.55 mV, because CG9 filters the bias noise that node A carries to vcmi.

The estimate of run L integrated the noise at vint in phase 2 from 1 kHz
and referred it to the input by k. That counted the pile-up on Cf, and the
part of vint that only follows the summing node, and read 1.34 to 2.49 mV a
sample (design review, N1). With the sampled estimate the first-order
model's SNDR reads 46.9 to 48.9 dB over the corners, against 45.8 to
47.9 dB in run L.

10. From a dual +-1.8 V supply to one 1.2 V supply
===================================================

The published design (Design of 1st Order Switched Capacitor Sigma Delta
Modulator for CDMA Using Voltage Divider Biasing of OTA, Sections II and
III, Tables I and II) runs from +-1.8 V. This modulator keeps its
architecture and its RHP-zero cancellation, and moves to one supply of 1.08
to 1.32 V as follows.

- Swing and full scale. The published OTA swings 1 V (Table II). At 1.08 V
  the two-stage OTA keeps its gain only within about +-0.45 V of mid-rail,
  so full scale is +-0.3 V about mid-rail and the references are vcm +-
  0.3 V.
- Integrator gain of one half. The published integrator is C1/Cf z^-1 /
  (1 - z^-1) (Section III, equation 22). With C1/Cf = 1/2 the integrator
  moves by at most 0.3 V a cycle and stays inside the swing for inputs up
  to full scale, and the OTA's largest step is halved, which the settling
  budget needs at 1.08 V.
- Input common mode. An NMOS pair at mid-rail leaves its tail under 0.1 V
  at ss, 1.08 V, -40 C, so the OTA's input common mode vcmi is made on chip
  from a replica of the pair, 0.62 V at typical (ota_ac, run S), chosen
  for the tail's headroom at 1.08 V. The comparator keeps mid-rail as its
  threshold.
- Bias chain. The published bias divides the supply with a chain of diodes
  (Section II). With one supply that may move by 10% the bias would move
  with it, so the chain is fed by a 10 uA current into the diode Mb, and
  every current of the OTA is a finger count of that diode.
- Power. The modulator draws 1.28 mW at tt, 1.20 V, 27 C (spectrum
  bench, run S), with the OTA at 1.01 mA of supply current, against
  the 1.5 mW of the published OTA alone at +-1.8 V (Table II).

11. Second-order loop sdm2
==========================

11.1 Description
----------------

sdm2 is a second top cell beside sdm. It keeps sdm's leaf blocks, phases,
references and full scale of +-0.3 V, and adds a second delaying
integrator in the Boser-Wooley arrangement. With u the input, v = +-0.3 V
the DAC level and y1, y2 the integrator outputs about vcm, each cycle does

.. math::

   y_1[n+1] = y_1[n] + a_1 (u[n] - v[n]), \qquad
   y_2[n+1] = y_2[n] + a_2 (y_1[n] - b_2 v[n])

with v[n] = +0.3 V when y2[n] > 0. The coefficients a1 = 1/4, a2 = 1/2 and
b2 = 2 a1 = 1/2 give the noise transfer (1 - z^-1)^2. The first
integrator's gain is a quarter and not sdm's half, because with a half y1
swings +-0.47 V at -3 dBFS, outside the +-0.45 V where the OTA keeps its
gain at 1.08 V. The ideal model reads 68 to 72 dB at -6 dBFS in the band
over three start states (tests/test_model2.py).

.. list-table::
   :header-rows: 1

   * - Block
     - Contents
   * - First integrator
     - ota, C1 = 100 fF sampling vin and the DAC level as in sdm, Cf1 =
       400 fF
   * - Second integrator
     - ota, C2 = 200 fF sampling vint1 against vcm and C3 = 100 fF taking
       the DAC level against vcm, on one right plate with one boosted
       S3/S4 pair, Cf2 = 400 fF
   * - Clock
     - two clock_gen cells on clk, one for each integrator, so that neither
       carries more than sdm's load
   * - Comparator, latch
     - sdm's cells, the comparator on vint2 against vcm

::

          ┌───────────────┐ vint1 ┌───────────────┐ vint2
 vin ────►│ integrator1   ├──────►│ integrator2   ├────► comparator ──► sr_latch ──► dout
          │ C1/Cf1 = 1/4  │       │ C2/Cf2 = 1/2  │      (against vcm,        │
          │ ota, ibias1   │       │ C3/Cf2 = 1/4  │       strobe p1)          │
          └───────▲───────┘       │ ota, ibias2   │                          │
                  │               └───────▲───────┘                          │
                  │ vdac                  │ vdac                             │
                  └───────────────────────┴──── vrefp or vrefn, chosen by q ◄┘
 clk ── clock_gen ── phases of integrator1 and the comparator
 clk ── clock_gen ── phases of integrator2

Both OTAs are the drawn core, simulated from its extraction, each with its
own bench current and its own zero-tracking chain. The second OTA runs at
12 uA, because at 10 uA its 0.2 V step took 7.13 ns at ss, 1.08 V, 105 C,
poly bcs (design notes 7.2).

11.2 Pins
---------

The top cell sdm2 has sdm's pins with a second bias input.

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd, vss
     - supply
     - one supply of 1.08 to 1.32 V
   * - clk
     - input
     - 64 MHz clock, rail to rail
   * - ibias1
     - input
     - 10 uA into the first OTA's bias diode
   * - ibias2
     - input
     - 12 uA into the second OTA's bias diode
   * - vin
     - input
     - analog input, full scale vcm +- 0.3 V
   * - vcm
     - input
     - mid-rail analog ground, the comparator's threshold and the second
       integrator's reference
   * - vrefp, vrefn
     - input
     - feedback references, vcm + 0.3 V and vcm - 0.3 V
   * - dout
     - output
     - bitstream, one bit a clock cycle

11.3 Results
------------

The specification names no rows for the second-order loop, so the rows of
signoff/sdm2.toml are the design's own, at sdm's five corners. The table
gives the worst figure of each over the corners and temperatures that the
row names, from run S (section 5). Transistor figures simulate both OTAs
from the extracted core and the other blocks from their schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - Worst
     - Worst corner
     - Source
   * - Phase margin of the first OTA in its own loop, both phases
     - 60 deg min
     - 79.1 deg
     - ff, 1.32 V at -40 C
     - extracted OTAs, loops2
   * - Phase margin of the second OTA in its own loop, both phases
     - 60 deg min
     - 81.8 deg
     - ff, 1.32 V at -40 C
     - extracted OTAs, loops2
   * - First integrator's step of 0.15 V to 1%
     - 7 ns max
     - 4.70 ns
     - ss, 1.08 V, 105 C, poly bcs
     - extracted OTAs, steps2
   * - Second integrator's step of 0.2 V to 1%
     - 7 ns max
     - 6.30 ns
     - ss, 1.08 V, -40 C corner at 105 C
     - extracted OTAs, steps2
   * - Second integrator's step, ideally -0.2 V
     - -220 to -180 mV
     - -207 mV
     - tt, 1.20 V at 105 C
     - extracted OTAs, steps2
   * - Non-overlap of the second clock generator
     - 150 to 400 ps
     - 164 to 375 ps
     - ff, 1.32 V, 105 C
     - schematic clock_gen bench with the second branch's loads
   * - Ones density at +FS/4, 128 counted cycles (512 at typical)
     - 0.600 to 0.650
     - 0.617 to 0.625
     - ff, 1.32 V, 105 C and ss, 1.08 V, 105 C, poly bcs (0.617)
     - extracted OTAs, model bench
   * - Model against transistors at +FS/4, 512 cycles
     - 1% FS max
     - 0.072% FS
     - tt, 1.20 V, 27 C
     - model and extracted OTAs, model bench
   * - SNDR, -6 dBFS, 8192 cycles
     - 60 dB min
     - 60.7 dB
     - ff, 1.32 V, 105 C
     - model
   * - SNR, -3 dBFS (stretch)
     - 60 dB min
     - 64.3 dB
     - ss, 1.08 V, -40 C
     - model
   * - Return after overload
     - 64 cycles max
     - 13 cycles
     - tt, 1.20 V, 27 C
     - model
   * - Power at +FS/4
     - 3.0 mW max
     - 2.74 mW
     - tt, 1.20 V, 27 C
     - extracted OTAs, model bench

The model bench's figures at each corner are given below. The noise is the
estimate of section 9 for the first integrator, and the density is the raw
ones density of the counted cycles.

.. list-table::
   :header-rows: 1

   * - Corner
     - counted
     - density
     - offset (mV)
     - noise (uV)
     - agreement (% FS)
     - SNDR (dB)
     - SNR (dB)
     - power (mW)
   * - tt_1p20V_27C
     - 512
     - 0.619
     - -2.05
     - 638
     - 0.072
     - 62.7
     - 65.2
     - 2.74
   * - ss_1p08V_m40C
     - 128
     - 0.625
     - -1.25
     - 510
     - 0.087
     - 65.0
     - 64.3
     - 1.96
   * - ff_1p32V_105C
     - 128
     - 0.617
     - -1.74
     - 766
     - 0.065
     - 60.7
     - 64.4
     - 3.65
   * - ss_1p08V_105C_poly_bcs
     - 128
     - 0.617
     - -1.43
     - 656
     - 0.046
     - 62.7
     - 64.7
     - 2.18
   * - sf_1p08V_m40C_bcs
     - 128
     - 0.625
     - -0.90
     - 557
     - 0.053
     - 63.6
     - 66.8
     - 2.21

The agreement at the corners other than typical is taken over 128 cycles
and is printed but not held to a row. The model's SNDR meets the design's
own 60 dB at every corner with the pairing of section 9 and CG9 on M9's
gate, by 0.7 dB at ff, 1.32 V, 105 C. Each figure is one seed and one
start state, and 35 of them spread over 2 to 3 dB (design notes 7.7), so
the row holds at the bench's seed with little room at the hot corner. The
planted fault of signoff/sdm2.toml, C3 on swapped phases, puts the DAC
charge into the second integrator with the wrong sign, and its step reads
-3.2 mV against -180 to -220 mV in run S.

11.4 Model
----------

model/sdm2.sv is the second-order loop in real-number SystemVerilog, one
step a cycle, with the first-order model's laws in each integrator: the
charge law with the OTA's gain at the present output, slewing then one
pole, and clipping at the swing. The second integrator's charge law takes
both its input capacitors, so its feedback factor holds C2 and C3. Its
model bench (`model2` in signoff/sdm2.toml) makes the parameters at each
corner from both OTAs' gain tables (10 and 12 uA), the comparator, the held
steps of both integrators, the noise of the first integrator and the offset
of the first integrator in a first-order loop. It starts the model from
vint1, vint2 and the last decision of the transistors at the first counted
strobe. After 64 cycles at +FS or -FS DC with the corner's offset, or a
full-scale sine, the model's integrators return within 0.3 V of their
centres within 5 to 13 cycles over the corners of run S.

The model spectra of both loops at the typical corner, each with its own
parameters of run S, are plotted below with their SNDR against the input
level. The second order's sweep runs `python3 -m flaxsig.model_sweeps` (the
second step of `make model2-sweeps`) on the parameters that its model bench
made at that corner in a `signoff sim` run on a clean clone of commit
4d5da42, whose circuits, benches and model equal those of run S
(doc/model2_sweeps_tt_1p20V_27C.md). It reads 60.0 to 63.2 dB (median
61.5 dB) over seven start states of y2 and five seeds at -6 dBFS, against
58.3 to 61.4 dB (median 59.5 dB) on the parameters of run O, before the
pairing of section 9, CG9 and the redesign of the amplifier,
and 62.7 to 63.9 dB over tones from 23 to 477 kHz. The first order's sweep
is that of section 5. The in-band floor of the second order is the white
noise of the estimate, not the shaped quantization noise.

.. image:: spectrum2.png
   :width: 80%

.. image:: sndr_level2.png
   :width: 70%

11.5 Long records
-----------------

`make sdm2-long` (doc/sdm2_long.md, a clean clone of commit 093386d, whose
sdm2 circuits and benches equal those of run O) runs the transistors over
longer records outside CI. The spectrum of 1024 counted cycles with a
-6 dBFS tone at 312.5 kHz reads 67.5 dB from the fitted second-order shape
and 67.0 dB from its in-band bins at tt, 1.20 V, 27 C, with 2.63 mW. The
transistors carry no noise in a transient run, so this figure holds the
quantization noise and the distortion alone. The density at +FS/4 over 512
counted cycles reads 0.621 to 0.625 at the other four corners (equivalent
inputs 73.3 to 73.9 mV against 75 mV). The four 512-cycle runs took 1224 to
1363 s of analysis time each and the spectrum 2394 s, with five runs
sharing the machine.
