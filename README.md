# plavro

plavro is the receive front end of a UWB radar sensor on SKY130, built as a
hard macro. It takes a 50 ohm antenna port from 3 to 5 GHz down to a
differential 100 MHz IF. A third-order Chebyshev band-pass network matches the
port into an inductively degenerated cascode LNA, whose cascode is a binary
steering DAC that trims the conversion gain from four pins. A double-balanced
Gilbert cell driven by a CML LO buffer converts the LNA output to the IF, and
a constant-gm bias with start-up feeds every block.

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
signoff/plavro.toml`, copied to runs/signoff_table.md) on the schematic,
with estimated wire loads. No layout is drawn yet, so no figure is extracted,
and the Verilog-A model does not exist yet, so no figure is from the model.
Worst is the worst over the four corners unless the row names one corner.

| Row | Limit | tt_027C_1v80 | Worst | Where | Source | Status |
|---|---|---|---|---|---|---|
| S11, 3 to 5 GHz, every code | at most -7 dB | -11.35 dB | -10.3 dB | ss_n40C_1v62 | schematic | met |
| trimmed gain at 3 GHz | 10 to 15 dB | 10.1 dB | 10.1 dB | tt_027C_1v80 | schematic | met |
| trimmed gain at 4 GHz | 10 to 15 dB | 12.5 dB | 11.2 dB | ss_n40C_1v62 | schematic | met |
| trimmed gain at 5 GHz | 10 to 15 dB | 13.3 dB | 14.3 dB | ff_n40C_1v98 | schematic | met |
| LNA noise figure, 3 to 5 GHz, every code | at most 7 dB | 7.26 dB | 9.0 dB | ss_085C_1v62 | schematic | missed |
| trim yield, 50 samples at 1.62 V, 85 C | at least 0.96 | | 1.0 | | schematic | met |
| start-up after a 10 us ramp | at most 2 us | 0 us | 1.83 us | ss_n40C_1v62 | schematic | met |
| power, LO on, code 15 | at most 30 mW | 16.9 mW | | | schematic | met |
| conversion gain at 4 GHz, code 8 | 10 to 15 dB | 13.2 dB | | | schematic | met |
| conversion gain at 4 GHz, code 8, every corner | 6 to 20 dB | 13.2 dB | 9.7 to 15.9 dB | all | schematic | met |
| LNA stability mu, 0.1 to 20 GHz | at least 1 | 1.105 | 1.089 | ss_n40C_1v62 | schematic | met |
| model band, model trim landing, model agreement | | | | | model | not built |
| chain IIP3 (stretch) | at least -15 dBm | +3.6 dBm | | | schematic | met |
| DSB chain noise figure (stretch) | at most 12 dB | 18.3 dB (estimate) | | | estimate from .noise | missed |

The double-sideband noise figure is an estimate. ngspice has no periodic
noise analysis, so the chain_noise bench holds the quad in one switched
state and adds the LNA's noise at the signal and image frequencies, which
counts the mixer's bias noise at the IF that a switching quad would move
away. The open items, with their reasons, are listed in signoff/pending.

## Use

Two commands do all the set-up on a fresh machine that has ngspice 45,
xschem, Python 3 and the `signoff` command on its PATH and the SKY130 kit
under `$PDK_ROOT`. The
first runs the main job, the chain at the typical corner, and prints its
conversion gain. The second runs the tests and the sign-off, as CI does.

```
make chain
make check
```

`make check` installs the Python packages that the benches import (numpy,
pytest), netlists the schematics, runs the pytest suite, prints the timing of
one library load and one chain transient, prints `signoff/pending`, and runs
`signoff run` on each configuration in `signoff/`.

## Recorded runs

Runs too long or too detailed for CI are make targets, and their output is
kept under runs/.

| Target | Output | What it records |
|---|---|---|
| make signoff-record | runs/signoff_run.txt, signoff_table.md, signoff_values.csv | one whole sign-off run and its table |
| make nf-breakdown | runs/nf_breakdown.txt | each device group's share of the LNA noise at codes 0, 8 and 15 |
| make gain-law | runs/gain_law.txt | the 16-code gain law of the LNA at 3, 4 and 5 GHz at every corner |
| make trim-steps | runs/trim_steps.txt | every step of the trim procedure on transistors at every corner |
| make trim-yield-spread | runs/trim_yield.txt | the code-8 gain over the 50 samples and the yield with the reference raised by 1.5 dB |
| make timing | runs/ci_times.txt (with benches/bench_times.py) | one library load, one chain transient, and each bench's analysis time |

## Sign-off

The project needs the `signoff` command (`signoff help`) of the machine
image. It judges every row of the specification from the benches in
`benches/`. Only a run whose last line is `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells: lna_core, trim_dac, gilbert_core, lo_buffer, bias |
| spice/ | coil, input_match, plavro_lna and the top level plavro_rx |
| benches/ | ngspice testbenches and their Python measurement scripts |
| plavro/ | measurement code: DFT, gain, noise figure, stability, trim, process draw |
| tests/ | pytest suite, with inputs in tests/cases/ |
| signoff/ | sign-off configuration, locked limits and corners, pending list |
| doc/ | input network design, design review, failure notes |
| runs/ | recorded results of make targets |
