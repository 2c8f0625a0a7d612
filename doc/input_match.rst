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
lna_core    M1, Cp, the bias replica Mrep with its resistor Rb, the load
            resistor RL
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
   C_3 = C_{gs} + C_p + C_{gd}\left(1 + \frac{g_{m1}}{g_{m2}}\right), \qquad
   R_T = \frac{g_{m1} L_s}{C_{gs} + C_p} + R_{gd}(\omega) + R_{L_g} + R_{L_s}

The Cgd term is the feedback capacitance seen through the cascode, whose input
holds the M1 drain near 1/gm2. Its phase shift through the cascode adds a real
part R_gd that grows with frequency, and it also makes the gate look like a
series inductance La that is negative. R_Lg and R_Ls are the series losses of
the Q = 10 coils. These terms are not taken from hand formulas. La, C3 and
R_T are fitted to the gate impedance simulated with lna_core and trim_dac in
place (an ac current into the node between L2 and Lg, with L2 replaced by an
RF choke and Lg removed), so both Cgd terms are included.

With M1 at 360 um and Cp at 0.1 pF the fit gives C3 = 0.60 pF and
La = -0.22 nH at tt_027C_1v80 (0.61 pF and -0.14 nH at ss_085C_1v62, 0.58 pF
and -0.41 nH at ff_n40C_1v98). For that C3 the synthesis band is 2.7 to
5.7 GHz (f0 = 3.92 GHz, D = 0.765). It leaves 10% of margin below 3 GHz and
above 5 GHz for the 5.5% shift of the C1 and C2 resonances between the MIM
corners. Only 17% of C3 is MIM, so the third resonator's real part no longer
follows the cap corner as it did when Cp was 0.55 of 0.69 pF.

Retuning for a flat gain
~~~~~~~~~~~~~~~~~~~~~~~~

The LNA gain is taken from rf_in, not from the source emf. For a lossless
network into R_T, the gate current per volt at rf_in is sqrt(G_in/R_T), where
G_in is the real part of the input admittance, so the gain follows the
network's input conductance as well as its transfer. At the 0.15 reflection of
a 0.1 dB ripple this alone can move the gain by 1.3 dB either way. With the
exact synthesis values and a load like the one used, a scratch run at
tt_027C_1v80 left the 3 GHz gain 3.8 dB under the 4 GHz gain. L1, C1, L2,
C2 and Lg were therefore retuned in simulation together with Ld and RL, for
the flattest gain at the four corners and the MIM corners with the noise
figure at ss_085C_1v62 and S11 held. The retuned network keeps the topology
and the gate as its last resonator, but it is no longer equal-ripple.

==========  ===================  ===================  ==========================
Resonator   Synthesis            Used                 Realised as
==========  ===================  ===================  ==========================
series      2.74 nH, 0.60 pF,    1.89 nH, 1.14 pF,    coil, C1 cap_mim_m3_1
            3.92 GHz, 67 ohm     3.43 GHz, 47 ohm     23.7 x 23.7 um
shunt       1.35 nH, 1.22 pF,    0.95 nH, 1.67 pF,    coil returned to the gate
            3.92 GHz, 30 mS      4.00 GHz, 41 mS      bias, C2 28.7 x 28.7 um
gate        2.74 nH, 0.60 pF,    Lg 3.00 nH, Ls 0.32  coils, M1 with Cp 7 x 7 um
            3.92 GHz, 67 ohm     nH, La -0.22 nH,
                                 0.60 pF, 3.69 GHz,
                                 76 ohm
==========  ===================  ===================  ==========================

The frequency of each resonator is its own resonance, and the impedance is
its slope parameter (x = w0 L, or b = w0 C for the shunt resonator) at
f0 = 3.92 GHz. The real part of the gate impedance is 32 ohm at 4 GHz, and
39 ohm with the loss of Lg.

Gate bias
~~~~~~~~~

L2 returns to the M1 gate bias instead of to ground. The bias node is
decoupled by 12 cap_mim_m3_1 of 30 x 30 um (21.8 pF), which is 0.4 ohm at
3 GHz, so the shunt resonator sees an RF ground and the RF path carries no
series DC block. The bias reaches the node from the replica diode in lna_core
through Rb (5 kohm), which with the decoupling sets a pole near 1.5 MHz.

Noise and the choice of Ls
--------------------------

M1's drain noise referred to the port grows as 4 gamma C3 w^2 Ls, and with
R_T held near the port impedance Ls = R_T C3/gm, so the noise falls with
C3^2/gm. The partition noise of the steering cascode and the noise of RL and
Ld are output currents, and they refer to the port through 1/Gm^2, with the
port transconductance Gm = 1/(2 w Ls) at match. Ls is 0.32 nH and M1 runs at
about 9 mA (90 fingers of 4 um, gm near 90 mS at tt_027C_1v80), against
0.65 nH and 4.5 mA in the first chain.

The table gives each group's share of the output noise at code 0 and 5 GHz,
from the nf_breakdown bench on the schematic (runs/nf_breakdown.txt).

=================  ============  ============
Group              tt_027C_1v80  ss_085C_1v62
=================  ============  ============
source             0.302         0.225
M1                 0.157         0.153
fixed slice        0.166         0.208
steering pairs     0.111         0.117
RL                 0.068         0.089
coils              0.194         0.207
noise figure       5.20 dB       6.48 dB
=================  ============  ============

Load
----

Ld (1.17 nH, 2.9 ohm of coil loss) is in series with RL, eleven res_high_po of
5.73 x 1 um in parallel (11.8 ohm), between vdd and lna_out. RL is 0.4 of
w Ld at 4 GHz. Because Gm is about twice that of the first chain, the load
needs only about 40 ohm at 4 GHz for a gain near 11 dB at code 8, so the branch
resonates with the lna_out capacitance near 8.3 GHz, well above the band. Its
magnitude rises with frequency about as fast as the drain current falls, and
RL sets the slope.

The capacitance of lna_out is taken from the simulated output admittance at
4 GHz with the load branch replaced by a choke, at code 8.

=======================================  ============  ============  ============
Part                                     tt_027C_1v80  ss_085C_1v62  ff_n40C_1v98
=======================================  ============  ============  ============
cascode drains, 44 units of 8 um         200 fF        202 fF        209 fF
mixer rf port (coupling MIM, RF pair)    86 fF         87 fF         85 fF
wires (Cwo in trim_dac, the route in     30 fF         30 fF         30 fF
gilbert_core)
total                                    316 fF        319 fF        323 fF
parallel resistance                      551 ohm       888 ohm       325 ohm
=======================================  ============  ============  ============

No MIM is on lna_out except the mixer's coupling capacitor, which is in series
with the RF pair's gate and moves the total by under 1% between cap corners.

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
narrower off side holds the law within 0.19 dB at every corner.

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
LNA current            8.69 mA       7.50 mA       5.14 mA       10.27 mA
lna_out                1.672 V       1.496 V       1.538 V       1.847 V
M1 drain               0.862 V       0.682 V       0.671 V       1.065 V
M1 Vds - Vdsat         0.744 V       0.541 V       0.585 V       0.983 V
cascode Vds - Vdsat    0.696 V       0.678 V       0.785 V       0.703 V
=====================  ============  ============  ============  ============

The current is 90 times ib_lna from the constant-gm bias, which is 97 uA at
tt_027C_1v80 and 114 uA at ff_n40C_1v98.

Results
-------

Every figure is from the schematic. The benches at the four corners are
recorded in runs/lna_corners.txt and the 4 GHz gain over process in
runs/lna_gain_spread.txt.

=====================================  ============  ============  ============  ============
Figure                                 tt_027C_1v80  ss_085C_1v62  ss_n40C_1v62  ff_n40C_1v98
=====================================  ============  ============  ============  ============
S11, 3 to 5 GHz, worst code            -10.44 dB     -10.97 dB     -10.51 dB     -8.98 dB
noise figure, 3 to 5 GHz, worst code   5.60 dB       6.48 dB       4.99 dB       4.85 dB
stability mu, codes 0, 7, 8, 15        1.135         1.112         1.114         1.138
gain at 4 GHz, code 8                  10.90 dB      10.01 dB      9.60 dB       12.52 dB
flatness, 3 to 5 GHz, every code       1.00 dB       0.73 dB       0.78 dB       1.13 dB
largest step at 4 GHz                  0.289 dB      0.283 dB      0.282 dB      0.284 dB
smallest step at 4 GHz                 0.224 dB      0.206 dB      0.204 dB      0.238 dB
law deviation, 3 to 5 GHz              0.13 dB       0.06 dB       0.07 dB       0.19 dB
range about code 8 at 4 GHz            -2.13, +1.63  -2.06, +1.52  -2.05, +1.51  -2.13, +1.69
drift of the 4 GHz gain from 27 C,                   -0.38 dB      -0.79 dB      +0.68 dB
1.8 V on the same process
=====================================  ============  ============  ============  ============

Over process at 27 C and 1.8 V the 4 GHz gain at code 8 moves by -0.68 dB
(tt, res and cap high), +0.74 dB (tt, res and cap low), -0.51 dB (ss, res and
cap high) and +0.93 dB (ff, res and cap low) from tt_027C_1v80.

Shortfalls
~~~~~~~~~~

The flatness is outside 0.75 dB at tt_027C_1v80 (1.00 dB, a dip near 4.7 GHz)
and ff_n40C_1v98 (1.13 dB, near 4.9 GHz). The response keeps a ripple of the
input conductance, and the cap-low corner moves the C1 and C2 resonances up.

The drift at ss_n40C_1v62 (-0.79 dB) and ff_n40C_1v98 (+0.68 dB) exceeds
0.6 dB. It follows M1's gm, which falls 12% from 27 C to -40 C on the slow
process (81.7 to 72.0 mS) and rises 18% on the fast one (110 to 129 mS). At ss
ib_lna falls by a fifth between 27 C and -40 C and loses a further 7% from 1.8
to 1.62 V, and M1 runs at 24 uA/um against the 50 uA/um of the bias cell's gm
device, so its gm does not follow the bias cell's.
