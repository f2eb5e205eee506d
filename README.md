# flaxsig

flaxsig is a first-order switched-capacitor sigma-delta modulator for the
baseband ADC of a CDMA receiver, on the IHP SG13G2 1.2 V MOS devices. It
samples at 64 MHz with an oversampling ratio of 64 (500 kHz band) and runs
from one supply of 1.08 to 1.32 V over -40 to 105 C. Full scale is +-0.3 V
about mid-rail. The integrator's amplifier is a two-stage Miller OTA whose
right-half-plane zero is cancelled by an NMOS in triode. Its gate comes from a
diode that stands on a replica of the output stage's gate, so Rz tracks
(1/gm6)(CL + Cc)/Cc over process, supply and temperature.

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
`sc_branch`, `comparator`, `sr_latch` and `clock_gen` are the leaf cells, and
`integrator` and `sdm` are the levels above them.

| Block | Ports |
|---|---|
| ota | vdd vss ibias inp inn out vcmi |
| sc_branch | vdd vss vin vcmi vrefp vrefn inn out q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n |
| comparator | vdd vss clk inp inn s_n r_n |
| sr_latch | vdd vss s_n r_n q q_n |
| clock_gen | vdd vss clk p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n |
| integrator | vdd vss ibias vin vrefp vrefn q p1 p1_n p1d p1d_n p2 p2_n p2d p2d_n vint |
| sdm | vdd vss clk ibias vin vcm vrefp vrefn dout |

## Results

The table gives the worst figure of each row of the specification over the
corners that the row names. Every figure comes from one whole run of
`signoff run signoff/sdm.toml` on the schematic, with estimated wire and
plate loads, and names the bench of that run that made it. No layout and no
behavioural model exist yet, so no figure is extracted and no figure comes
from the model.

| Row | Limit | Worst | At | Bench |
|---|---|---|---|---|
| OTA DC gain into 0.4 pF | 55 dB min | 56.4 dB | ss, 1.08 V, 105 C | ota_ac, nine points |
| OTA unity-gain bandwidth into 0.4 pF | 200 MHz min | 374 MHz | ss, 1.08 V, 105 C | ota_ac, nine points |
| OTA phase margin into 0.4 pF | 60 deg min | 60.5 deg | ff, 1.32 V, -40 C | ota_ac, nine points |
| Integrator settling to 1% | 7 ns max | 6.87 ns | ss, 1.08 V, 105 C | integrator_step, nine points |
| Input offset sigma, 16 samples | 5 mV max | 2.49 mV | ff, 1.32 V, 105 C | offset, three corners |
| Power at typical | 1.5 mW max | 1.06 mW | tt, 1.20 V, 27 C | spectrum |
| SNDR, -6 dBFS, 500 kHz band, transistors | 42 dB min | 46.1 dB | tt, 1.20 V, 27 C | spectrum, 1024 counted cycles |
| Ones density at +FS/4, 512 cycles | 0.600 to 0.650 | 0.613 to 0.629 | ff and ss | modulator, three corners |
| SNDR, -6 dBFS, from the model | 42 dB min | not built | | |
| SNR, -3 dBFS, from the model (stretch) | 50 dB min | not built | | |
| Model against transistors | 1% FS max | not built | | |

The nominal input offset is 0.6 mV at typical, 1.9 mV at ss, 1.08 V, -40 C
and -7.1 mV at ff, 1.32 V, 105 C. The design's own rows of amplifier headroom
miss by 1 to 22 mV at some corners (pair, cascode and M12 headroom, and
Vdsat6 at ss, 105 C), although every row of the specification above is met.

Rows that are not met yet, and parts of the specification that are not built
yet, are listed with their reasons in `signoff/pending`.

## Tools

The project needs these tools on the machine, as the chip image provides
them: ngspice 45 with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout with the
kit's PCells, Magic and Netgen (which `signoff` runs for DRC, LVS and
extraction), Python 3.11 with the klayout module, GNU make and the sign-off
command `signoff`. `signoff` is the project's sign-off:
it runs the benches of `signoff/sdm.toml` at every corner and holds each
figure to the specification, and checks the drawn OTA core of
`signoff/ota.toml` for DRC, LVS and its extracted phase margin. Only a run whose last line is `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`.

## Use

```
make            # installs the Python packages, then runs the modulator at tt, 1.2 V, 27 C
make test       # pytest, the OTA layout, then signoff run on each configuration
make layout     # draws the OTA core into build/layout/ota.gds
make picture    # renders doc/ota_layout.png from the layout
make crossings  # short benches at the 40 crossings of the ranges, tables in doc/
make low-input  # the modulator at -0.75 FS, a run too long for CI
```

`make` prints the ones density at +FS/4, the SNDR of a -6 dBFS tone and the
power. `make test` is the command that continuous integration runs.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one SPICE subcircuit a block |
| `layout/` | klayout.db script of the OTA core and its picture |
| `crossings/` | configurations run at every crossing of the ranges, outside CI |
| `benches/` | ngspice decks, one a figure group |
| `flaxsig/` | measurement code (records, settling, bitstream, spectrum, compensation zero and pole), the layout rule script and the post scripts of the benches |
| `tests/` | pytest of the measurement code and the layout rule script; `tests/faults/` holds the planted faults |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `doc/` | design review record and design notes |
