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

Bias cell
---------

Each output of the bias cell is a sum of mirror branches, so that the chain's
conversion gain at 4 GHz, code 8, drifts little from 27 C and 1.8 V to the
corner's own supply and temperature. ib_lna and ib_lo are single branches.
ib_mix takes three, because the RF pair is a 0.15 um device whose gm does not
follow the core's long-channel unit, and because the chain's gain rises with
supply at a fixed bias (0.34 to 0.50 dB from 1.62 to 1.8 V, most of it in the
LNA). The totals in the table are from the bias_dc testbench on the
extracted cell at tt_027C_1v80, and the branches of ib_mix follow from their
mirror ratios.

.. list-table::
   :header-rows: 1

   * - Output
     - Branch
     - Devices
     - Current
   * - ib_lna
     - constant-gm
     - M5, M5C, 1:1 with M4
     - 104.6 uA
   * - ib_lo
     - IR-constant
     - M10, 4:1 with M8
     - 103.1 uA
   * - ib_mix
     - constant-gm
     - M6, M6C, 6/16 of M4
     - 39.2 uA
   * -
     - IR-constant
     - M11, 5:1 with M8
     - 128.8 uA
   * -
     - supply sense, taken off
     - RVA to RVC, MV1, MV2
     - 67.8 uA
   * -
     - total
     -
     - 100.2 uA

The constant-gm branch gives ib_mix the rise with temperature that the RF
pair's gm needs. The IR-constant branch is flat in temperature and scales as
1/R over the resistor corner, not 1/R^2, which holds the slow cold corners
without taking the mixer tail below 0.2 V at 85 C, 1.62 V and the low
resistor corner. The supply sense is a 4.4/2 diode (MV1) fed from vdd
through three R2 units, and MV2 takes two units of its current off ib_mix, so that ib_mix falls from 109.5 to 90.2 uA between 1.62 and
1.98 V at tt_027C_1v80.

M3, M4 and M5 are sixteen 8/1 units each under self-cascodes of the same
size, so the PMOS diode runs at a low density. Its Vsg then leaves MK2A to
MK2D in saturation at 1.62 V, 85 C and the low resistor corner, where a diode
of a quarter of that width let the core's current fall 20% from its value at
1.8 V.

.. list-table::
   :header-rows: 1

   * - Corner
     - ib_lna
     - ib_mix
     - ib_lo
   * - tt_027C_1v80
     - 104.6 uA
     - 100.2 uA
     - 103.1 uA
   * - ss_085C_1v62
     - 96.4 uA
     - 98.3 uA
     - 89.2 uA
   * - ss_n40C_1v62
     - 66.4 uA
     - 85.4 uA
     - 89.3 uA
   * - ff_n40C_1v98
     - 107.7 uA
     - 98.0 uA
     - 121.3 uA
   * - ff_085C_1v62
     - 154.2 uA
     - 146.7 uA
     - 122.2 uA
   * - ss_rclow_085C_1v62
     - 161.4 uA
     - 165.2 uA
     - 133.7 uA
   * - ff_rchigh_n40C_1v98
     - 67.2 uA
     - 57.7 uA
     - 84.7 uA

The table is from the bias_dc testbench on the extracted cell, each output
into an nfet diode. The last three rows are crossings that the locked corners
leave out (ff at 85 C and 1.62 V with low resistors and capacitors, ss with
low resistors and capacitors at 85 C and 1.62 V, ff with high ones at -40 C
and 1.98 V).

.. list-table::
   :header-rows: 1

   * - Devices
     - Unit
     - Arrangement
   * - M3 to M6 (constant-gm mirrors) and M3C to M6C (their self-cascodes)
     - pfet 8/1
     - 16, 16, 16 and 6 units, in three rows of 18 for M3 to M6 and three more for the self-cascodes, each row with a dummy at each end. The middle row is symmetric and the outer rows are each other reversed, so every device is centred on its three rows
   * - M8, M9, M10, M11 (IR-constant mirror)
     - pfet 8/2
     - 2, 2, 8 and 10 units in two rows, M11 M10 M11 M10 M11 M8 M9 M11 M10 M11 M10 and its reverse, a dummy at each row end
   * - M1, M2A to M2D (K = 4 core)
     - nfet 10/1
     - two equal rows of 10 in A B 1 C D D C 1 B A order, so every device is centred on its row, a dummy at each row end
   * - MK1, MK2A to MK2D (self-cascodes of the core)
     - nfet 8/1
     - A B C 1 D D 1 C B A, a dummy at each end
   * - MV1, MV2 (supply sense)
     - nfet 4.4/2
     - MV2 MV1 MV2, a dummy at each end
   * - R2A to R2D, RS, RVA to RVC and R1A to R1H
     - res_high_po 1.41 by 36.75 um
     - adjacent, a dummy at each end of the bank

A dummy has its gate and drain shorted to its source over its top, so LVS
drops it and it needs no gate track. The n-well spans the widest p-channel
row. The cell measures 63.6 by 237.1 um (15075 um2).

The core's units are large because the spread of the output currents scales
with the threshold mismatch of M1 against the M2 group, and of MK1 against the
MK2 group, over the drop across R1 (about 0.11 V at tt_027C_1v80). R1 is eight
units of the R2 size in parallel, because a relative error of R1 moves the
current about twice as far. The IR-constant mirror is drawn at L = 2 um with
the W/L of an 8/1 unit, which halves its current mismatch at the same Vsg,
and MA is 0.84/3, four times the area of a 0.42/1.5 device at the same
density. The table gives the spread of ib_lna and ib_mix in the bias_dc
testbench over 20 mismatch samples (seeds 1 to 20) at tt_027C_1v80.

.. list-table::
   :header-rows: 1

   * - Netlist
     - ib_lna sigma/mean
     - ib_mix sigma/mean
   * - schematic
     - 1.40%
     - 2.02%
   * - extracted layout
     - 1.58%
     - 1.27%

The schematic states each mirror as one instance with nf units, while the
extracted netlist has one instance a unit, so the two draw their mismatch
differently. Over five draws of 20 samples the extracted cell gives 1.56%
for ib_lna and 1.45% for ib_mix.

The LNA core
------------

.. image:: layout_lna_core.png
   :width: 320

M1 is drawn as three rows of one 32-finger kit device each, with the
diffusion shared between fingers. The 30 inner fingers of a row belong to M1,
and the end finger on each side has its gate and both diffusions tied to the
source, so LVS drops it. Metal1 covers only the half of each strip that
carries its via1 column, the drains in the upper half and the sources in the
lower one. Each row has a drain strap on metal2 over its drain half and a
source strap over its source half, both ending 0.7 um inside the diffusion,
and five metal3 stripes over the array gather them (source, drain, source,
drain, source). A stripe is full width over its own net's straps and 1.4 um
wide where it crosses the other net's straps and the gate sheets. The source
stripes end on the source bus below the array and the drain stripes on the
casc bus above it, so the source path to Ls is a few squares of metal3.

Every finger is contacted at both ends (see Gate resistance below). The gap
between two rows is filled by one poly sheet that joins the finger ends of
both rows and holds three rows of contacts: one at the finger ends of each
row, and one between them at the 0.36 um pitch of the li contacts. The gaps
outside the first and last rows hold a sheet with two rows of contacts. A
metal1 bar covers each sheet, and the bars are hopped over the end fingers on
metal2 to a metal2 spine at each end of the array. The substrate ring is kept
1.5 um outside the outer bars, because at 0.5 um it added 1.8 fF to the gate.

The replica is the middle finger of a three-finger device beside the middle
row, with a dummy finger on each side. The gate port is a short metal4 stub
on the gate spine. The substrate ring encloses M1 and the replica. RL is two
mirrored rows of 5.73 um units that share the load bus between them, with vdd
on the outer heads. The RL unit count and length are set at the top of the
script, and so is the side of a gate-source MIM (Cp), which the present
network does without (a side of 0 draws none).

.. list-table::
   :header-rows: 1

   * - Devices
     - Unit
     - Arrangement
   * - M1
     - nfet 4/0.15 finger
     - three rows of 30 fingers in shared diffusion, a finger on the source at each row end
   * - Mrep
     - nfet 4/0.15 finger
     - beside the middle row of M1, between a dummy on vss and a dummy on ib
   * - RL
     - res_high_po 5.73 by 3.21 um
     - two rows of 6, a dummy tied to vdd at each row end
   * - Rb
     - res_high_po 0.69 by 10 um
     - beside the replica

The cell measures 2207 um2 (signoff/lna_core.toml).

The trim DAC
------------

.. image:: layout_trim_dac.png
   :width: 320

The fixed slice and the on side of every bit share one row of 8 um units,
whose drains go to lna_out. The off sides, 7.1 um units with their drains on
vdd, form a second row centred below it. Each unit is a two-finger kit device
with its drain in the middle and casc on both outer diffusions, with metal1
only over the half of each diffusion that carries its via1 column. Each
finger is contacted at both ends, through pads with two rows of contacts, and
the pads on each side of a unit are joined by a poly bar and an li bar. The
lower pads are covered by a metal1 bar that runs on as a loop round the
unit's right side to the upper bar and the unit's own gate track, above the
upper row or below the lower one. The upper bar covers only the right
finger's pads, which keeps it clear of the strip beside the left one, and the
left finger's upper pads reach it through the poly and li bars.

Over the upper row, lna_out runs on metal2 and metal3 across the drain half
of the units, and casc on metal2 across the source half, 1 um apart. The
lower row has a casc strap of its own over its source half, joined to the
upper one by sixteen metal2 bridges of 0.3 um that pass between the units'
gate pads. vdd runs over the drain half of the lower row. The lna_out and
casc straps end 1.6 um from the centre line of their row, 0.4 um inside the
diffusion of the upper row, to keep them away from the gate pads.

Every group is placed symmetrically about the centre of its row, so that
under a linear gradient along the row each group's centroid is the row's, and
the steering law (W0 + code)/(W0 + 15) keeps its ratios. The single unit of
bit 0 on lna_out cannot be centred in a row of 44 units, so it is drawn as its
two fingers, one each side of the centre unit. A gradient across the rows
scales every off unit alike, and 1% of it moves the law at code 0 by about
0.03 dB.

.. list-table::
   :header-rows: 1

   * - Devices
     - Unit
     - Arrangement, positions counted from the centre of the row
   * - Mfix, Mon1 to Mon3
     - nfet 8/0.15 in two fingers
     - row of 45 with a fixed unit at the centre: bit 3 at 4, 10, 15 and 20 on each side, bit 2 at 7 and 17, bit 1 at 12, the fixed slice elsewhere, a dummy at each end
   * - Mon0
     - nfet 4/0.15 finger
     - one finger at 1 on each side
   * - Moff0 to Moff3
     - nfet 7.1/0.15 in two fingers
     - row of 15: bit 0 at the centre, bit 3 at 1, 3, 5 and 7 on each side, bit 2 at 2 and 6, bit 1 at 4, a dummy at each end
   * - Cfix, Con0 to Con3
     - cap_mim_m3_1
     - above the upper row's gate tracks, each dropped on metal4 to its own track
   * - Coff0 to Coff3
     - cap_mim_m3_1
     - below the lower row's gate tracks, bits 1 and 0 reaching theirs on metal4 past the right-hand side
   * - Rfix, Ron0 to Ron3, Roff0 to Roff3
     - res_high_po 0.69 by 20 um
     - stacked bank, a dummy at each end
   * - inverters
     - nfet 0.42/0.15, pfet 1/0.15
     - one row of each, a dummy at each end

The bottom plates of each group of MIMs are joined on metal3 and taken to the
vss trunk on metal4. The inverters, gate resistors and trunks are drawn as in
the bias cell. The cell measures 98.9 by 122.7 um (12141 um2).

Wiring capacitance
------------------

The table gives the wiring capacitance that the extraction adds to the RF
nets of both cells (build/extracted after ``signoff extract``). Most of it
lies between neighbouring diffusion strips of a device, drain against source,
which the schematic's devices do not model.

=======================  ========  ==================================================
Net                      Total     Largest parts
=======================  ========  ==================================================
gate (lna_core)          50.7 fF   21.1 fF to source, 17.6 fF to vss, 11.9 fF to casc
source (lna_core)        74.4 fF   43.4 fF to casc, 21.1 fF to gate, 8.9 fF to vss
casc (lna_core)          57.4 fF   43.4 fF to source, 11.9 fF to gate
casc (trim_dac)          108.5 fF  37.6 fF to lna_out, 24.8 fF to gfix, 11.4 fF to vdd
lna_out (trim_dac)       69.0 fF   37.6 fF to casc, 17.9 fF to gfix, 4.4 fF to gon3
=======================  ========  ==================================================

The gate contacts at both finger ends add poly and li over the field, which
took the gate of lna_core from 50.8 to 57.6 fF and casc and lna_out of
trim_dac to 110.6 and 72.1 fF when first drawn. Metal1 on half of each M1
strip, the straps pulled back from the diffusion ends, the narrowed metal3
stripes and the substrate ring moved out brought them back under their
former values (50.8, 109.0 and 69.9 fF), and casc of lna_core from 98.1 to
57.4 fF.

The lna_out to casc part sets the LNA's stability near 20 GHz. casc is held
low by the cascodes' sources, so this capacitance and the one from casc to
ground form a divider that feeds lna_out back to the cascode sources, and with
Ld it gives lna_out a negative real part. With metal1 over the full height of
every strip it was 82 fF and mu fell to 0.987 at ss_085C_1v62. Trimming the
metal1 to the via halves and parting the straps brought it to 38 fF.

Gate resistance
---------------

The kit's nfet_01v8 model has no gate resistance (rgatemod = 0), and the
extraction is capacitance only, so the poly of the gates appears in no
simulation except the nf_gate testbench. A finger contacted at one end is a
distributed line whose noise and loss are those of a third of its poly
resistance, and a finger contacted at both ends those of a twelfth:

.. math::

   R_1 = \frac{R_{sh} W}{3 L} + \frac{R_{sh} n}{L} + \frac{R_c}{c}, \qquad
   R_2 = \frac{R_{sh} W}{12 L} + \frac{1}{2}\left(\frac{R_{sh} n}{L} + \frac{R_c}{c}\right)

W and L are the finger's width and length, n = 0.11 um is the gate-wide poly
between the diffusion and the pad, and c is the number of contacts that serve
one finger end. R_sh and R_c are the kit's poly sheet and poly contact
resistance (sw_rp1 and sw_rcp1), 48.2 and 145 ohm at the typical corner and
55.6 and 229 ohm where the resistor corner is high. The li and metal1 between
a contact and the gate bars are left out.

At L = 0.15 um the generator contacts the fingers of a multi-finger device
alternately above and below, and its pads, 0.33 um wide at the 0.48 um
finger pitch, are too close to stand side by side. Both cells therefore add
the missing pads and merge each row of pads into one poly bar or sheet with
an li bar over each row of contacts, so every finger is contacted at both
ends.

.. list-table::
   :header-rows: 1

   * - Devices
     - Contacts for each finger end
     - tt_027C_1v80
     - ss_085C_1v62
     - one end, tt and ss
   * - M1, 90 fingers of 4 um
     - 1.6 from a sheet between rows, 2.2 from an outer one
     - 1.83 ohm
     - 2.31 ohm
     - 6.76, 8.49 ohm
   * - fixed slice, 58 fingers of 4 um
     - 2
     - 2.78 ohm
     - 3.47 ohm
     - 10.5, 13.2 ohm
   * - bit 3 off side, 16 fingers of 3.55 um
     - 2
     - 9.31 ohm
     - 11.7 ohm
     - 35.0, 44.3 ohm

nf_gate (``benches/nf_gate.py``) takes the netlist that signoff gives it, puts
a resistor of this value in series with the gate of every MOSFET of lna_core
and trim_dac in its own copy, with the contacting of each cell stated in the
bench and the sheet and contact values read from the kit's resistor parameter
file that the corner includes. It then runs the noise figure as the nf bench
does, S11 over every code and the 4 GHz gain at code 8. The resistor follows
the circuit temperature but not the poly's temperature coefficient, which
the parameter file does not give. The figures below are on the extracted
cells, worst over every code from 3 to 5 GHz. The first two rows are from
the first input network and load, with the gate contacted at one end
(runs/nf_gate_one_end.txt, the layouts before the pads were added) and at
both ends. The rest are from ``make nf-gate`` (runs/nf_gate.txt) with the
present network and load, retuned on the extracted cells.

=====================================  ============  ============  ============  ============
Figure                                 tt_027C_1v80  ss_085C_1v62  ss_n40C_1v62  ff_n40C_1v98
=====================================  ============  ============  ============  ============
first network, one end                 6.43 dB       7.65 dB
first network, both ends               5.82 dB       6.97 dB       5.43 dB       4.99 dB
noise figure, both ends                5.25 dB       5.95 dB       4.62 dB       4.51 dB
noise figure, code 0, 5 GHz            4.79 dB       5.95 dB       4.62 dB       3.30 dB
S11                                    -11.05 dB     -14.48 dB     -14.57 dB     -7.79 dB
gain at 4 GHz, code 8                  10.35 dB      10.13 dB      9.74 dB       10.96 dB
=====================================  ============  ============  ============  ============

Without the gate poly the extracted LNA reads 4.99 dB at tt_027C_1v80 and
5.67 dB at ss_085C_1v62 (runs/lna_layout.txt), so the poly costs 0.26 and
0.28 dB, and at ss_085C_1v62 the figure keeps 1.05 dB of margin to the
specification's 7 dB, and 0.55 dB to the 6.5 dB budget at code 0 and
5 GHz. With the first network it kept 0.03 dB to the 7 dB. Of the
resistance that remains, about 1.4 ohm of M1 and 2.1 ohm of the fixed slice
are the distributed poly of 4 um fingers, which more contacts cannot remove.
Narrower fingers would. With the resistance of 2 um fingers given to M1 in a
scratch copy of the bench, the figure at ss_085C_1v62 fell by a further
0.09 dB, but such fingers need twice the gate sheets, which on the present
drawing would add an estimated 5 to 7 fF to the gate.

The LNA on the extracted cells
------------------------------

``make lna-layout`` runs the LNA benches twice at each corner: with every cell
as its schematic, and with every drawn cell that has a layout (the bias cell
too) as its extracted netlist. The figures below are from runs/lna_layout.txt.
Flatness, S11 and the noise figure are the worst over every code from 3 to
5 GHz, mu is the least over codes 0, 7, 8 and 15 from 0.1 to 20 GHz, and the
steps, law deviation and range are at 4 GHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80, schematic
     - tt_027C_1v80, extracted
     - ss_085C_1v62, schematic
     - ss_085C_1v62, extracted
   * - flatness
     - 1.649 dB
     - 0.853 dB
     - 1.284 dB
     - 0.736 dB
   * - S11
     - -10.25 dB
     - -11.31 dB
     - -12.98 dB
     - -14.76 dB
   * - noise figure
     - 5.06 dB
     - 4.99 dB
     - 5.59 dB
     - 5.67 dB
   * - stability mu
     - 1.352
     - 1.144
     - 1.323
     - 1.123
   * - gain at 4 GHz, code 8
     - 10.16 dB
     - 10.49 dB
     - 10.06 dB
     - 10.36 dB
   * - smallest and largest step
     - 0.233, 0.289 dB
     - 0.234, 0.289 dB
     - 0.214, 0.284 dB
     - 0.214, 0.284 dB
   * - law deviation
     - 0.169 dB
     - 0.175 dB
     - 0.062 dB
     - 0.060 dB
   * - range about code 8
     - -2.15, +1.67 dB
     - -2.15, +1.68 dB
     - -2.08, +1.57 dB
     - -2.08, +1.56 dB
   * - LNA current
     - 8.74 mA
     - 8.74 mA
     - 7.80 mA
     - 7.57 mA
   * - lna_out at code 15
     - 1.599 V
     - 1.599 V
     - 1.413 V
     - 1.419 V
   * - M1 Vds - Vdsat
     - 0.740 V
     - 0.740 V
     - 0.535 V
     - 0.536 V
   * - cascode Vds - Vdsat
     - 0.623 V
     - 0.623 V
     - 0.597 V
     - 0.602 V

None of these benches has the gate poly (see Gate resistance). The present
network and load were retuned on the extracted cells, so the schematic is the
one that is off tune: its flatness is 1.65 and 1.28 dB against 0.85 and
0.74 dB extracted. At tt_027C_1v80 the operating point is the same, and the
changes come from the wiring capacitance: the gate's adds to the third
resonator's capacitance, the lna_out capacitance raises the gain by 0.3 dB,
and the lna_out to casc coupling lowers mu from 1.35 to 1.14. At
ss_085C_1v62 the LNA current is 3% lower on the layout (see the trap on the
corner threshold shift below).

The paragraph below, and the figures in it, are from the first network and
load.

Redrawing the gate contacts took the casc wiring capacitance of both cells
from 207 to 166 fF. On the same benches the layouts with one-end contacts
(runs/lna_layout_one_end.txt) read 0.951 and 0.969 dB of flatness, -9.88 and
-10.42 dB of S11, 5.59 and 6.71 dB of noise figure and a mu of 1.062 and
1.041 at tt_027C_1v80 and ss_085C_1v62, so the noise figure, S11 and mu moved
by under 0.07 dB and 0.002, and the flatness grew by 0.03 and 0.04 dB.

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

These were met while drawing the bias, Gilbert core, LNA core and trim DAC cells.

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
- Units of one device in parallel are matched by LVS against one schematic
  device with ``nf``. Nets that LVS cannot tell apart, such as the four
  cascode nodes of the core, keep layout names in the extracted netlist, so a
  net that a bench probes is given a unique role or a label.
- With L = 0.15 um and more than one finger, the kit's generator contacts the
  gates alternately above and below the fingers and does not join them, so
  each finger is contacted at one end only. lna_core and trim_dac add the
  missing pads (see Gate resistance). The 0.15 um devices of the Gilbert core
  are single fingers for the same reason.
- Pads added beside the generator's at the 0.48 um finger pitch are 0.15 um
  from their neighbours in poly and in li, under the 0.21 and 0.17 um
  spacings, so a row of pads must be merged by a poly bar and an li bar. The
  nitride poly cut merges by itself. A pad cannot be added next to a dummy
  finger's pad, so the first and last fingers of each M1 row reach the sheet
  beside a dummy through poly only.
- The generator's ``viasrc`` and ``viadrn`` with ``+50`` put the metal1 and
  contact column on the lower half of the strip and with ``-50`` on the upper
  half. Its drain strips are those left of the even fingers, so the outer
  strips of M1, which are sources, take the drain setting, and the script
  paints their lower half.
- A contact column painted over part of a generated column merges with it
  into cuts longer than 0.17 um (ct.1_b), so added columns stop 0.2 um short
  of the generator's.
- A via2 painted to the edge of its metal3 lacks the 0.065 um enclosure
  (m3.4). The metal3 over a via2 column extends 0.1 um past it.
- A metal1 bar that ends 0.025 um short of a via landing of its own net leaves
  a notch under the 0.14 um spacing (m1.2). The lower trim_dac row sits 0.2 um
  higher above its gate tracks for that reason.
- Painting via2 over an area that holds via1 replaces the via1, because Magic
  does not stack contacts painted on each other. The via2 columns of the
  lna_out strap sit between the via1 columns.
- A via1 column painted over a device's 0.23 um strip needs metal1 0.05 um
  past its ends, or Magic reports via.5a.
- The bottom plate of a MIM must be 1.2 um from other metal3 (capm.2b in the
  KLayout deck) and its capm 1.34 um (capm.11 in Magic). Via stacks onto the
  gate tracks are kept 1.5 um from the plates.
- Metal4 wider than 3 um, such as a MIM's top plate, needs 0.4 um to other
  metal4 (m4.5b).
- Where a vertical tap strip crosses a horizontal one, their contact arrays
  come too close, so the vertical strip's contacts stop short of the crossing.
- The kit scales a corner's threshold shift by (0.035 x 7/w + 0.965), with w
  the instance's whole width. A device written with nf in the schematic takes
  the factor of its total width, while its drawn fingers are extracted as
  separate 4 um devices and take a larger one. M1 (W = 360, nf = 90) therefore
  mirrors the replica differently on the schematic and on the layout: the
  LNA current in lna_headroom is 7.63 mA on the schematic and 7.40 mA with the
  extracted cells at ss_085C_1v62, 5.18 and 4.97 mA at ss_n40C_1v62, 10.18
  and 10.52 mA at ff_n40C_1v98, and equal at tt_027C_1v80.
- Magic's MOSFET generator takes ``w`` as the width of one finger, while the
  schematic's W is the total.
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
