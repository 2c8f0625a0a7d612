Input network
=============

The RF port sees a doubly terminated third-order Chebyshev band-pass network
with 0.1 dB ripple. The first resonator is L1 in series with C1, the second is
L2 in parallel with C2, and the third is the degenerated gate of M1: Lg and Ls
in series with the gate capacitance. The network is terminated by the real part
of the gate impedance, so the match needs no resistor in the signal path.

Synthesis
---------

The low-pass prototype values for N = 3 and 0.1 dB ripple are g1 = g3 = 1.0316,
g2 = 1.1474 and g4 = 1. With band edges f1 and f2, the centre is
f0 = sqrt(f1 f2) and the fractional bandwidth is D = (f2 - f1)/f0. For
R0 = 50 ohm and w0 = 2 pi f0:

.. math::

   L_1 = L_3 = \frac{g_1 R_0}{\omega_0 D}, \qquad
   C_1 = C_3 = \frac{D}{\omega_0 g_1 R_0}, \qquad
   C_2 = \frac{g_2}{\omega_0 D R_0}, \qquad
   L_2 = \frac{D R_0}{\omega_0 g_2}

The third resonator is formed by the transistor:

.. math::

   L_3 = L_g + L_s, \qquad
   C_3 = C_{gs} + C_p + C_{gd}\left(1 + \frac{g_{m1}}{g_{m2}}\right), \qquad
   R_T = \frac{g_{m1} L_s}{C_{gs} + C_p} + R_{gd}(\omega) + R_{L_g} + R_{L_s}

The Cgd term is the feedback capacitance seen through the cascode, whose input
holds the M1 drain near 1/gm2. It loads the resonator as a capacitor, and its
phase shift through the cascode adds a real part R_gd that grows with
frequency. R_Lg and R_Ls are the series losses of the Q = 10 coils. Cgs, Cgd
and R_gd are not taken from hand formulas: Cp and Ls are set against the gate
impedance simulated with lna_core and trim_dac in place (an ac current into the
node between L2 and Lg, with L2 replaced by an RF choke), so both Cgd
terms are included.

Element values
--------------

The network is synthesised for 2.4 to 5.2 GHz, which gives f0 = 3.53 GHz and
D = 0.793. The band is wider and lower than the 3 to 5 GHz in use because the
Q = 10 coils lose most at the lower band edge and the inductive LNA load rises
with frequency. A network centred on 3.85 GHz (2.7 to 5.5 GHz) left the 3 GHz
gain 2.7 dB under the 4 GHz gain.

============  ==========  ==========================================  ===============================
Element       Synthesis   Used                                        Realised as
============  ==========  ==========================================  ===============================
L1            2.93 nH     2.93 nH                                     coil, 7.4 ohm series loss
C1            0.693 pF    0.696 pF                                    cap_mim_m3_1, 18.5 x 18.5 um
L2            1.56 nH     1.56 nH                                     coil, returned to the gate bias
C2            1.305 pF    1.306 pF                                    cap_mim_m3_1, 25.4 x 25.4 um
Lg + Ls       2.93 nH     2.28 nH + 0.65 nH                           coils
C3            0.693 pF    0.68 pF at 3.5 GHz (0.73 to 0.58 pF over     M1 (180 um) with Cp, 16.6 x 16.6 um
                          2.4 to 5.2 GHz)
R_T           50 ohm      36 ohm at 3.5 GHz, 7.4 ohm of it coil loss   gm1 Ls / C3 with the Cgd term
============  ==========  ==========================================  ===============================

The simulated values of C3 and R_T come from the ac run described above at
tt_027C_1v80 with an ideal 100 uA bias current, on the schematic. R_T is held
under 50 ohm on purpose. Raising Ls to the 0.95 nH that would give 50 ohm
costs about 3 dB of LNA gain and 0.2 dB of noise figure, while S11 with the
mixer in place stays under -10 dB over 3 to 5 GHz at every corner and code
(the s11 bench in runs/signoff_table.md, schematic).

Gate bias
---------

L2 returns to the M1 gate bias instead of to ground. The bias node is
decoupled by 12 cap_mim_m3_1 of 30 x 30 um (21.8 pF), which is 0.4 ohm at
3 GHz, so the shunt resonator sees an RF ground and the RF path carries no
series DC block. The bias reaches the node from the replica diode in lna_core
through 5 kohm, which with the decoupling sets a pole near 1.5 MHz.

Noise and the choice of Ls
--------------------------

M1's drain noise referred to the input grows as 4 gamma (Cgs + Cp) w^2 Ls, so
Ls is kept small and most of the resonator's inductance sits in Lg. With Ls =
0.65 nH the port-referred transconductance at the centre of the band is about
1/(w0 Ls), and the LNA gain to lna_out follows the coil ratio Ld/Ls times the
steering share (W0 + code)/(W0 + 15).
