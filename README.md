# plavro

plavro is the receive front end of a UWB radar sensor on SKY130, built as a
hard macro. It takes a 50 ohm antenna port from 3 to 5 GHz down to a
differential 100 MHz IF. A third-order Chebyshev band-pass network matches the
port into an inductively degenerated cascode LNA, whose cascode is a binary
steering DAC that trims the conversion gain from four pins. A double-balanced
Gilbert cell driven by a CML LO buffer converts the LNA output to the IF, and
a bias cell with start-up feeds every block: a constant-gm current to the LNA,
an IR-constant current to the LO buffer, and to the mixer a blend of
constant-gm, IR-constant and supply-sense currents.

```
 rf_in ── L1 C1 ──┬── Lg ──► M1 gate ┐ lna_core + trim_dac ── lna_out ─► gilbert_core ── if_p, if_n
                  L2‖C2              Ls to vss          Ld to vdd              ▲
 lo_p, lo_n ───────────────────────────────────────► lo_buffer ────────────────┘
 trim0..trim3 ─► trim_dac        bias ─► currents to lna_core, gilbert_core, lo_buffer
```

## Ports

| Port | Direction | Level | Description |
|---|---|---|---|
| rf_in | input | 50 ohm | antenna port, 3 to 5 GHz |
| lo_p, lo_n | input | 0 dBm a side | LO 100 MHz below the RF, each terminated in 50 ohm on chip |
| if_p, if_n | output | differential | 100 MHz IF into 2 pF a side and 10 kohm across the pair |
| trim0 to trim3 | input | CMOS | static trim code, trim3 is the MSB, code 8 is nominal |
| vdd | supply | 1.62 to 1.98 V | single supply |
| vss | ground | | substrate and ground |

## Results

Every figure below comes from `make signoff-record` (`signoff run
signoff/plavro.toml`, copied to runs/signoff_table.md, with each corner's
value in runs/signoff_corners.txt and every value in runs/signoff_values.csv).
lna_core, trim_dac, gilbert_core and bias are drawn, and every transistor row
is judged on their extracted netlists (capacitance extraction), with the
lo_buffer schematic, which is not drawn yet. The three model rows are judged
on the Verilog-A model, whose parameters are fitted at each corner from block
simulations. Worst is the worst over the four corners unless the row names one
corner.

| Row | Limit | tt_027C_1v80 | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| S11, 3 to 5 GHz, every code | at most -7 dB | -11.31 dB | -7.89 dB | ff_n40C_1v98 | extracted | met |
| trimmed gain at 3 GHz | 10 to 15 dB | 13.69 dB | 13.44 to 13.69 dB | all | extracted | met |
| trimmed gain at 4 GHz | 10 to 15 dB | 12.56 dB | 12.51 to 13.11 dB | all | extracted | met |
| trimmed gain at 5 GHz | 10 to 15 dB | 12.02 dB | 11.26 dB | ss_085C_1v62 | extracted | met |
| LNA noise figure, 3 to 5 GHz, every code | at most 7 dB | 4.99 dB | 5.67 dB | ss_085C_1v62 | extracted | met |
| the same with each gate's poly in series (project row) | at most 7 dB | 5.25 dB | 5.95 dB | ss_085C_1v62 | extracted | met |
| trim yield, 50 samples at 1.62 V, 85 C | at least 0.96 | | 1.0 | | extracted | met |
| start-up after a 10 us ramp | at most 2 us (1 us project row) | 0 us | 0 us | all | extracted | met |
| power, LO on, code 15 | at most 30 mW | 24.08 mW | | | extracted | met |
| conversion gain at 4 GHz, code 8 | 10 to 15 dB | 12.31 dB | | | extracted | met |
| conversion gain at 4 GHz, code 8, every corner | 6 to 20 dB | 12.31 dB | 11.82 to 12.96 dB | all | extracted | met |
| LNA stability mu, 0.1 to 20 GHz | at least 1 | 1.144 | 1.121 | ss_n40C_1v62 | extracted | met |
| model trimmed gain, 3 to 5 GHz in 100 MHz steps | 10 to 15 dB | 12.16 to 13.33 dB | 11.80 to 13.49 dB | ss_085C_1v62, ff_n40C_1v98 | model | met |
| trim procedure on the model, landing at 4 GHz | within 1 dB of 12.5 dB | 12.56 dB | 12.56 dB | ss_085C_1v62, ss_n40C_1v62 | model | met |
| model against extracted transistors, trimmed gain at 4 GHz | within 1 dB | 0.002 dB | 0.026 dB | ss_n40C_1v62 | model | met |
| chain IIP3 (stretch) | at least -15 dBm | -11.05 dBm | | | extracted | met |
| DSB chain noise figure (stretch) | at most 12 dB | 14.69 dB (estimate) | | | estimate from .noise | missed |

The project's own rows (signoff/plavro.toml), on the same run:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| code-8 chain gain on each corner's process at 27 C, 1.8 V | 11.3 to 14.0 dB | 11.88 to 12.72 dB | all | met |
| code-8 chain gain at the full corners | 10.0 to 15.5 dB | 11.82 to 12.96 dB | all | met |
| drift of the 4 GHz gain after production trim | within 0.8 dB | +0.53 dB | ss_n40C_1v62 | met |
| LNA flatness, 3 to 5 GHz against 4 GHz, every code | at most 0.75 dB | 0.895 dB | ss_n40C_1v62 | missed, listed |
| gain-law steps at 3, 4 and 5 GHz | 0 to 0.3 dB | 0.201 to 0.289 dB | all | met |
| gain-law departure from (W0 + code)/(W0 + 15) | at most 0.2 dB | 0.191 dB | ff_n40C_1v98 | met |
| range about code 8 at 4 GHz | at most -2, at least +1.5 dB | -2.06, +1.55 dB | ss_n40C_1v62 | met |
| M1 drain, every pin high | at least 0.65 V | 0.670 V | ss_n40C_1v62 | met |
| M1 and cascode Vds - Vdsat | at least 0.1 V | 0.536, 0.602 V | ss_085C_1v62 | met |
| mixer tail Vds over one LO cycle | at least 0.2 V | 0.246 V | ss_n40C_1v62 | met |
| RF pair Vds - Vdsat over one LO cycle | at least 0.1 V | 0.179 V | ss_085C_1v62 | met |
| IF common mode below vdd | at most 0.4 V | 0.307 V | ss_085C_1v62 | met |
| quad gate common mode below vdd | 0.25 to 0.35 V | 0.254 V | ss_n40C_1v62 | met |
| gain-law steps in 10 mismatch samples | at least 0 dB | 0.186 dB | sample 9 | met |
| IF offset, 3 sigma of 20 mismatch samples | within 10 mV | -5.9 mV | tt_027C_1v80 | met |
| bias current to the LNA and the RF pair, sigma/mean | at most 0.03 | 0.016, 0.013 | tt_027C_1v80 | met |

The double-sideband noise figure is an estimate. ngspice has no periodic
noise analysis, so the chain_noise bench holds the quad in one switched
state and adds the LNA's noise at the signal and image frequencies, which
counts the mixer's bias noise at the IF that a switching quad would move
away. The open items, with their reasons, are listed in signoff/pending: the
LNA flatness (0.895 dB after three recorded attempts), the input network,
which is a retuned band-pass and not the specification's equal-ripple
Chebyshev, and the pulse shaper. The trim search on transistors at the full
ss_085C_1v62 and ff_n40C_1v98 corners lands at 12.51 and 12.46 dB
(runs/trim_records.txt).

## Use

Two commands do all the set-up on a fresh machine that has ngspice 45,
xschem, Magic, KLayout, Python 3 and the `signoff` command on its PATH and
the SKY130 kit under `$PDK_ROOT`. The first runs the main job, the chain at
the typical corner on the extracted cells, and prints its conversion gain.
The second runs the tests and the sign-off, as CI does.

```
make chain
make check
```

`make check` installs the Python packages that the benches import (numpy,
pytest), netlists the schematics, draws the four cells from their Magic
scripts, runs the pytest suite, prints the timing of one library load and one
chain transient, prints `signoff/pending`, and runs `signoff run` on each
configuration in `signoff/`.

## Recorded runs

Runs too long or too detailed for CI are make targets, and their output is
kept under runs/.

| Target | Output | What it records |
|---|---|---|
| make signoff-record | runs/signoff_run.txt, signoff_table.md, signoff_values.csv, signoff_corners.txt | one whole sign-off run, its table and each corner's value |
| make crossings | runs/crossings.txt | each block's shortest bench at ss_n40C_1v62 and at the three crossings of signoff/crossings.toml |
| make trim-records | runs/trim_records.txt | the trim search on transistors at the full ss_085C_1v62 and ff_n40C_1v98 corners, every step |
| make trim-steps | runs/trim_steps.txt | production trim at every corner: the search at 27 C and 1.8 V on the corner's process, every step, and the gains with the code held |
| make nf-breakdown | runs/nf_breakdown.txt | each device group's share of the LNA noise at codes 0, 8 and 15 (schematic) |
| make nf-gate | runs/nf_gate.txt | the LNA noise figure with each gate's poly in series, on the extracted cells |
| make gain-law | runs/gain_law.txt | the 16-code gain law of the LNA at 3, 4 and 5 GHz at every corner |
| make lna-layout | runs/lna_layout.txt | the LNA benches on the schematic and on the extracted lna_core and trim_dac |
| make mixer-corners | runs/mixer_corners.txt | the mixer, its headroom and the chain at the locked and scratch corners, mismatch, noise and linearity |
| make trim-yield-spread | runs/trim_yield.txt | the code-8 gain over the 50 samples and the yield with the reference raised by 1.5 to 3 dB |
| make timing-record | runs/ci_times.txt (with benches/bench_times.py) | one library load, one chain transient, and each bench's analysis time in the last make signoff-record |
| make layout-pictures | doc/layout_*.png | a picture of each drawn cell |

runs/lna_flatness_attempts.txt records the three retunes of the input network
for the flatness row, with the five-port solve that made the third.

## Sign-off

The project needs the `signoff` command (`signoff help`) of the machine
image. It judges every row of the specification from the benches in
`benches/`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason.

| Configuration | Kind | What it judges |
|---|---|---|
| signoff/plavro.toml | models | every row of the specification and the project's own rows, on the extracted cells, and the start-up branch fault |
| signoff/crossings.toml | models | the headroom rows at the corners where the passives and transistors cross |
| signoff/bias.toml | analog | DRC, LVS and extraction of bias, and its restart row |
| signoff/gilbert_core.toml | analog | DRC, LVS and extraction of gilbert_core, its IF pole row and the quad drain fault |
| signoff/lna_core.toml | analog | DRC, LVS and extraction of lna_core, and its mirror row |
| signoff/trim_dac.toml | analog | DRC, LVS and extraction of trim_dac, and its gain-law row |

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lna_core, trim_dac, gilbert_core, lo_buffer, bias |
| layout/ | one Magic Tcl script a drawn cell, their shared helpers, and the picture script |
| spice/ | coil, input_match, plavro_lna and the top level plavro_rx |
| benches/ | ngspice testbenches and their Python measurement scripts |
| plavro/ | measurement code: DFT, gain, noise figure, stability, trim, process draw, gate resistance |
| tests/ | pytest suite, with inputs in tests/cases/ and planted faults in tests/faults/ |
| signoff/ | sign-off configurations, locked limits and corners, pending list |
| doc/ | input network, mixer and layout pages, design review, failure notes, cell pictures |
| runs/ | recorded results of make targets |
