# flaxsig

flaxsig is a first-order switched-capacitor sigma-delta modulator for the
baseband ADC of a CDMA receiver, on the IHP SG13G2 1.2 V MOS devices. It
samples at 64 MHz with an oversampling ratio of 64 (500 kHz band) and runs
from one supply of 1.08 to 1.32 V over -40 to 105 C. Full scale is +-0.3 V
about mid-rail. The integrator's amplifier is a two-stage Miller OTA whose
right-half-plane zero is cancelled by an NMOS in triode. Its gate comes from a
diode that stands on a replica of the output stage's gate, so Rz tracks
(1/gm6)(CL + Cc)/Cc over process, supply and temperature. The right-plate
switches S3 and S4 are single NMOS with boosted gates, so that the summing
node carries little more than C1, Cf and the pair. A second-order loop,
sdm2, is built beside it from the same cells and the same drawn amplifier
(datasheet section 11).

## Block diagram

```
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
```

Each block is one hand-written SPICE subcircuit in `cells/`. `ota`,
`sc_branch`, `boost_switch`, `dac_switch`, `comparator`, `sr_latch` and
`clock_gen` are the leaf cells, and `integrator` and `sdm` are the levels
above them. sdm2 adds the branches `sc_branch1` and `sc_branch2`, the
levels `integrator1` and `integrator2`, and its top cell.

| Block | Ports |
|---|---|
| ota | vdd vss ibias inp inn out vcmi |
| sc_branch | vdd vss vin vcmi vrefp vrefn inn out q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n |
| boost_switch | vdd vss a b ph |
| dac_switch | vdd vss vrefp vrefn cl q p2d p2d_n |
| comparator | vdd vss clk inp inn s_n r_n |
| sr_latch | vdd vss s_n r_n q q_n |
| clock_gen | vdd vss clk p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n |
| integrator | vdd vss ibias vin vrefp vrefn q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n vint |
| sdm | vdd vss clk ibias vin vcm vrefp vrefn dout |
| sc_branch1 | vdd vss vin vcmi vrefp vrefn inn out q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n |
| sc_branch2 | vdd vss vint1 vcm vcmi vrefp vrefn inn out q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n |
| integrator1 | vdd vss ibias vin vrefp vrefn q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n vint1 |
| integrator2 | vdd vss ibias vint1 vcm vrefp vrefn q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n vint2 |
| sdm2 | vdd vss clk ibias1 ibias2 vin vcm vrefp vrefn dout |

## Results

The table gives the worst figure of each row of the specification over the
corners that the row names, from run S, one whole run of `.ci/run` (`make
test`) on a clean clone of commit 5bc9c77 with an empty HOME and nothing
else on the machine. Every bench simulates the drawn OTA core from its
extraction, with the parallel fingers of each device merged, and the other
blocks from their schematics. "Extracted" marks a transistor figure with
the drawn core, "model" a figure of the behavioural model with the
parameters that the model bench made at that corner in the same run.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| OTA DC gain into 0.4 pF | 55 dB min | 56.6 dB | sf, 1.08 V, -40 C, bcs corner at 105 C | extracted, ota_ac |
| OTA unity-gain bandwidth into 0.4 pF | 200 MHz min | 360 MHz | ss, 1.08 V, 105 C, poly bcs | extracted, ota_ac |
| OTA phase margin into 0.4 pF | 60 deg min | 63.6 deg (62.6 deg at 11 uA) | sf, 1.08 V, -40 C, bcs | extracted, ota_ac |
| Integrator settling to 1% | 7 ns max | 5.64 ns (5.99 ns at 9 uA, 5.64 ns at 45 and 55% duty) | ss, 1.08 V, 105 C, poly bcs | extracted OTA, integrator_step |
| Input offset sigma, 16 samples | 5 mV max | 3.00 mV | ff, 1.32 V, 105 C | extracted OTA, offset, 48 samples at three corners |
| Power at typical | 1.5 mW max | 1.28 mW | tt, 1.20 V, 27 C | extracted OTA, spectrum |
| SNDR, -6 dBFS, 500 kHz band, transistors | 42 dB min | 50.0 dB (raw in-band bins 48.6 dB) | tt, 1.20 V, 27 C | extracted OTA, spectrum, 1024 counted cycles, fitted noise shape |
| Ones density at +FS/4, 512 cycles | 0.600 to 0.650 | 0.619 to 0.623 | tt, 1.20 V, 27 C (0.619) | extracted OTA, model bench, all five corners |
| SNDR, -6 dBFS, from the model | 42 dB min | 45.6 dB, 45.6 to 49.3 over the corners | ss, 1.08 V, -40 C | model |
| SNR, -3 dBFS, from the model (stretch) | 50 dB min | 51.7 dB | ff, 1.32 V, 105 C | model |
| Model against transistors, +FS/4, 512 cycles | 1% FS max | 0.15% FS | tt, 1.20 V, 27 C | model and extracted OTA, model bench |

Against run O the amplifier was redesigned for settling margin (design
notes section 8): a smaller input pair, a wider second stage and mirror, a
smaller Cc, a capacitor on M9's gate and a shorter inverting input in the
drawn core. The step at ss, 1.08 V, 105 C, poly bcs moved from 6.85 to
5.64 ns and the least phase margin from 61.3 to 63.6 deg. The smaller pair
raised the offset sigma from 1.91 to 3.00 mV. The model's SNDR at the cold
corners fell, because the noise deck now holds the closed right-plate
switch's gate at its boosted level, where before its DC solution left both
switches nearly off and the estimate read low (datasheet section 9).

The second-order loop sdm2 has rows of the design's own in
`signoff/sdm2.toml`, at the same five corners, from the same run.

| Row | Limit | Worst | At | Source |
|---|---|---|---|---|
| Phase margin of each OTA in its own loop, both phases | 60 deg min | 79.1 deg (first), 81.8 deg (second) | ff, 1.32 V at -40 C | extracted, loops2 |
| Step of each integrator to 1% | 7 ns max | 4.70 ns (first), 6.30 ns (second) | ss, 1.08 V, 105 C, poly bcs (first); ss, 1.08 V, -40 C corner at 105 C (second) | extracted, steps2 |
| Ones density at +FS/4, 128 counted cycles (512 at typical) | 0.600 to 0.650 | 0.617 to 0.625 | ff, 1.32 V, 105 C and ss, 1.08 V, 105 C, poly bcs (0.617) | extracted, model bench |
| Model against transistors, +FS/4, 512 cycles | 1% FS max | 0.072% FS | tt, 1.20 V, 27 C | model and extracted, model bench |
| SNDR, -6 dBFS, from the model | 60 dB min | 60.7 dB, 60.7 to 65.0 dB over the corners, one seed each | ff, 1.32 V, 105 C | model |
| Return after 64 cycles of overload | 64 cycles max | 13 cycles | tt, 1.20 V, 27 C | model |
| Power at +FS/4 | 3.0 mW max | 2.74 mW | tt, 1.20 V, 27 C | extracted, model bench |
| SNDR, -6 dBFS, transistors, 1024 cycles (`make sdm2-long`) | 60 dB min | 67.5 dB (raw in-band bins 67.0 dB) | tt, 1.20 V, 27 C | extracted, commit 093386d, before the redesign of the amplifier, not rerun |

The drawn core passes DRC and LVS, and the project's own check of LU.b and
the wide-metal spacing finds no violation. Five planted faults, each a
patch in `tests/faults/` that signoff applies to a copy, are caught in run
S: a Via1 left out of the layout (LVS of `signoff/ota.toml`), M8's gate on
vdd in place of the replica node (phase margin of the extracted core,
57.5 deg at ff, 1.32 V, -40 C), the
clock NOR held off by p2 in place of p2d (the non-overlap at typical in
`signoff/sdm.toml`, 77.7 ps), the input switch S1 and the gate boost of the
right-plate switch S3 on swapped phases (the model agreement at typical,
2.36% FS, because the model takes the zero-input offset of -27.7 mV and
misses the part of S1's charge that moves with the input), and C3 of sdm2's
second integrator on swapped phases (its step at typical, -3.2 mV against
-180 to -220 mV). The datasheet (doc/datasheet.rst) has the other figures.

Every row of the specification is met on the extracted core at every locked
corner and temperature. The short benches also meet every row of the
specification at the 40 crossings of process, supply, temperature and
passives (`make crossings` on commit fac87d7, whose circuits equal run S's,
in doc/crossings_after.md), the DC gain now among them (55.9 dB at least),
while zero_tracking misses there too (0.49 to 1.63). `signoff run
signoff/ota.toml` and `signoff run signoff/sdm2.toml` end SIGNOFF PASS.
`signoff run signoff/sdm.toml` ends SIGNOFF OPEN, because one row of the
project's own misses and stands in `signoff/pending` with its figure: the
compensation zero over the output pole, 0.69 to 1.46 against 0.7 to 1.43,
which three recorded attempts did not bring inside (design notes 8.5). The
headroom rows of the crossings (schematic) stand there too, and so does
the run time: run S took 153.5 CPU-minutes against the 150 that a 2-core
machine allows within 120 minutes (design notes 7.8). The design notes and
the review record keep what was tried.

## Tools

The project needs these tools on the machine, as the chip image provides
them: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the
kit's PCells, Magic and Netgen (which `signoff` runs for DRC, LVS and
extraction), Icarus Verilog 13 (iverilog and vvp) for the behavioural model,
Python 3.11 with the klayout module, GNU make and the sign-off command
`signoff`. `signoff` is the project's sign-off:
it runs the benches of `signoff/sdm.toml` at every corner and holds each
figure to the specification, and checks the drawn OTA core of
`signoff/ota.toml` for DRC, LVS and its extracted phase margin. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## Use

```
make            # installs the Python packages, then runs the modulator at +FS/4 at tt, 1.2 V, 27 C (crossings/modulator.toml)
make sdm2       # the second-order loop at tt: its blocks, 512 transistor cycles at +FS/4 and the model beside them
make spectrum   # SNDR of a -6 dBFS tone and the power at tt, 1.2 V, 27 C
make test       # pytest, the OTA layout, then signoff run on each configuration
make layout     # draws the OTA core into build/layout/ota.gds
make pex        # Magic's extraction of the core with parallel fingers merged, build/layout/ota_pex.spice
make picture    # renders doc/ota_layout.png from the layout
make crossings  # short benches at the 40 crossings of the ranges, tables in doc/
make low-input  # the modulator at -0.75 FS at tt, from the same configuration
make model-sweeps CORNER=tt_1p20V_27C  # model bench at one corner, then long model records
make model2-sweeps CORNER=tt_1p20V_27C # the same for the second-order loop
make sdm2-long  # sdm2's transistor spectrum at tt and its density over 512 cycles at the other corners, in doc/sdm2_long.md
make model-hot  # the model at ss and ff, 1.08 V, 105 C, tabled in doc/model_hot.md
make long-spectrum  # the transistor spectrum over 2048 counted cycles at tt, tabled in doc/long_spectrum.md
make plots SPEC=build/signoff/sdm/spec RUN="name of the run"  # datasheet plots in doc/
```

`make` prints the ones density and the equivalent input at +FS/4. CI does
not run the modulator bench alone, because the model bench of
`signoff/sdm.toml` runs the same deck at every corner and gives the
function row its density. `make test` is the command that continuous
integration runs, and it ends with the CPU time of every ngspice run and
their total.

The table gives the CPU time of each target with the layout already drawn.
The figures of `make` and of the model sweeps are the user time of the
whole target, those of `make spectrum` and `make low-input` the same on
the sources of commit ad014ac (before both redesigns of the amplifier), and
the others the analysis time of their ngspice runs.

| Target | CPU time |
|---|---|
| `make` | 8.8 min, one modulator run (commit fac87d7) |
| `make sdm2` | about 24 min, the model bench of sdm2 at typical (run S's run of it) |
| `make spectrum` | 11.1 min, one spectrum run (commit ad014ac) |
| `make test` | 153.5 min of analysis time in 259 ngspice runs (run S, 51 minutes on 8 cores), and about 1 min of pytest |
| `make crossings` | 51.0 min of analysis time in 280 runs (commit fac87d7) |
| `make long-spectrum` | 35.3 min of analysis time in one run (commit fac87d7) |
| `make sdm2-long` | 127 min of analysis time in five runs (commit 093386d, five runs at once) |
| `make low-input` | 5.6 min, one modulator run (commit ad014ac) |
| `make layout`, `make pex`, `make picture` | under 0.1 min each |
| `make model-sweeps`, `make model2-sweeps` | 10.0 and 18.8 min, user time of the whole target with its model bench (commit 4d5da42) |
| `make model-hot`, `make plots` | not measured |

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `layout/` | klayout.db script of the OTA core, its picture, the rule script (LU.b and wide-metal spacing) and the finger merge of the extraction |
| `crossings/` | configurations run outside CI: every crossing of the ranges, the long records and the modulator bench alone |
| `benches/` | ngspice decks, one a figure group; `benches/model/` holds the block decks of the model bench |
| `model/` | real-number SystemVerilog models of the first-order modulator and of the second-order loop (sdm2), each with its file-driven testbench |
| `flaxsig/` | measurement code (records, settling, bitstream, spectrum, compensation zero and pole), the post scripts of the benches, the runners of both models with the overload recovery of the second-order loop, the model bench and the plot script |
| `tests/` | pytest of the measurement code and the layout rule script; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configurations (the modulator, the second-order loop, the drawn OTA core), the locked limits and the pending list |
| `doc/` | datasheet, design review record, design notes and generated tables |
