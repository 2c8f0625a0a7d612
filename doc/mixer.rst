Mixer and LO buffer
===================

gilbert_core is a double-balanced Gilbert cell. The RF pair MRFP and MRFN
carries the tail current of a plain NMOS mirror, the switching quad MQ1 to MQ4
steers it between the two IF loads, and the loads are res_high_po units to
vdd. lna_out reaches the gate of MRFP through the 18 x 18 um MIM CC. The gate
of MRFN is held at the same bias and decoupled to ground by CGN, so the pair
is driven single-ended. lo_buffer is a resistively loaded CML pair whose
outputs drive the quad gates DC-coupled, so its output common mode is the
quad gate bias.

The mixer and the LO buffer draw 4.04 mA together at tt_027C_1v80: 1.25 mA
in the mixer tail and 2.80 mA in the LO buffer, of which 0.15 mA is its input
bias divider.

Ports
-----

gilbert_core:

======  =========  ===================================================
Port    Direction  Description
======  =========  ===================================================
vdd     inout      supply
vss     inout      ground
rf      input      lna_out, AC-coupled to MRFP
lo_p    input      quad gates, from lo_buffer out_p
lo_n    input      quad gates, from lo_buffer out_n
if_p    output     IF output
if_n    output     IF output
ib      input      ib_mix from the bias cell, about 100 uA, blended
======  =========  ===================================================

lo_buffer:

======  =========  ===================================================
Port    Direction  Description
======  =========  ===================================================
vdd     inout      supply
vss     inout      ground
in_p    input      LO input, 50 ohm to the input bias
in_n    input      LO input, 50 ohm to the input bias
out_p   output     quad gate drive
out_n   output     quad gate drive
ib      input      ib_lo from the bias cell, about 100 uA, IR-constant
======  =========  ===================================================

Conversion gain
---------------

With a fully switched quad the gain from lna_out to the differential IF is
(2/pi) gm_rf |Z_IF|. MRFN has no signal at its gate and CT holds the tail at
RF, so the whole difference current gm_rf v_rf comes from MRFP. Z_IF is one
load in parallel with half the 10 kohm bench resistor and 2 pF.

Each RF device runs at six times ib_mix. ib_mix is a blend of a constant-gm
branch, an IR-constant branch and a supply-sense sink (doc/layout.rst, the
bias cell), chosen so that the chain's gain holds over supply and
temperature once the trim code is set, because production trim removes the
process spread but not that drift. The gain over process moves with how
closely the RF pair follows that current and with the bench's IF load, which
has no resistor corner. The simulated gain sits 2.3 dB under (2/pi) gm_rf |Z_IF| at every
corner within 0.3 dB. The division of CC against the gate capacitance of
MRFP and the finite slope of the LO at 3.9 GHz make up that loss, and both
depend on ratios that do not move with the corner.

The load sets the gain. It is two res_high_po units of 5.73 um width a side,
and the unit length is the one value to choose at integration, once the LNA
gain is known. It is ``load_length`` in the layout script, and the schematic's
RLP, RLN and RLD must carry the same L. The table comes from the mixer bench
on the extracted gilbert_core, laid out and extracted again for each length,
with 4 GHz RF and 100 MHz IF (runs/mixer_loads.txt). The spread columns are
ss and ff with their passives at 27 C and 1.8 V, against tt. The last column
is the IF common mode below vdd at the 85 C, 1.62 V, low-resistance crossing.

===========  ========  ==========  ========  ===========  ===========  ================
Unit L (um)  R_L       Gain at tt  IF pole   ss spread    ff spread    IF CM below vdd
===========  ========  ==========  ========  ===========  ===========  ================
6.6          223 ohm   -2.67 dB    366 MHz   -0.44 dB     +0.49 dB     0.15 V
8.45         276 ohm   -1.13 dB    301 MHz   -0.48 dB     +0.51 dB     0.19 V
10.6         337 ohm   +0.24 dB    251 MHz   -0.52 dB     +0.54 dB     0.23 V
12.65        395 ohm   +1.26 dB    218 MHz   -0.56 dB     +0.56 dB     0.27 V
14.05        434 ohm   +1.84 dB    201 MHz   -0.59 dB     +0.58 dB     0.30 V
===========  ========  ==========  ========  ===========  ===========  ================

The drawn value is 14.3 um, which centred the code-8 chain gain at 4 GHz on
12.50 dB at tt_027C_1v80 with every drawn cell extracted and the previous LNA
network. With the present network the chain gives 12.31 dB there (chain
bench, extracted), well inside the trim's reach, and the load was left as it
is because a longer one would take the IF common mode at the slow, hot,
low-resistance crossing past 0.385 V below vdd (headroom bench), against
0.4 V. The spread grows with R_L because the bench's 10 kohm and 2 pF do not
follow the resistor corner, so |Z_IF| moves less than R_L does.

Bias of the tail and the RF pair
--------------------------------

The tail MTAIL is twelve unit devices of 32 um and 0.5 um against one unit,
MREF, so the tail is 12 ib_mix. MREF does not work as a diode. Its drain is
held by MC, a replica of the RF pair (9 um of 3 um fingers at the RF pair's
current density) whose gate is the RF pair's gate bias vb. MREF therefore
sits at the tail voltage, and the tail current in the mixer bench is 11.9 to
12.1 times ib_mix at every corner and crossing.

vb is taken from the quad gate common mode, not from ib_mix. RAVP and RAVN
average lo_p and lo_n into locm, and RS and RX divide between locm and the
drain of the diode MD:

.. math::

   v_b = v_{MD} + \frac{R_X}{R_S + R_X}\,(v_{locm} - v_{MD})

The tail node is vb less the RF pair's Vgs, and the quad sources sit at the
quad gate common mode less the quad's Vgs. Both follow the quad gate common
mode and the threshold voltage together, which keeps the tail and the RF pair
margins balanced at the slow corners. A level shift of ib_mix through a
resistor is not used, because under a constant-gm current its drop moves with
temperature by more than the window left between the tail and RF pair limits
at 85 C and 1.62 V.

RGP feeds vb to the driven gate through 10 kohm. RGN and CGN (1.8 pF) give
MRFN an RF ground and filter the bias noise above 9 MHz, which the
chain_noise estimate would otherwise count at the IF.

LO buffer
---------

The CML pair M1 and M2 switches the tail MTAIL, 24 units of MREF, into
214 ohm loads. ib_lo is set by a device voltage across a res_high_po
resistor in the bias cell, so the swing 24 ib_lo R_L is a voltage times a
resistor ratio. The output swings 0.27 to 0.30 V a side at 3.9 GHz and its
common mode stays 0.26 to 0.29 V under vdd over every corner and crossing, so
the quad switches alike everywhere. MREF has 5 kohm from gate to drain,
which holds its drain near the tail voltage. Each input is AC-coupled through
two 1.8 pF MIMs and terminated by four 200 ohm units to vbi, a divider near
vdd - 0.4 V.

Corners
-------

All figures below come from make mixer-corners (runs/mixer_corners.txt) with
every drawn cell extracted and the lo_buffer schematic, with the mixer bench
for the gain at 4 GHz RF, the headroom bench for the levels and the chain
bench at code 8. The headroom bench runs the whole receiver at code 8 with a
4.9 GHz LO and a -40 dBm tone at 5.0 GHz, and reads the least values over
the last LO cycle of a 6 ns run.

=====================  ========  ==========  =========  =========  =========  =========  ========
Corner                 Mixer     gm_rf R_L   Tail Vds   RF pair    IF CM      Quad gate  Chain
                       gain                  min        Vds-Vdsat  below vdd  CM below   gain
=====================  ========  ==========  =========  =========  =========  =========  ========
tt_027C_1v80           1.79 dB   3.43        0.380 V    0.262 V    0.268 V    0.279 V    12.31 dB
ss_027C_1v80           1.43 dB   3.39        0.360 V    0.257 V    0.259 V    0.279 V    11.88 dB
ff_027C_1v80           2.22 dB   3.52        0.392 V    0.266 V    0.288 V    0.287 V    12.72 dB
ss_085C_1v62           1.44 dB   3.49        0.256 V    0.179 V    0.307 V    0.272 V    11.82 dB
ss_n40C_1v62           2.42 dB   3.72        0.246 V    0.216 V    0.252 V    0.254 V    12.43 dB
ff_n40C_1v98           1.90 dB   3.27        0.516 V    0.364 V    0.219 V    0.283 V    12.96 dB
ff_085C_1v62           2.21 dB   3.65        0.271 V    0.184 V    0.345 V    0.285 V    12.34 dB
ss_rclow_085C_1v62     2.08 dB   3.54        0.203 V    0.133 V    0.385 V    0.290 V    12.16 dB
ff_rchigh_n40C_1v98    0.47 dB   2.99        0.556 V    0.395 V    0.173 V    0.267 V    11.98 dB
=====================  ========  ==========  =========  =========  =========  =========  ========

The IF pole lies between 170 and 236 MHz and the LO buffer's bandwidth on
the quad gates between 6.5 and 9.8 GHz. The chain gain includes the LNA, whose
gain at code 8 and 4 GHz is 10.49 dB at tt_027C_1v80.

Over process at 27 C and 1.8 V the chain gain stays within -0.43 and +0.41 dB
of tt. From 27 C and 1.8 V to the corner's own supply and temperature it
drifts by -0.06 dB at ss_085C_1v62, +0.55 dB at ss_n40C_1v62 and +0.23 dB at
ff_n40C_1v98, and by -0.38 dB from ff at 27 C to ff_085C_1v62, inside the
0.8 dB budget, because ib_mix is the blend of constant-gm, IR-constant and
supply-sense currents described under the bias cell. The first chain, with
ib_mix from the constant-gm core alone, drifted by up to 1.46 dB.

Mismatch and layout
-------------------

Each quad device is eight 4 um fingers (MQ1[7:0] to MQ4[7:0]), drawn as four
units of two fingers, so the sixteen units can be interleaved in a
common-centroid array. MQD[7:0] are dummies for the array ends, with every
terminal tied to vss. MRFP and MRFN are sixteen 3 um fingers each and MC
three, all single instances, because the kit's model does not simulate a
multi-finger instance like its fingers apart. Each load is two 5.73 um units
(RLP[1:0], RLN[1:0]) for an ABBA row, with RLD[1:0] as end dummies tied to
vdd. The tail units MTAIL[11:0] and MREF are separate instances of one unit.
The drawn arrangement is given in the layout reference (Drawn cells, Gilbert
core).

In eight fixed-seed mismatch samples of the mixer bench at tt_027C_1v80
(runs/mixer_corners.txt, extracted), the IF offset from the quad, loads and RF
pair lies between -3.70 and +4.47 mV, and the gain spreads from 1.56 to
2.00 dB, with ib_mix from 98.2 to 103.0 uA. The first chain's schematic,
whose ib_mix came from the constant-gm core alone, spread from 63 to
123 uA.

Extracted layout
----------------

The drawn gilbert_core (Drawn cells, Gilbert core) passes DRC and LVS, and
the table compares it with its schematic in the mixer, headroom, if_offset
and chain testbenches at two corners (runs/gilbert_layout.txt). In the
schematic runs every cell is a schematic. In the layout runs gilbert_core and
the bias cell are extracted with capacitance, and ib_mix agrees with the
schematic run within 0.02%.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80 schematic
     - tt_027C_1v80 layout
     - ss_n40C_1v62 schematic
     - ss_n40C_1v62 layout
   * - Mixer gain, 3.9 GHz LO
     - 1.10 dB
     - 0.24 dB
     - -0.24 dB
     - -1.03 dB
   * - Mixer gain, 4.9 GHz LO
     - 0.82 dB
     - -0.13 dB
     - -0.50 dB
     - -1.45 dB
   * - IF pole
     - 254 MHz
     - 251 MHz
     - 229 MHz
     - 226 MHz
   * - LO bandwidth on the quad gates
     - 9.2 GHz
     - 7.8 GHz
     - 8.0 GHz
     - 6.8 GHz
   * - Tail Vds min
     - 0.375 V
     - 0.374 V
     - 0.258 V
     - 0.257 V
   * - RF pair Vds - Vdsat min
     - 0.250 V
     - 0.261 V
     - 0.229 V
     - 0.237 V
   * - IF CM below vdd
     - 0.210 V
     - 0.210 V
     - 0.146 V
     - 0.146 V
   * - IF offset
     - 0.000 mV
     - -0.005 mV
     - 0.000 mV
     - -0.001 mV
   * - Chain gain at code 8
     - 10.17 dB
     - 9.34 dB
     - 6.51 dB
     - 5.32 dB

The layout costs 0.8 to 1.0 dB of mixer gain and 0.8 to 1.2 dB of chain gain,
and the headroom figures move by 11 mV at most. The mixer's loss is the capacitance on the quad's source nodes.
x_p and x_n carry about 60 fF each in the extraction, and about half of it is
the contact metal of the fingers themselves, between source and drain and to
the substrate. In the mixer_core testbench at tt_027C_1v80 the extracted cell
gives -0.29 dB against 0.71 dB for the schematic. Deleting the extracted
capacitors on x_p and x_n restores 0.83 dB of it, those on g_p and g_n
0.18 dB and those on lo_p and lo_n 0.03 dB. A load unit of 12.65 um instead
of 10.6 um gives the gain back, with the IF pole at 218 MHz and the IF common
mode 0.27 V below vdd at the hot low-resistance crossing.

The cell's own sign-off judges the IF pole of the extracted gilbert_core in
the mixer_core testbench, which drives the quad gates from the LO buffer's
common mode (0.284 V below vdd) and swing behind its 214 ohm loads, takes
ib from a 100 uA source and loads the IF as the chain does. The row asks for
at least 130 MHz. It reads 251 MHz at tt_027C_1v80 and 215 MHz at
ss_085C_1v62, the least of the four locked corners, and the tail current
stays within 11.92 and 12.04 times ib.

Noise and linearity
-------------------

The double-sideband noise figure estimate of the chain_noise bench is
14.69 dB at tt_027C_1v80, and the chain IIP3 of the iip3 bench is -11.05 dBm
(runs/mixer_corners.txt, extracted). The estimate holds the
quad in one switched state, so noise that a switching quad would move away
from the IF still counts. In an earlier estimate on the schematic, before the
LNA was retuned, the drain noise of MRFP and MRFN made 59% of the IF noise and
the thermal noise of RGP another 24%; that split was not recomputed.
