Model records
=============

The real-number model (``model/sampler_model.sv``) takes its parameters from the model bench's
block runs at a corner and is held to the transistors on the 64-sample SFDR record in CI. We use
it for two records that CI does not run: a long spectrum at the four corners, and the 2 MS/s mode
against its own transistor record. Both are make targets. The figures below are from runs of
2026-12-25 on the tree that added this note (parent commit f64d5ef). Every deck that includes the
core ran its flat extraction, and the other blocks ran from their SPICE netlists. Note that
``signoff sim`` labels these runs "on the schematic" (the ``extracted_label`` item of
``signoff/pending``).

Model bench options
-------------------

``scripts/model_bench.tcl`` reads two parameters that ``signoff sim ... --at`` passes to it. CI
sets neither.

.. list-table::
   :header-rows: 1

   * - option
     - effect
   * - ``record=0``
     - stops after the parameter file, which saves the 64-sample transistor record
   * - ``rate=2``
     - adds ``benches/model/sine_2ms.sp`` to the block runs, writes a 2 MS/s parameter file and
       holds the model to the record of ``benches/fast/sfdr.sp``

We ran the full bench at typical with the script before and after these options were added (the
earlier script by hand on the netlists of the run, the later one through ``signoff sim``). The
parameter files and both held records were identical byte for byte, with rms_error_mv = 0.0234
and max_error_mv = 0.0637 in each.

Parameters at the four corners
------------------------------

``make model-parameters`` runs the model bench with ``record=0`` at typical, slow_hot, slow_cold
and fast_cold, two corners at a time, and ``scripts/model_records.tcl collect`` copies the four
parameter files to ``build/model_records/parameters/CORNER.txt``. Without its record the bench
prints no rms_error_mv, so ``signoff sim`` reports the agreement row as not measured and exits 1.
The target ignores that status, and ``collect`` fails instead when a corner has no parameter file
or one with a missing, repeated, unknown or unreadable entry.

.. list-table::
   :header-rows: 1

   * - parameter
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - aperture_ns
     - -0.544
     - -0.916
     - -0.881
     - -0.412
   * - gain_error_pct
     - -0.028
     - -0.053
     - -0.038
     - -0.022
   * - offset_mv
     - 0.001
     - -0.026
     - -0.016
     - 0.022
   * - mean trim step, mV
     - 1.161
     - 1.273
     - 1.246
     - 1.055
   * - slew_v_per_us
     - 4.40
     - 3.71
     - 3.65
     - 5.33
   * - tau_ns
     - 8.3
     - 9.6
     - 29.5
     - 5.5
   * - noise_uv
     - 158.3
     - 168.7
     - 161.1
     - 159.9

The values at typical and the slow corners are those of the CI run in the datasheet.

Long spectrum
-------------

``make model-spectrum`` runs ``model/tb_model_coherent.sv`` on the parameter folder named by
``MODEL_PARAMETERS`` (``build/model_records/parameters`` by default), once with the noise off and
once with seed 1, and measures each record with ``scripts/record_spectrum.py``, which takes the
SFDR from ``scripts/spectrum.py`` and adds the SNDR and the largest spur. The record holds 1,024
held samples at 1 MS/s of a 0.55 V peak differential sine with 497 cycles (485.352 kHz), the odd
neighbour of the 496 cycles that 484.375 kHz would give. Samples are read 479.5 ns into each hold
after six warm-up conversions, as in ``benches/sfdr.sp``. The testbench reads the model's hold
trajectory at that instant, so the record does not depend on the model's update step. A run of
the eight records takes about 70 s.

.. list-table::
   :header-rows: 1

   * - corner
     - noise
     - SFDR, dB
     - SNDR, dB
     - largest spur
   * - typical
     - off
     - 221.5
     - 203.2
     - 391.6 kHz
   * - typical
     - on
     - 86.3
     - 67.9
     - 172.9 kHz
   * - slow_hot
     - off
     - 220.1
     - 203.3
     - 165.0 kHz
   * - slow_hot
     - on
     - 85.7
     - 67.4
     - 172.9 kHz
   * - slow_cold
     - off
     - 130.6
     - 130.4
     - 456.1 kHz, third harmonic
   * - slow_cold
     - on
     - 86.1
     - 67.8
     - 172.9 kHz
   * - fast_cold
     - off
     - 218.3
     - 203.1
     - 200.2 kHz
   * - fast_cold
     - on
     - 86.2
     - 67.8
     - 172.9 kHz

With the noise off, the model's held value is linear in the input wherever its hold has settled by
the read time. The records at typical, slow_hot and fast_cold are then limited by the ten digits
in which the samples are written. At slow_cold the 29.5 ns time constant leaves a part of the
step that depends on its size, which gives a third harmonic at 130.6 dB. With the noise on, the
SNDR follows the noise parameter: the full-scale sine is 0.389 V rms, which gives 67.8 dB at
typical for 158.3 uV against the 67.9 dB read here, and every corner agrees within 0.15 dB.
The largest spur is then a noise bin, the same one at every corner because the seed is the same.

These records therefore show the model's noise floor and nothing of the amplifier's distortion.
The transistors' 64-sample SFDR of 86.7 dB at slow_hot is set by the third harmonic, which the
model does not carry, so the model's long spectra cannot replace a transistor run for SFDR.

The 2 MS/s mode
---------------

The 2 MS/s mode is the same core at a 2 MHz clock and the 2 uA bias, with about 225 ns of hold.
With ``rate=2`` the model bench keeps the offset, the trim steps, the noise and the comparator
offset of its 1 MS/s block runs, because they depend on the bias and not on the clock. The
aperture, gain, slew and time constant come from ``benches/model/sine_2ms.sp``, twelve holds of
the full-scale 968.75 kHz input at 2 MHz, read 229.5 ns into each hold as in
``benches/fast/sfdr.sp``. The bench writes these to ``model_params.txt`` and the 1 MS/s set to
``model_params_1ms.txt``, runs the model with each on the 64-sample 2 MS/s record (noise off) and
prints rms_error_mv and rms_error_1ms_parameters_mv. ``make model-2ms`` runs it at typical,
slow_hot and slow_cold. The target ends in an error, because ``signoff sim`` holds rms_error_mv
to the 0.5 mV of the 1 MS/s row and every corner misses it.

.. list-table::
   :header-rows: 1

   * - corner
     - rms error, mV, 2 MS/s set (largest)
     - rms error, mV, 1 MS/s set (largest)
     - SFDR, dB, transistors
     - SFDR, dB, model, 1 MS/s set
   * - typical
     - 4.62 (10.39)
     - 4.59 (10.33)
     - 45.3
     - 152.1
   * - slow_hot
     - 19.78 (47.32)
     - 15.99 (38.02)
     - 29.9
     - 116.7
   * - slow_cold
     - 12.87 (35.36)
     - 16.61 (42.27)
     - 33.7
     - 57.0

The SFDR columns are ``scripts/record_spectrum.py`` on the run folders' ``held.txt`` and
``model_held_1ms.txt``. The transistor figures equal those of the sfdr_2ms row in
``signoff/pending``. The best agreement that the present equations reach is 4.6 mV at typical,
16.0 mV at slow_hot and 12.9 mV at slow_cold, against 0.023 to 0.052 mV at 1 MS/s.

The model cannot follow the transistors here, because three parts of the hold that settle out in
480 ns are still present 229.5 ns into a 2 MS/s hold, and the model has none of them:

- The output is not zero at the end of the track. A fraction of the held value remains (0.065 at
  typical, 0.13 at slow_hot and 0.29 at slow_cold, fitted over eleven tracks of the 2 MS/s sine
  run). Each hold therefore starts from part of the previous sample, which on this record lies on
  the other side of zero, and its step depends on that sample. The model starts every hold from
  zero. At 1 MS/s the fraction left after 500 ns of track is 0.023 to 0.23 over the four corners
  (the sine runs of ``make model-parameters``), which the 480 ns hold settles out.
- The held output first moves away from its target and passes 5% of its step only 25 to 67 ns
  after the edge (the three largest holds of the same runs). The model slews from the edge.
- After the slew, the transistors overshoot and recover slowly at typical and slow_hot, and keep a
  tail of about 1.3% of the step at slow_cold. Full-scale samples are therefore read 1.9% beyond
  the input at typical and cut to about 0.51 V at the slow corners, and at slow_hot samples near
  0.41 V come out 3.5% above the model while full-scale ones come out 7% below it.

All three depend on the size of the step, so no choice of gain, slew rate and time constant fits
them, and the two parameter sets above trade one corner against another. The parts that the
model would need are a track residue carried from one hold to the next, a delay before the slew
and a second, slower settling term.

The model therefore carries the 1 MS/s mode only. Instantiated at a 2 MHz clock it runs, but
its held output is 4.6 mV rms from the transistors at typical and 13 to 16 mV rms at the slow
corners, and it shows none of their distortion (more than 57 dB of SFDR against 30 to 45 dB). At
2 MS/s it may serve a digital bench for function and timing, with the 1 MS/s parameter file, and
not for held values, settling, SFDR or trim results.
