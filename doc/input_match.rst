LNA and input network
=====================

The LNA is an inductively degenerated cascode. The RF port sees a
third-order band-pass network whose last resonator is the gate of M1 (Lg and
Ls in series with the gate capacitance), so the match needs no resistor in
the signal path. M1's drain feeds a steering cascode in trim_dac, which sends
a share of the current set by the trim code to lna_out. The load is a
shunt-peaked branch, the coil Ld in series with the resistor array RL, against
the capacitance of lna_out.

==========  ==================================================================
Cell        Contents
==========  ==================================================================
lna_core    M1, the bias replica Mrep with its resistor Rb, the load resistor
            RL
trim_dac    the fixed cascode slice with its gate resistor and MIMs, four
            steering bits with their inverters, gate resistors and MIMs
plavro_lna  input_match, Ls, Ld, the decoupling of the L2 return
==========  ==================================================================

Input network
-------------

Synthesis
~~~~~~~~~

The low-pass prototype is the doubly terminated Chebyshev with N = 3 and
0.1 dB ripple, g1 = g3 = 1.0316 and g2 = 1.1474. With band edges f1 and f2,
f0 = sqrt(f1 f2), D = (f2 - f1)/f0 and R0 = 50 ohm:

.. math::

   L_1 = L_3 = \frac{g_1 R_0}{\omega_0 D}, \qquad
   C_1 = C_3 = \frac{D}{\omega_0 g_1 R_0}, \qquad
   C_2 = \frac{g_2}{\omega_0 D R_0}, \qquad
   L_2 = \frac{D R_0}{\omega_0 g_2}

The third resonator is formed by the transistor:

.. math::

   L_3 = L_g + L_s + L_a, \qquad
   C_3 = C_{gs} + C_{gd}\left(1 + \frac{g_{m1}}{g_{m2}}\right), \qquad
   R_T = \frac{g_{m1} L_s}{C_{gs}} + R_{gd}(\omega) + R_{L_g} + R_{L_s}

The Cgd term is the feedback capacitance seen through the cascode, whose input
holds the M1 drain near 1/gm2. Its phase shift through the cascode adds a real
part R_gd that grows with frequency, and it also makes the gate look like a
series inductance La that is negative. R_Lg and R_Ls are the series losses of
the Q = 10 coils. La, C3 and R_T are fitted to the gate impedance simulated
with lna_core, trim_dac and the loaded lna_out in place, so both Cgd terms are
included. The fit from 3 to 5 GHz at code 8 on the schematic gives:

==============  ============  ============  ============  ============
Figure          tt_027C_1v80  ss_085C_1v62  ss_n40C_1v62  ff_n40C_1v98
==============  ============  ============  ============  ============
C3              0.513 pF      0.506 pF      0.513 pF      0.509 pF
La              -0.59 nH      -0.54 nH      -0.51 nH      -0.72 nH
R_T at 4 GHz    34.2 ohm      32.4 ohm      30.9 ohm      38.6 ohm
==============  ============  ============  ============  ============

M1 carries no MIM across its gate and source. For C3 = 0.513 pF and
f0 = 3.92 GHz the synthesis band is 2.85 to 5.40 GHz (D = 0.652), which gives
the synthesis column of the table below.

Retuning
~~~~~~~~

The LNA gain is taken from rf_in, not from the source emf. For a lossless
network into R_T, the gate current per volt at rf_in is sqrt(G_in/R_T), where
G_in is the real part of the input admittance, so the port-referred gain is

.. math::

   \left|\frac{v_{out}}{v_{rf\_in}}\right|^2 =
   \frac{g_{m1}\, G_{in}}{\omega^2 C_3 L_s}\, \alpha^2 |Z_L|^2

with alpha the share of the current that the code sends to lna_out. It
follows the input conductance as well as the load. Within the 0.15
reflection of a 0.1 dB ripple, G_in alone moves the gain by up to 1.3 dB
either way, and the ±11.5% MIM corners move the C1 and C2 resonances by 5.5%.

The production code is set at 27 C and 1.8 V, so the 4 GHz gain must also
hold against M1's gm with supply and temperature. The bias cell's
constant-gm current does not hold M1's gm: on the slow process it falls from
80.6 to 72.4 mS between 27 C, 1.8 V and -40 C, 1.62 V (-0.93 dB), and on the
fast process it rises from 110.9 to 127.9 mS (+1.24 dB). In the equation gm
appears directly and through G_in, which follows R_T. Where the network hands
R_T to the port without a turn of phase the two cancel, and the coil losses in
the gate loop, which do not follow gm, set what is left. The share of gm's
change that reaches the port-referred drain current at 4 GHz is therefore set
by the network.

With the load below, the synthesis values give a port-referred response at
tt_027C_1v80 and code 8 that peaks near 3.8 GHz and falls 2.6 dB by 5 GHz, so
the network was retuned in simulation together with Ld, RL and Cp for the
flattest gain and the least 4 GHz drift at the four corners, with S11 at most
-7.6 dB at every corner and code, the noise figure and the gain law held. The core (lna_core, trim_dac, the mixer and the bias
cell) was characterised as a three-port at the gate, the source and lna_out by
ac runs with a current injected at each port and by .noise runs, at the four
corners, at tt, ss and ff with 27 C and 1.8 V and at tt with the passives high
and low, and at three DC drops of RL. The network and load were then solved
around that three-port, which reproduces the benches within 0.01 dB, and the
result was checked with the benches.

==========  ===================  =====================  ========================
Resonator   Synthesis            Used                   Realised as
==========  ===================  =====================  ========================
series      3.21 nH, 0.513 pF,   1.025 nH, 0.835 pF,    coil, C1 cap_mim_m3_1
            3.92 GHz, 79 ohm     5.44 GHz, 26 ohm       20.28 x 20.28 um
shunt       1.15 nH, 1.43 pF,    1.289 nH, 0.864 pF,    coil returned to the
            3.92 GHz, 35 mS      4.77 GHz, 22 mS        gate bias, C2 20.63 x
                                                        20.63 um
gate        3.21 nH, 0.513 pF,   Lg 2.829 nH, Ls 0.32   coils, M1
            3.92 GHz, 79 ohm     nH, La -0.59 nH,
                                 0.513 pF, 4.39 GHz,
                                 64 ohm
==========  ===================  =====================  ========================

The frequency of each resonator is its own resonance at the typical MIM
density, and the impedance is its slope parameter (x = w L, or b = w C for
the shunt resonator) at 4 GHz for the used values. The retuned network keeps
the topology and the gate as its last resonator, but every resonator now
sits above 4 GHz and the first has a third of its synthesis slope parameter,
so in band the series branch acts mostly as a capacitor of falling reactance.
It is no longer equal-ripple.

Cp is removed. Every Cp tried in the retune (up to 15 x 15 um) left the
flatness and the noise figure worse, because the gate resonator then follows
the MIM corner while R_T falls.

Drift with supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the slow process the port-referred drain current at 4 GHz follows gm by
0.40 of its change in dB (0.74 with the previous network, L1 1.89 nH, C1
1.14 pF, L2 0.95 nH, C2 1.67 pF, Lg 3.00 nH), and on the fast process by 0.53
(0.50). The rest of the drift is the load. The body of a res_high_po has a
temperature coefficient of 0.51e-3/K and its heads none, so RL falls 2.3% from
27 C to -40 C with 3.65 um units against 1.6% with 1 um units. The load's own
share of the drift is -0.09 dB at both cold corners (+0.01 dB with the previous
load), which takes that much off the fast corner's rise and adds it to the
slow corner's fall. These shares are from the three-port on the schematic. RL
also follows the resistor corner, which is high with the slow process, so the
code-8 gain at 27 C and 1.8 V now spreads over 0.5 dB between the process
corners instead of 1.6 dB.

RL is capped by the gain law, not by headroom. Its DC drop lowers the drains
of the on units against the off units, whose drains sit at vdd. With 33.3 ohm
(ten 5.73 x 4.6 um units) the 4 GHz law deviation at ff_n40C_1v98 reached
0.36 dB (gain_law bench, schematic), so RL is 23.3 ohm, where it is 0.19 dB.

Gate bias
~~~~~~~~~

L2 returns to the M1 gate bias instead of to ground. The bias node is
decoupled by 12 cap_mim_m3_1 of 30 x 30 um (21.8 pF), which is 0.4 ohm at
3 GHz, so the shunt resonator sees an RF ground and the RF path carries no
series DC block. The bias reaches the node from the replica diode in lna_core
through Rb (5 kohm), which with the decoupling sets a pole near 1.5 MHz.

Retuning on the extracted netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn lna_core and trim_dac add capacitance at the gate, casc and lna_out
nodes. The gate is the sensitive one. The table gives the schematic with an
extra 20 fF to ground at the gate or at lna_out (lna_flatness and s11
benches, schematic), and for the gate the result of a retune of the network
and Ld. The casc node was not tried.

=================================  ============  ============  ============  ============
Case                               tt_027C_1v80  ss_085C_1v62  ss_n40C_1v62  ff_n40C_1v98
=================================  ============  ============  ============  ============
as drawn: flatness, S11            0.83, -11.60  0.68, -13.64  0.83, -13.12  0.83, -7.59
gate +20 fF: flatness, S11         0.72, -12.06  1.06, -12.73  1.24, -12.22  1.01, -7.92
gate +20 fF, retuned               0.88, -11.33  0.74, -13.68  0.90, -13.11  0.90, -7.59
lna_out +20 fF: flatness, S11      0.80, -11.60  0.67, -13.64  0.83, -13.14  0.84, -7.59
=================================  ============  ============  ============  ============

The extra gate capacitance raises the 4 GHz gain by 0.10 to 0.27 dB and the
extra lna_out capacitance by 0.04 to 0.06 dB. The drift moves by under
0.005 dB in either case. The retune for the gate took Lg to 2.705 nH, L2 to
1.242 nH, Ld to 0.728 nH, L1 to 1.023 nH, C1 to 20.82 um and C2 to 20.83 um.

The table gives what 1% more of each element moves (1% more capacitance for
C1 and C2, about 0.5% of the side), from the same three-port at code 8.

=======  =========  =============  =============  ==========  ==========  ============
Element  4 GHz      3 GHz against  5 GHz against  S11 max,    S11 max,    worst
         gain       4 GHz          4 GHz          tt          ff, -40 C   flatness
=======  =========  =============  =============  ==========  ==========  ============
Lg       +0.055 dB  -0.062 dB      -0.118 dB      +0.02 dB    +0.00 dB    +0.144 dB
L2       -0.042 dB  0.000 dB       +0.031 dB      -0.47 dB    -0.27 dB    +0.023 dB
C1       +0.034 dB  +0.021 dB      -0.047 dB      -0.12 dB    -0.10 dB    +0.044 dB
C2       -0.029 dB  +0.004 dB      +0.017 dB      -0.14 dB    -0.07 dB    +0.006 dB
L1       +0.014 dB  -0.003 dB      -0.030 dB      -0.05 dB    -0.04 dB    +0.031 dB
Ld       +0.048 dB  -0.016 dB      +0.015 dB      0.00 dB     0.00 dB     +0.014 dB
RL       +0.043 dB  +0.011 dB      -0.016 dB      0.00 dB     0.00 dB     +0.013 dB
=======  =========  =============  =============  ==========  ==========  ============

None of them moves the drift by more than 0.006 dB, so the drift is set by the
kind of network and by RL, and the retune works on the shape and the match in
this order:

1. Run lna_flatness and s11 at the four corners and gain_law at
   ff_n40C_1v98 on the extracted cells.
2. Keep RL unless the gain law's 4 GHz deviation at ff_n40C_1v98 exceeds
   0.195 dB. Then lower it, because its DC drop is what moves the law.
3. Set Lg for the smallest lna_flatness_db at tt_027C_1v80 and
   ss_n40C_1v62 together. At the drawn values the worst departure at
   tt_027C_1v80 is the 3 GHz end at code 0 and at ss_n40C_1v62 the 5 GHz end
   at code 15. A gate capacitance added by the layout calls for less Lg, about
   4% for 20 fF.
4. Set L2 for S11 at ff_n40C_1v98, the cap-low corner, where S11 is worst at
   3 GHz. Hold it at -7.6 dB or lower.
5. Trim C1 against the 5 GHz end and S11 together, and then Ld for the 4 GHz
   gain at tt_027C_1v80.
6. Repeat steps 3 and 4 once. Then run nf, stability and gain_law at the four
   corners and lna_flatness at ss_027C_1v80 and ff_027C_1v80 for the drift.

Noise and the choice of Ls
--------------------------

M1's drain noise referred to the port grows as 4 gamma C3 w^2 Ls, and with
R_T held near the port impedance Ls = R_T C3/gm, so the noise falls with
C3^2/gm. The partition noise of the steering cascode and the noise of RL and
Ld are output currents, and they refer to the port through 1/Gm^2, with the
port transconductance Gm = 1/(2 w Ls) at match. Ls is 0.32 nH and M1 runs at
about 9 mA (90 fingers of 4 um, gm near 90 mS at tt_027C_1v80), against
0.65 nH and 4.5 mA in the first chain.

The table gives each group's share of the output noise at code 0 and 3 GHz,
where the noise figure is highest, from the nf_breakdown bench on the
schematic (runs/nf_breakdown.txt).

=================  ============  ============
Group              tt_027C_1v80  ss_085C_1v62
=================  ============  ============
source             0.310         0.279
M1                 0.063         0.086
fixed slice        0.066         0.081
steering pairs     0.063         0.069
RL                 0.113         0.130
coils              0.385         0.355
noise figure       5.08 dB       5.55 dB
=================  ============  ============

At 5 GHz the noise figure is 4.50 dB at tt_027C_1v80 and 5.51 dB at
ss_085C_1v62. There the coils make 0.14 of the output noise, and M1 with
the cascodes 0.35 at tt_027C_1v80 and 0.40 at ss_085C_1v62.

Load
----

Ld (0.744 nH, 1.9 ohm of coil loss) is in series with RL, twelve res_high_po of
5.73 x 3.65 um in parallel (23.3 ohm at tt_027C_1v80, 26.4 ohm with the high
resistor corner and 20.0 ohm with the low one), between vdd and lna_out. RL is
1.25 times w Ld at 4 GHz, so the branch is more resistive than before. With
the lna_out capacitance and parallel resistance below, the load is 29.4, 33.8
and 39.8 ohm at 3, 4 and 5 GHz at tt_027C_1v80, a rise of 2.6 dB across the
band against the 4.4 dB fall of 1/w. Each unit carries 0.72 mA at
tt_027C_1v80 and code 15.

The capacitance of lna_out is taken from the simulated output admittance at
4 GHz with the load branch removed, at code 8. The cascode drains are the
total less the other two parts.

=======================================  ============  ============  ============
Part                                     tt_027C_1v80  ss_085C_1v62  ff_n40C_1v98
=======================================  ============  ============  ============
cascode drains, 44 units of 8 um         209 fF        210 fF        215 fF
mixer rf port (coupling MIM, RF pair)    86 fF         87 fF         85 fF
wires (Cwo in trim_dac, the route in     30 fF         30 fF         30 fF
gilbert_core)
total                                    325 fF        327 fF        330 fF
parallel resistance                      531 ohm       820 ohm       315 ohm
=======================================  ============  ============  ============

No MIM is on lna_out except the mixer's coupling capacitor, which is in series
with the RF pair's gate and moves the total by under 1% between cap corners.
The cascode drains sit about 0.09 V lower than with the previous 11.8 ohm RL,
which adds 9 fF of junction capacitance.

Steering cascode
----------------

The fixed slice is W0 = 29 units and the steering pairs are 1, 2, 4 and 8 units.
A unit is an nfet_01v8 of 8 um in two fingers at L = 0.15 um. W0 = 29 puts code
15 at 20 log(44/37) = 1.51 dB above code 8, and the first step
20 log(30/29) = 0.29 dB stays under 0.3 dB. The wide units hold M1's drain
above 0.65 V at ss_n40C_1v62, where the cascode threshold with body effect is
near 0.89 V.

The off side of each pair is 7.1 um. The on units drive the load, so their
source admittance falls as N gds Z_L. In a scratch run with equal units of
7 um the law at 4 GHz came out 0.21 dB low at code 0 and 0.30 dB high at code
15 against code 8 at tt_027C_1v80 (0.37 and 0.54 dB at ff_n40C_1v98). The
narrower off side holds the law within 0.19 dB at every corner with the load
above.

Each gate is an RF ground through its own MIM, about 120 fF a unit (7.6, 10.8,
15.3 and 21.75 um squares for the bits, two of 30 x 30 um for the fixed slice),
fed from its inverter through 10 kohm of res_high_po, so the split follows
width and not driver impedance.

Operating point
---------------

At code 15 the whole current flows through RL. The lna_headroom bench gives,
on the schematic (runs/lna_corners.txt):

=====================  ============  ============  ============  ============
Figure                 tt_027C_1v80  ss_085C_1v62  ss_n40C_1v62  ff_n40C_1v98
=====================  ============  ============  ============  ============
LNA current            8.66 mA       7.62 mA       5.18 mA       10.10 mA
lna_out                1.582 V       1.399 V       1.477 V       1.764 V
M1 drain               0.857 V       0.676 V       0.668 V       1.059 V
M1 Vds - Vdsat         0.739 V       0.534 V       0.582 V       0.978 V
cascode Vds - Vdsat    0.608 V       0.583 V       0.726 V       0.623 V
=====================  ============  ============  ============  ============

The current is 90 times ib_lna from the constant-gm bias, which is 97 uA at
tt_027C_1v80 and 114 uA at ff_n40C_1v98.

Results
-------

Every figure is from the schematic with the extracted bias cell. The benches
at the four corners are recorded in runs/lna_corners.txt and the 4 GHz gain
over process in runs/lna_gain_spread.txt.

=====================================  ============  ============  ============  ============
Figure                                 tt_027C_1v80  ss_085C_1v62  ss_n40C_1v62  ff_n40C_1v98
=====================================  ============  ============  ============  ============
S11, 3 to 5 GHz, worst code            -11.60 dB     -13.64 dB     -13.12 dB     -7.59 dB
noise figure, 3 to 5 GHz, worst code   5.08 dB       5.55 dB       4.27 dB       4.53 dB
stability mu, codes 0, 7, 8, 15        1.247         1.230         1.230         1.246
gain at 4 GHz, code 8                  10.50 dB      10.49 dB      10.13 dB      10.90 dB
flatness, 3 to 5 GHz, every code       0.83 dB       0.68 dB       0.83 dB       0.83 dB
largest step, 3 to 5 GHz               0.290 dB      0.283 dB      0.283 dB      0.277 dB
smallest step, 3 to 5 GHz              0.217 dB      0.203 dB      0.202 dB      0.220 dB
law deviation, 3 to 5 GHz              0.18 dB       0.10 dB       0.11 dB       0.19 dB
range about code 8 at 4 GHz            -2.15, +1.69  -2.07, +1.57  -2.07, +1.55  -2.09, +1.70
drift of the 4 GHz gain from 27 C,                   -0.11 dB      -0.47 dB      +0.57 dB
1.8 V on the same process
=====================================  ============  ============  ============  ============

Over process at 27 C and 1.8 V the 4 GHz gain at code 8 moves by +0.23 dB
(tt, res and cap high), -0.27 dB (tt, res and cap low), +0.10 dB (ss, res and
cap high) and -0.16 dB (ff, res and cap low) from tt_027C_1v80. The trim_yield
run with 50 samples gives a yield of 1.00, with a code-8 gain sigma of
0.12 dB.

With the mixer as it stands, the chain bench at code 8 gives 11.39 dB at
tt_027C_1v80, 10.99 dB at ss with 27 C and 1.8 V, 10.73 dB at ss_085C_1v62
and 9.77 dB at ss_n40C_1v62 (schematic). The cold slow corner is 1.62 dB under
tt_027C_1v80. Centring tt_027C_1v80 on 12.5 dB takes 1.11 dB more mixer gain.

Shortfalls
~~~~~~~~~~

The flatness is outside 0.75 dB at tt_027C_1v80 (0.83 dB, the 3 GHz end at
code 0), ss_n40C_1v62 (0.83 dB, the 5 GHz end at code 15) and ff_n40C_1v98
(0.83 dB, near 4.7 GHz at code 15). The response spans 0.8 to 1.4 dB from
3 to 5 GHz at each corner, which would fit within 0.75 dB, but its tilt moves
with the corner. At tt_027C_1v80 and code 0 the band lies 0.38 dB below and
0.83 dB above the 4 GHz gain, and at ss_n40C_1v62 and code 15 it lies 0.82 dB
below and 0.53 dB above. The real part of the gate loop follows gm (30.9 ohm
at ss_n40C_1v62 against 34.2 ohm at tt_027C_1v80 and 38.6 ohm at
ff_n40C_1v98), and the MIM corners move the C1 and C2 resonances against the
gate resonance, so a tilt centred for one corner is off at the others. In the
three-port solution the
flatness could not be brought under 0.83 dB with S11 at -7.6 dB at every
corner, the gain law within 0.195 dB and the 4 GHz gain at 10.5 dB or more,
whatever the drift (0.82 dB with the gain at 10.2 dB). With S11 at the
specification's -7 dB, the law at 0.2 dB and the gain at 10.0 dB it reached
0.78 dB. The only networks found that held 0.75 dB and 0.6 dB together had L1
near 0.5 nH with C1 near 2.4 pF, and Ld near 0.35 nH with RL near 50 ohm. That
leaves the first resonator with a slope parameter of 15 ohm, so the network
is no longer a third-order band-pass in band, and an RL of that size breaks
the gain law, which already reached 0.36 dB at 33.3 ohm.
