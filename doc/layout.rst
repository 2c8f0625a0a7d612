Drawn cells
===========

Each drawn cell is one Magic Tcl script in ``layout/``, run in batch by
``make layouts``, which writes ``build/layout/CELL.gds``. Nothing of the
layout output is committed. The cell is signed off by its own configuration,
``signoff/CELL.toml``, which runs DRC (the kit's KLayout deck and Magic's full
rules), LVS against ``build/xschem/CELL.spice`` and capacitance extraction,
and simulates its row on the extracted netlist.

.. image:: layout_bias.png
   :width: 240

The picture is made by ``make layout-pictures`` (KLayout with
``layout/render.py``).

Method
------

Devices come from the kit's own generators in
``$PDK_ROOT/sky130A/libs.tech/magic/sky130A.tcl``, called as
``magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 8 l 0.5 nf 1 topc 1 botc 0 guard 0``.
Each generated cell is read back once: the bounding boxes of its diffusion
contacts, gate contact, resistor heads and MIM contacts (``select area``, then
``select bbox``) give the places of its terminals, so no terminal coordinate is
typed into the script.

Transistors are single-finger units placed in rows at a fixed gap. Source and
drain contacts drop on 0.26 um metal1 strips to metal2 tracks under the row,
and gate contacts rise to tracks over it, with a via1 where a strip meets its
own net's track. Each track runs left to a vertical metal3 trunk of its net,
one trunk a net, where a via2 joins them. A tap strip over every row is tied
to its rail's trunk. Resistors are laid along x in a stacked bank, series
nets are jumped on metal1 between neighbours, and MIMs are turned half round
so that both plates are reached from the left on metal4. Ports are labelled on
the top end of their metal3 trunks and made ports with ``port make``.

Matching in the bias cell
-------------------------

.. list-table::
   :header-rows: 1

   * - Devices
     - Unit
     - Arrangement
   * - M3 to M6 and M3C to M6C (constant-gm mirrors)
     - pfet 8/1
     - rows of 16 in ABCD DCBA ABCD DCBA order, one row of M3 to M6 and four of their self-cascodes, a dummy at each row end
   * - M8, M9, M10 (IR-constant mirror)
     - pfet 8/1
     - M10 M8 M10 M10 M9 M10, a dummy at each end
   * - M1, M2A to M2D (K = 4 core)
     - nfet 10/1
     - two equal rows of 10 in A B 1 C D D C 1 B A order, so every device is centred on its row, a dummy at each row end
   * - MK1, MK2A to MK2D (self-cascodes of the core)
     - nfet 8/1
     - A B C 1 D D 1 C B A, a dummy at each end
   * - R2A to R2D, RS and R1A to R1H
     - res_high_po 1.41 by 36.75 um
     - adjacent, a dummy at each end of the bank

A dummy has its gate and drain shorted to its source over its top, so LVS
drops it and it needs no gate track. The n-well spans the widest p-channel
row. The cell measures 59.0 by 195.6 um (11535 um2).

The core's units are large because the spread of the output currents scales
with the threshold mismatch of M1 against the M2 group, and of MK1 against the
MK2 group, over the drop across R1 (about 0.11 V at tt_027C_1v80). R1 is eight
units of the R2 size in parallel, because a relative error of R1 moves the
current about twice as far. The table gives the spread of ib_lna and ib_mix
in the bias_dc testbench over 20 mismatch samples (seeds 1 to 20) at
tt_027C_1v80.

.. list-table::
   :header-rows: 1

   * - Netlist
     - ib_lna sigma/mean
     - ib_mix sigma/mean
   * - schematic
     - 1.32%
     - 1.31%
   * - extracted layout
     - 1.50%
     - 1.49%

Traps
-----

These were met while drawing the bias cell.

- The xschem symbols write ``nrd = nrs = 0.29/W``, while Magic's extraction
  writes none and the kit's models used by signoff then take ``0.14/W`` at
  about 450 to 490 ohm a square. In the constant-gm core this moved the
  current by 5% between schematic and layout. A drawn cell's schematic states
  ``nrd = nrs = 0.14/W``.
- Magic draws a via as its metal overlap: via1 at least 0.26 um, via2 0.28 um
  and via3 0.32 um, with the metal beyond it in one direction. The strips are
  0.26 um wide for that reason.
- ``select bbox`` returns ``0 0 1 1`` for an empty selection.
- After an error in the script Magic keeps reading standard input, so the make
  rule feeds it none, removes the old GDS first and fails when none is
  written.
- An n-well drawn to the end of the last row leaves any wider row below it
  partly outside, which fails the well spacing and latch-up rules.
- Devices are renumbered in the extracted netlist, so a testbench that probes
  a device inside the cell (``@m.xdut...``) runs only on the schematic.
  bias_dc reads port currents and net voltages, and bias_gm holds the device
  probes.
- Units of one device in parallel are matched by LVS against one schematic
  device with ``nf``. Nets that LVS cannot tell apart, such as the four
  cascode nodes of the core, keep layout names in the extracted netlist, so a
  net that a bench probes is given a unique role or a label.
