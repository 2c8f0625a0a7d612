Design review
=============

The plan was reviewed before design work by reviewers who saw only the
specification and the plan. Each finding below has a failing case, a fix
that was taken into the plan, and the test or run that covers it. The last
column gives the result where the run exists.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 1
     - LNA noise figure at code 0, 5 GHz, 85 C. A large Ls makes M1's referred
       drain noise grow, the steering slices add partition noise
       4kT gamma G alpha(1 - alpha), and a resistive load adds noise that code 0
       no longer outweighs. Estimates reached 8 to 11.7 dB against the 7 dB row.
     - high
     - Ls near 0.6 nH with the resonator's inductance in Lg, M1 near 48 mS, a
       coil load with no resistor, W0 = 30 so that alpha stays at or above 0.67.
     - ``make nf-breakdown`` (runs/nf_breakdown.txt) prints each device
       group's share at codes 0, 8 and 15 at 3, 4 and 5 GHz at tt_027C_1v80
       and ss_085C_1v62, and the ratio of the simulated cascode noise to the
       partition formula. The nf bench holds the row at every corner.
       Result (schematic): at code 0 and 5 GHz the noise figure is 7.26 dB at
       tt_027C_1v80 and 9.0 dB at ss_085C_1v62. The fixed slice and the
       steering pairs make 40% and 44% of the output noise there, and their
       noise is 2.1 and 2.6 times the partition formula with gamma = 2/3, so
       the factor of 2 is not held. The row stands in signoff/pending.
   * - 2
     - Trimmed gain at the band edges. A code picked on the model stacks 1 dB
       of model error, a full SAR step and the flatness, which reached 9.4 dB
       at 5 GHz at ss_085C_1v62.
     - high
     - The trim bench runs the SAR on the transistor chain and ends on the
       nearer of two bracketing codes. Flatness is budgeted at 1.2 dB either
       side of the 4 GHz gain.
     - The trim bench prints each SAR step, the code and the 3 and 5 GHz gains
       at every corner (``make trim-steps``, runs/trim_steps.txt).
       tests/test_trim.py runs the SAR on known tables with the target between
       codes in both orders and on a non-monotonic table, which is reported.
       Result (schematic): at tt_027C_1v80 the SAR lands on code 5 at
       12.48 dB, with 10.12 dB at 3 GHz and 13.25 dB at 5 GHz. At both ss
       corners it ends on code 15 at 11.79 and 11.24 dB, and at ff_n40C_1v98
       on code 0 at 13.63 dB, because the untrimmed gain at code 8 spreads
       from 9.7 to 15.9 dB over the corners, wider than the trim range.
       Every trimmed row still holds 10 to 15 dB.
   * - 3
     - Steering gates driven straight from inverters. An 8-unit slice behind a
       2 kohm driver has its gate pole near 2.7 GHz, so the split follows
       admittance, the step from code 7 to 8 is about -1.4 dB and the
       down-range shrinks under 2 dB.
     - high
     - Every steering gate and the fixed slice's gate has its own MIM of at
       least 10 times its gate capacitance, fed through 10 kohm.
     - ``make gain-law`` (runs/gain_law.txt): ac of the LNA at all 16 codes at
       3, 4 and 5 GHz at every corner, printing the least and largest step and
       the largest departure from (W0 + code)/(W0 + 15). Code 7 is in the
       stability bench. Result (schematic, four corners): every step is
       positive, the least being 0.208 dB. At 3 GHz the largest step is
       0.294 dB and the law holds within 0.11 dB. At 5 GHz the largest step
       reaches 0.309 dB (0.307 dB at 4 GHz at one corner) and the departure
       0.31 dB, over the 0.3 and 0.2 dB that the fix aims at. The range about code 8 is -2.12 to -2.30 dB and
       +1.55 to +1.78 dB. The stability bench gives mu of at least 1.089.
   * - 4
     - trim_yield could not fail. A reference taken inside the sample equals
       the sample at code 8, and the kit's process switch moves only CD in
       ngspice because its GAUSS terms with a zero nominal never move.
     - high
     - The reference is the plain tt corner at 27 C and 1.8 V, code 8,
       printed in every sample. Each sample adds its own process draw from
       the seed for threshold, mobility, oxide, res_high_po sheet and MIM
       density, and prints it.
     - tests/test_process.py: a 3 sigma draw moves each value by the corner
       step, two seeds differ. ``make trim-yield-spread`` records the code-8
       gain over the 50 samples and the yield with the reference raised by
       1.5, 2.0, 2.5 and 3.0 dB (runs/trim_yield.txt). Result on the first
       chain (schematic, 1.62 V, 85 C): the plain tt reference was 9.04 dB,
       the code-8 gain spread from 7.04 to 8.97 dB (sigma 0.35 dB), and with
       the reference raised by 1.5 dB the yield fell to 0.90. On the drawn
       core (extracted): the reference is 10.49 dB, the code-8 gain spreads
       from 10.02 to 10.57 dB (sigma 0.12 dB), the yield is 1.00, and with the
       reference raised it stays 1.00 at 1.5 and 2.0 dB and falls to 0.62 at
       2.5 dB and 0 at 3.0 dB, past the trim's +1.55 dB and the 1 dB window.
   * - 5
     - Gilbert headroom at the LO crossing at hot corners. The quad's
       common-source node dips at each LO crossing and a constant-gm current
       scales I R drops as 1/(mu R).
     - medium
     - The LO buffer tail takes an IR-constant current from the bias cell.
       The RF gates are biased from the quad gate common mode, and the mixer
       tail is 1.2 mA.
     - The headroom bench, one cycle of a 4.9 GHz LO on the whole chain,
       prints the least tail Vds, the least RF pair Vds - Vdsat and the IF
       and quad gate common modes. Its rows are in signoff/plavro.toml at
       the four corners and in signoff/crossings.toml at the crossings.
       Result (drawn cells extracted, signoff run and runs/crossings.txt): at
       the corners the tail keeps 0.246 V, the RF pair 0.179 V and the IF
       common mode sits at most 0.307 V below vdd. The slow, hot,
       low-resistance crossing is the tightest, with 0.203 V, 0.133 V and
       0.385 V.
   * - 6
     - A planted model fault that halves the LNA load would be refitted by the
       model and recovered by the trim.
     - high
     - The model fault is the mixer tail mirror at a quarter of its ratio,
       about -6 dB, beyond the trim range.
     - Later work, with the model bench: the patched copy must land under
       11.5 dB at every corner and the clean copy inside the window.
   * - 7
     - The layout fault had nothing to fail, since kind models runs no DRC or
       LVS and LVS drops shorted dummies.
     - high
     - Each drawn cell gets a configuration of kind analog. The layout fault
       routes one quad drain to the wrong IF output.
     - ``signoff run signoff/gilbert_core.toml`` passes lvs on the clean copy,
       and its [[fault]] quad_drain_swap (tests/faults/quad_drain_swap.patch,
       a patch to the layout script applied to a copy) must fail lvs.
       Result: caught in CI, where the clean cell passes DRC, LVS and its
       IF-pole row.
   * - 8
     - CI time. trim_yield as 850 separate ngspice starts costs 21 to 43 CPU
       minutes in library loads, and a start-up transient with the LO running
       needs millions of steps.
     - medium
     - trim_yield, s11, nf and stability each run one ngspice session, stepping
       the trim pins with alter. The start-up bench keeps the LO and RF at
       rest.
     - The CI log prints the time of one chain transient, one library load and
       each bench (``make timing-record`` and benches/bench_times.py,
       runs/ci_times.txt). Result on the first chain (schematic): a library
       load took 6.4 s, a chain transient 12.7 s, and one sign-off run 415 s
       of ngspice analysis time. With every drawn cell extracted: a library
       load takes 4.0 s, a chain transient 42.6 s through signoff, and the
       benches of one sign-off run 3601 s of analysis time over 224 sessions,
       of which trim_yield takes 549 s over 100 and the trim bench 1212 s
       over 27. The run of signoff/plavro.toml takes 537 s for its rows on
       8 cores (runs/signoff_run.txt).

Second round
------------

The plan was revised after the first chain and read again, by hand, against
its simulated results. Each case below was checked by a short calculation
before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 9
     - Drift after trim was never judged. The trim bench ran the search at
       each corner's own supply and temperature, so a slow part trimmed at
       test to a low code and then run hot at 1.62 V could fall to 10.0 dB
       at 4 GHz and 8.8 dB at a band edge while the bench, retrimming, read
       12.5 dB.
     - high
     - The code is set once at 27 C and 1.8 V on the corner's process and
       held at the corner's own supply and temperature. Drift after trim is
       budgeted at 0.8 dB either way. The bias feeds the mixer a blend of
       constant-gm, IR-constant and supply-sense currents, because trim
       removes the process spread but not the drift.
     - The trim bench prints the test conditions, every step, the code, the
       4 GHz gain at test and the 3, 4 and 5 GHz gains at the corner with
       their drift. The rows drift_after_trim and untrimmed_spread hold it.
       Result: drift_after_trim met, -0.07 to +0.53 dB (ss_n40C_1v62); untrimmed_spread
       met, 11.88 to 12.72 dB (signoff run of signoff/plavro.toml, extracted,
       runs/signoff_corners.txt).
   * - 10
     - A bare coil load resonating well above the band cannot hold the LNA
       gain flat. The matched stage's drain current falls as 1/w, and
       1/(1 - (f/fr)^2) with fr at 8 GHz gives -1.1 dB at 3 GHz and +1.8 dB
       at 5 GHz.
     - high
     - Ld in series with a res_high_po RL, damped by RL, with the lna_out
       capacitance counted part by part (doc/input_match.rst).
     - The lna_flatness bench, an ac sweep of the LNA from 2 to 7 GHz at
       every code, and its row of at most 0.75 dB. Result: missed. The worst flatness is 0.895 dB at ss_n40C_1v62 (0.736 to
       0.895 dB over the corners, extracted) after three recorded retunes
       (runs/lna_flatness_attempts.txt). The row is listed in
       signoff/pending with that figure.
   * - 11
     - The gain given up by a flat coil load cannot move into the mixer,
       whose gain at a given gm/Id follows its I R drop, capped by the IF
       common mode, and I R grows about 1.3 times at 85 C.
     - high
     - The shunt-peaked load gives the LNA more gain than the chain needs,
       so the mixer's load stays small. The IF common mode is held at the
       hot crossing.
     - The chain bench at every corner and the headroom_if_cm row at the
       corners and crossings. Result: met. The code-8 chain gain is 12.31 dB at tt_027C_1v80
       and 11.82 to 12.96 dB over the corners (signoff run, extracted). The
       IF common mode sits at most 0.307 V below vdd at the corners and
       0.385 V at the slow, hot, low-resistance crossing (runs/crossings.txt),
       against 0.4 V.
   * - 12
     - The code-0 noise budget fails at 85 C. Cascodes at gm/Id of 5 cut
       the partition noise but not enough, every device's noise scales by
       358/300 against a 290 K source, and W0 cannot rise because the
       +1.5 dB range caps it near 29.
     - high
     - Ls is lowered to 0.32 nH and M1's current raised near 8.7 mA to hold
       wT Ls at the port impedance, which lowers M1's and the partition
       noise together.
     - The nf bench at every corner and code, and ``make nf-breakdown`` for
       each recorded attempt (runs/nf_breakdown_attempt1.txt,
       runs/nf_breakdown.txt). Result: met. The worst noise figure is 5.67 dB at ss_085C_1v62 (extracted), and
       the breakdown at code 0, 3 GHz gives 5.06 and 5.59 dB at
       tt_027C_1v80 and ss_085C_1v62 on the schematic, with RL at 0.12 and
       0.14 of the output noise.
   * - 13
     - Cascodes at gm/Id of 5 and longer L cost M1's drain headroom at
       ss_n40C_1v62, where the body effect and the cold lift their
       threshold near 0.7 V, and their Cgs puts a pole at M1's drain in the
       band.
     - medium
     - The noise is taken from Ls, and the cascodes stay at 0.15 um, 8 um a
       unit.
     - The lna_headroom bench and its rows, at code 15. Result: met. M1's drain is at least 0.670 V (ss_n40C_1v62), and M1's and the
       cascode's Vds - Vdsat at least 0.536 and 0.602 V (ss_085C_1v62),
       extracted.
   * - 14
     - The landing bound at the full slow and fast corners was taken from
       the first cut's range. With a range of -2 and +1.5 dB about code 8,
       a code-8 gain of 9.95 dB reaches only 11.45 dB.
     - medium
     - The code-8 gain must lie within 10.0 and 15.5 dB at the full
       corners, and within 11.3 and 14.0 dB on each corner's process at
       27 C and 1.8 V.
     - The rows untrimmed_full_corner and untrimmed_spread, and ``make
       trim-records`` at ss_085C_1v62 and ff_n40C_1v98 (runs/trim_records.txt).
       Result: met. untrimmed_full_corner 11.82 to 12.96 dB and untrimmed_spread
       11.88 to 12.72 dB (signoff run, extracted); the search at the full
       corners lands at 12.51 dB (code 11) at ss_085C_1v62 and 12.46 dB at
       ff_n40C_1v98 (code 6), both within 1 dB of 12.5 dB
       (runs/trim_records.txt).
   * - 15
     - RL carries the LNA current, so at 9 mA a 68 ohm RL drops 0.61 V and
       leaves the cascode with little Vds - Vdsat at ss_n40C_1v62.
     - medium
     - A larger M1 current comes with a smaller Ld and RL, since the
       stage's Gm rises as Ls falls.
     - The lna_headroom rows. Result: met. With RL at 20.8 ohm and 8.74 mA at tt_027C_1v80 the cascode keeps
       Vds - Vdsat of 0.740 V at ss_n40C_1v62 and at least 0.602 V at every
       corner (extracted).

Third round
-----------

The changes made while the corners were closed and the core was drawn (the
network and load, the trim DAC's cell boundary and unit sizes, the mixer's
bias, the blended bias and the drawn cells) were read by one reviewer who saw
only the specification, the plan and those changes, with a few hand decks of
the kit's devices.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 38

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - 16
     - No gate resistance is simulated. The kit's nfet_01v8 model has
       rgatemod = 0 and the extraction is capacitance only, while the poly
       is 48.2 ohm a square with 145 ohm a contact. Contacted at one end, M1
       has about 6.4 ohm and the fixed cascode slice about 10 ohm, whose
       noise shifts the current split as partition noise does. A hand deck
       gave 0.6 to 1.8 dB more noise figure at code 0, 5 GHz.
     - high
     - Every finger of M1 and of the cascode units is contacted at both
       ends, with extra contact rows, which takes M1 from 6.8 to 1.8 ohm and
       the fixed slice from 10.5 to 2.8 ohm at tt_027C_1v80.
     - The nf_gate bench puts each device's gate poly, from its drawn
       geometry and the kit's sheet and contact values, in series with its
       gate in the extracted netlist, and its row holds the noise figure at
       7 dB. Result: met. The worst noise figure with the gate poly in series is 5.95 dB at
       ss_085C_1v62 (signoff run, extracted; runs/nf_gate.txt).
   * - 17
     - The retuned input network is no longer the specification's Chebyshev
       network: its resonators sit at 5.44, 4.77 and 4.39 GHz with the
       first at a third of its synthesis slope parameter, where the
       synthesis puts all three at one frequency.
     - medium
     - The network was retuned on the extracted cells, and an equal-ripple
       network synthesised around the drawn gate was tried as one of the
       flatness attempts.
     - Still open and listed (chebyshev_network in signoff/pending). The
       equal-ripple network gave 1.97 dB flatness at ss_n40C_1v62 on the
       lna_flatness bench (1.87 dB at best in the five-port search), against
       0.895 dB for the retuned band-pass, which is kept
       (runs/lna_flatness_attempts.txt).
