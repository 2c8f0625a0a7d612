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
       partition formula. The nf bench holds the row at every corner. Result:
       see runs/nf_breakdown.txt. The row is not met yet and stands in
       signoff/pending.
   * - 2
     - Trimmed gain at the band edges. A code picked on the model stacks 1 dB
       of model error, a full SAR step and the flatness, which reached 9.4 dB
       at 5 GHz at ss_085C_1v62.
     - high
     - The trim bench runs the SAR on the transistor chain and ends on the
       nearer of two bracketing codes. Flatness is budgeted at 1.2 dB either
       side of the 4 GHz gain.
     - The trim bench prints each SAR step, the code and the 3 and 5 GHz gains
       at every corner (runs/trim_tt_027C_1v80.txt). tests/test_trim.py runs
       the SAR on known tables with the target between codes in both orders
       and on a non-monotonic table, which is reported.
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
       stability bench.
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
       (runs/trim_yield.txt).
   * - 5
     - Gilbert headroom at the LO crossing at hot corners. The quad's
       common-source node dips at each LO crossing and a constant-gm current
       scales I R drops as 1/(mu R).
     - medium
     - The LO buffer tail takes an IR-constant current from the bias cell.
     - Later work: a transient of one LO cycle at 4.9 GHz at ss_n40C_1v62,
       ss_085C_1v62 and the 85 C, 1.62 V, low-resistance crossing, printing
       the least tail Vds and RF pair Vds - Vdsat, then the chain bench at
       the crossing.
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
       each bench (runs/ci_times.txt).
