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
the network is retuned, together with Ld and RL, for the flattest gain over
the four corners, with S11, the gain law and the noise figure held. The drawn
lna_core, trim_dac, gilbert_core and bias, with the lo_buffer schematic, were
characterised at the four corners as a five-port at the gate, source, load,
lna_out and vbias nodes, by ac runs with a current injected at each port at
all 16 codes, at three DC drops of RL and three widths of the steering off
units, and by .noise runs. The network and load were solved around that
five-port, which reproduces the lna_flatness, s11 and gain_law benches within
0.01 dB, and the result was checked on the benches. The three recorded
attempts, including an equal-ripple network synthesised around the drawn
gate, are in runs/lna_flatness_attempts.txt.

==========  ===================  =====================  ========================
Resonator   Synthesis            Used                   Realised as
==========  ===================  =====================  ========================
series      3.21 nH, 0.513 pF,   0.860 nH, 0.972 pF,    coil, C1 cap_mim_m3_1
            3.92 GHz, 79 ohm     5.51 GHz, 22 ohm       21.88 x 21.88 um
shunt       1.15 nH, 1.43 pF,    1.297 nH, 0.757 pF,    coil returned to the
            3.92 GHz, 35 mS      5.08 GHz, 19 mS        gate bias, C2 19.29 x
                                                        19.29 um
gate        3.21 nH, 0.513 pF,   Lg 2.669 nH, Ls 0.32   coils, M1
            3.92 GHz, 79 ohm     nH, La -0.70 nH,
                                 0.565 pF, 4.42 GHz,
                                 58 ohm
==========  ===================  =====================  ========================

The frequency of each resonator is its own resonance at the typical MIM
density, and the impedance is its slope parameter (x = w L, or b = w C for
the shunt resonator) at 4 GHz for the used values. The gate column of the
used values is the fit on the extracted cells at tt_027C_1v80, code 8
(C3 0.565 pF, La -0.70 nH, R_T 32.8 ohm; 0.558 to 0.565 pF, -0.60 to
-0.85 nH and 29.5 to 36.7 ohm over the four corners). The retuned network
keeps the topology and the gate as its last resonator, but every resonator
sits above 4 GHz and the first has under a third of its synthesis slope
parameter, so in band the series branch acts mostly as a capacitor of
falling reactance. It is not equal-ripple, which the specification's
network is; this is listed in signoff/pending. The equal-ripple network
synthesised around the drawn gate (attempt 3a) put all three resonators at
one frequency, and its flatness reached 1.97 dB at ss_n40C_1v62 against
0.895 dB, because the MIM corner moves C1 and C2 against a gate resonance
that has no MIM.

Cp is removed. Every Cp tried in the retune (up to 15 x 15 um) left the
flatness and the noise figure worse, because the gate resonator then follows
the MIM corner while R_T falls.

Drift with supply and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The shares in this section were worked out on the schematic for the previous
network (L1 1.025 nH, C1 20.28 um, L2 1.289 nH, C2 20.63 um, Lg 2.829 nH,
Ld 0.744 nH, RL 23.3 ohm), and were not recomputed for the present one,
whose drift the trim bench measures (drift_after_trim, -0.07 to +0.53 dB
extracted). On the slow process the port-referred drain current at 4 GHz
follows gm by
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
0.36 dB (gain_law bench, schematic), and at 23.3 ohm it was 0.227 dB
extracted. RL is now 20.8 ohm, where it is 0.191 dB (signoff run,
extracted).

Gate bias
~~~~~~~~~

L2 returns to the M1 gate bias instead of to ground. The bias node is
decoupled by 12 cap_mim_m3_1 of 30 x 30 um (21.8 pF), which is 0.4 ohm at
3 GHz, so the shunt resonator sees an RF ground and the RF path carries no
series DC block. The bias reaches the node from the replica diode in lna_core
through Rb (5 kohm), which with the decoupling sets a pole near 1.5 MHz.

Retuning on the extracted netlists
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The drawn gate adds about 51 fF. Retuned on the schematic, the previous
network met 0.83 dB flatness there but 1.52 dB at ss_n40C_1v62 extracted,
which is why the present one was solved on the extracted five-port. To retune
again after a layout change:

1. Run lna_flatness and s11 at the four corners and gain_law at
   ff_n40C_1v98 on the extracted cells.
2. Keep RL unless the gain law's 4 GHz deviation at ff_n40C_1v98 exceeds
   0.195 dB. Then lower it, because its DC drop is what moves the law.
3. Set Lg for the smallest lna_flatness_db at tt_027C_1v80 and
   ss_n40C_1v62 together. A gate capacitance added by the layout calls for
   less Lg, about 4% for 20 fF.
4. Set L2 for S11 at ff_n40C_1v98, the cap-low corner, where S11 is worst.
   Hold it at -7.8 dB or lower.
5. Trim C1 against the 5 GHz end and S11 together, and then Ld for the 4 GHz
   gain at tt_027C_1v80.
6. Run nf_gate, stability and the trim bench at the four corners for the
   noise, mu and the drift after trim.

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
schematic (``make nf-breakdown``, runs/nf_breakdown.txt).

=================  ============  ============
Group              tt_027C_1v80  ss_085C_1v62
=================  ============  ============
source             0.312         0.276
M1                 0.069         0.093
fixed slice        0.065         0.079
steering pairs     0.070         0.076
RL                 0.121         0.138
coils              0.362         0.338
noise figure       5.06 dB       5.59 dB
=================  ============  ============

At 5 GHz the noise figure is 4.38 dB at tt_027C_1v80 and 5.35 dB at
ss_085C_1v62. There the coils make 0.14 and 0.13 of the output noise, and M1
with the cascodes 0.35 at tt_027C_1v80 and 0.40 at ss_085C_1v62. On the
extracted cells, with each gate's poly in series (nf_gate bench), the worst
noise figure over the codes is 5.25 dB at tt_027C_1v80 and 5.95 dB at
ss_085C_1v62 (signoff run of signoff/plavro.toml).

Load
----

Ld (0.731 nH, 1.8 ohm of coil loss) is in series with RL, twelve res_high_po of
5.73 x 3.21 um in parallel (20.8 ohm at the typical resistor corner: 68.05 ohm
of heads and 56.46 ohm a micron of body a unit), between vdd and lna_out. RL
is 1.13 times w Ld at 4 GHz. With the lna_out capacitance and parallel
resistance below, the load is 27.3, 31.7 and 37.8 ohm at 3, 4 and 5 GHz at
tt_027C_1v80 (a hand calculation from those figures), a rise of 2.8 dB
across the band against the 4.4 dB fall of 1/w. Each unit carries 0.72 mA at
tt_027C_1v80 and code 15.

The capacitance of lna_out is taken from the simulated output admittance at
4 GHz with the load branch removed, at code 8, on the schematic with the
previous 23.3 ohm RL, whose drop was 22 mV more. The cascode drains are the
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
on the extracted cells (signoff run of signoff/plavro.toml, runs/signoff_run.txt):

=====================  ============  ============  ============  ============
Figure                 tt_027C_1v80  ss_085C_1v62  ss_n40C_1v62  ff_n40C_1v98
=====================  ============  ============  ============  ============
LNA current            8.74 mA       7.57 mA       5.02 mA       10.54 mA
lna_out                1.599 V       1.419 V       1.493 V       1.773 V
M1 drain               0.859 V       0.678 V       0.670 V       1.060 V
M1 Vds - Vdsat         0.740 V       0.536 V       0.585 V       0.977 V
cascode Vds - Vdsat    0.623 V       0.602 V       0.740 V       0.630 V
=====================  ============  ============  ============  ============

The current is 90 times ib_lna from the constant-gm bias.

Results
-------

Every figure is from the extracted lna_core, trim_dac, gilbert_core and bias
with the lo_buffer schematic: the signoff run of signoff/plavro.toml
(``make signoff-record``, runs/signoff_corners.txt), and for the 4 GHz gain
at code 8 the lna_flatness bench at each corner.

=====================================  ============  ============  ============  ============
Figure                                 tt_027C_1v80  ss_085C_1v62  ss_n40C_1v62  ff_n40C_1v98
=====================================  ============  ============  ============  ============
S11, 3 to 5 GHz, worst code            -11.31 dB     -14.76 dB     -13.80 dB     -7.89 dB
noise figure, 3 to 5 GHz, worst code   4.99 dB       5.67 dB       4.37 dB       4.31 dB
the same with the gate poly            5.25 dB       5.95 dB       4.62 dB       4.51 dB
stability mu, codes 0, 7, 8, 15        1.144         1.123         1.121         1.159
gain at 4 GHz, code 8                  10.49 dB      10.36 dB      9.98 dB       11.03 dB
flatness, 3 to 5 GHz, every code       0.853 dB      0.736 dB      0.895 dB      0.838 dB
largest step, 3 to 5 GHz               0.289 dB      0.284 dB      0.282 dB      0.276 dB
smallest step, 3 to 5 GHz              0.216 dB      0.203 dB      0.201 dB      0.216 dB
law deviation, 3 to 5 GHz              0.175 dB      0.101 dB      0.115 dB      0.191 dB
range about code 8 at 4 GHz            -2.15, +1.68  -2.08, +1.56  -2.06, +1.55  -2.08, +1.70
chain drift after trim at 4 GHz        0.00 dB       -0.07 dB      +0.53 dB      +0.24 dB
=====================================  ============  ============  ============  ============

Shortfalls
~~~~~~~~~~

The flatness is outside 0.75 dB at tt_027C_1v80 (0.853 dB, the 3 GHz end at
code 0), ss_n40C_1v62 (0.895 dB, the 5 GHz end at code 15) and ff_n40C_1v98
(0.838 dB, near 4.8 GHz at code 15). The tilt moves with the corner: the real
part of the gate loop follows gm (29.5 ohm at ss_n40C_1v62 against 32.8 ohm
at tt_027C_1v80 and 36.7 ohm at ff_n40C_1v98), and the MIM corners move the
C1 and C2 resonances against the gate resonance, so a tilt centred for one
corner is off at the others. In the search on the extracted five-port the
worst-corner flatness settled near 0.84 dB with S11 at -7.8 dB, the gain law
within 0.185 dB and the 4 GHz gain from 10.0 to 10.6 dB, and an ideal
capacitance added at lna_out did not lower it. After three recorded attempts
(runs/lna_flatness_attempts.txt) the row stays unmet at 0.895 dB and is
listed in signoff/pending, and so is the equal-ripple network, which gave
1.97 dB.
