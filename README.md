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

RESULTS_TABLE

## Use

Two commands do all the set-up on a fresh machine of this kind (Debian with
the tools of the `chip` image and the SKY130 kit under `$PDK_ROOT`). The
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
