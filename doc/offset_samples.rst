Offset over sixteen samples
===========================

CI runs the offset bench on eight fixed-seed mismatch samples at each of the four corners. Its
solver setting stands only once sixteen samples simulate at every corner, so ``make
offset-samples`` runs samples 1 to 16 at typical, slow_hot, slow_cold and fast_cold on the
extracted core, with the deck as CI runs it.

The run below is of commit 06d89a4, with the offset deck at reltol 2e-3 in steps of at most 10 ns
(``make offset-samples OFFSET_JOBS=6``). All 64 runs simulated and printed their figures. They
took 6,662 s of run-folder time, 6 runs at a time beside other work.

.. list-table::
   :header-rows: 1

   * - corner
     - trimmed offset, worst of 16
     - worst of samples 1 to 8
     - untrimmed offset, worst of 16
     - codes
   * - typical
     - 0.554 mV (sample 12)
     - 0.540 mV
     - 2.059 mV
     - -2 to +2
   * - slow_hot
     - 1.231 mV (sample 15)
     - 0.689 mV
     - 2.014 mV
     - -2 to +2
   * - slow_cold
     - 1.179 mV (sample 5)
     - 1.179 mV
     - 1.995 mV
     - -2 to +2
   * - fast_cold
     - 0.782 mV (sample 15)
     - 0.750 mV
     - 2.159 mV
     - -2 to +2

At typical the parts trimmed at 1.2 V hold at most 0.503 mV at 1.08 V (sample 9) and 0.679 mV at
1.32 V (sample 2) over the sixteen samples. Every figure is within the 1.5 mV of the offset rows.

The supply-step figures are printed at typical alone, where the deck trims at 1.2 V. At the other
three corners ``signoff sim`` therefore reports ``offset_trimmed_low_supply`` and
``offset_trimmed_high_supply`` as not measured, and the make target exits with an error after
all runs have finished. That is expected. A run that stops on the solver shows as a missing
``trimmed_mv`` in the same report.

Earlier runs of the same target:

- On a556e34 at reltol 1e-3 in 10 ns steps, samples 1 to 16 at typical and 1 to 14 at slow_hot
  simulated. The run was stopped there for a CI run, and slow_cold and fast_cold were not run.
- On 4c8be76 at reltol 2e-3 in steps of up to 25 ns, sample 6 at slow_hot stopped on "timestep
  too small" at 10.02 us, and the other 63 runs simulated. That setting was dropped (see
  ``doc/failures.rst``, "Offset deck in longer steps").
