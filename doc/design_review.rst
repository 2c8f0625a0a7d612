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
       gain over the 50 samples and a run with the reference raised by 1.5 dB
       (runs/trim_yield.txt). Result (schematic, 1.62 V, 85 C): the plain tt
       reference is 9.04 dB, the code-8 gain of the samples spreads from 7.04
       to 8.97 dB (sigma 0.35 dB), every sample is trimmable, and with the
       reference raised by 1.5 dB the yield falls to 0.90, under the 0.96 of
       the row.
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
       Result (drawn cells extracted): at the corners the tail keeps
       0.246 V, the RF pair 0.178 V and the IF common mode sits at most
       0.307 V below vdd. The slow, hot, low-resistance crossing is the
       tightest, with 0.203 V, 0.132 V and 0.385 V.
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
     - Later work, with the drawn core: ``signoff run signoff/gilbert_core.toml``
       passes lvs on the clean copy and fails with the fault.
   * - 8
     - CI time. trim_yield as 850 separate ngspice starts costs 21 to 43 CPU
       minutes in library loads, and a start-up transient with the LO running
       needs millions of steps.
     - medium
     - trim_yield, s11, nf and stability each run one ngspice session, stepping
       the trim pins with alter. The start-up bench keeps the LO and RF at
       rest.
     - The CI log prints the time of one chain transient, one library load and
       each bench (``make timing`` and benches/bench_times.py, runs/ci_times.txt).
       Result: a plain library load takes 6.4 s, a chain transient 12.7 s
       through signoff, and the benches of one sign-off run 415 s of ngspice
       analysis time in all, of which trim_yield takes 97 s over 100 sessions
       and the trim bench 223 s over 25. One sign-off run takes 2 to 3
       minutes of wall time on 8 cores.
