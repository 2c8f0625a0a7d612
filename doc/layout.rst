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

Gilbert core
------------

.. image:: layout_gilbert_core.png
   :width: 320

gilbert_core is mirrored about its vertical axis. The p side of every
differential net (g_p, x_p, lo_p, if_p) is wired on the left and the n side on
the right, with its trunk at the mirrored place. From the bottom up, the rows
are the RX and RS divider, two tail rows, the RF pair with its replica MC,
RGP and RGN end to end, two quad rows, RAVP and RAVN end to end, and the IF
loads under a vdd bar. CT lies over the tail rows. CC stands left of the RF
pair, its bottom plate the rf pin and its top plate joined to the g_p trunk
level with the gate tracks, and CGN stands at the mirrored place on the right.
CVB and CCM are placed above CC.

The quad's source nets x_p and x_n and its gate nets lo_p and lo_n run on
0.4 um metal3 tracks with metal4 trunks over the quad, and the signal gate
tracks are spaced 0.9 um. Capacitance on x_p and x_n shunts the RF current
when both quad devices of a side conduct, and on lo_p and lo_n it narrows the
LO buffer's bandwidth. The IF load unit length is the variable
``load_length`` at the top of ``layout/gilbert_core.tcl``.

.. list-table::
   :header-rows: 1

   * - Devices
     - Unit
     - Arrangement
   * - MQ1 to MQ4, MQD (switching quad)
     - nfet 4/0.15 finger, two fingers a unit
     - two rows of ten units, MQD 1 2 3 4 4 3 2 1 MQD and MQD 4 3 2 1 1 2 3 4 MQD, so that each device, if_p (MQ1 and MQ4) and if_n (MQ2 and MQ3) are centred on the array in both directions
   * - MRFP, MRFN, MC
     - nfet 3/0.15 finger
     - one row of pairs of fingers, P N N P P N N P, the three fingers of MC, P N N P P N N P, a dummy finger at each end
   * - MTAIL[11:0], MREF, MD
     - nfet 32/0.5 in four 8 um fingers
     - two rows, D T T T MD T T T D and D T T T MREF T T T D
   * - RLP, RLN, RLD (IF loads)
     - res_high_po 5.73 um wide
     - upright side by side, RLD RLP RLN RLN RLP RLD
   * - RGP, RGN and RAVP, RAVN
     - res_high_po 0.35 um wide
     - each pair end to end, mirrored about the axis
   * - RX, RS
     - res_high_po 0.35 um wide
     - stacked, with a dummy of the same length beside each

The cell measures 113.9 by 91.0 um (10363 um2).

Traps
-----

These were met while drawing the bias cell and the Gilbert core.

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
  probes. The mixer and headroom testbenches read gm and Vdsat of the RF pair
  from one finger of their own, held by voltage-controlled sources at the
  terminal voltages of MRFP or MRFN.
- Magic's MOSFET generator takes ``w`` as the width of one finger, while the
  schematic's W is the total.
- With L = 0.15 um and more than one finger, the generator alternates the
  gate contacts between the top and the bottom of the fingers, where a source
  or drain strip dropped to its track would short them. The 0.15 um devices
  of the Gilbert core are single fingers.
- The generator leaves the gate contacts of a multi-finger device apart. A
  metal1 bar over them joins the fingers.
- A multi-finger nfet_01v8 instance does not simulate like the same fingers
  apart, and the kit's model scales its corner threshold shift by the
  instance width. At 0.9 V on gate and drain, W = 48 um with nf = 16 carries
  10% more current than sixteen 3 um fingers at tt_027C_1v80 and 13% more at
  ss_n40C_1v62, where the threshold voltages differ by 25 mV. A drawn cell's
  schematic states its short-channel fingers as drawn, one instance each.
- Magic names a res_high_po after its width (``res_high_po_0p35``,
  ``res_high_po_5p73``), and the per-width models differ from the generic
  res_high_po. At 0.35 um width and 10.5 um length the per-width model reads
  11% higher at tt, 27 C. A drawn cell's schematic uses the per-width symbols,
  and 6 um is no width of the kit.
- Units of one device in parallel are matched by LVS against one schematic
  device with ``nf``. Nets that LVS cannot tell apart, such as the four
  cascode nodes of the core, keep layout names in the extracted netlist, so a
  net that a bench probes is given a unique role or a label.
