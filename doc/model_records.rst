Model records
=============

The real-number model (``model/sampler_model.sv``) takes its parameters from the model bench's
block runs at a corner and is held to the transistors on the 64-sample SFDR record in CI. We use
it for two records that CI does not run: a long spectrum at the four corners, and the 2 MS/s mode
against its own transistor record. Both are make targets. The parameters at four corners and the
long spectra below are from ``make model-parameters`` and ``make model-spectrum`` at commit
98d1d9b, with the model's dead time, slow term and track residue. Every deck that
includes the core ran its flat extraction, and the other blocks ran from their SPICE netlists.
Note that ``signoff sim`` labels these runs "on the schematic" (the ``extracted_label`` item of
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
     - -0.003
     - -0.033
     - -0.014
     - 0.020
   * - mean trim step, mV
     - 1.161
     - 1.272
     - 1.246
     - 1.055
   * - slew_v_per_us
     - 4.28
     - 3.57
     - 3.79
     - 5.24
   * - tau_ns
     - 8.3
     - 9.6
     - 29.5
     - 5.5
   * - delay_ns
     - 38.3
     - 62.1
     - 48.3
     - 25.8
   * - slow_tau_ns
     - 47.4
     - 68.5
     - 122.9
     - 35.6
   * - track_residue
     - 0.048
     - 0.099
     - 0.234
     - 0.023
   * - noise_uv
     - 158.3
     - 168.7
     - 161.1
     - 159.9

These are from ``make model-parameters`` at commit 98d1d9b. The values at typical and the slow
corners equal those of the CI run in the datasheet, and every file carries
``overshoot_mv_per_ns`` 0 (the 1 MS/s set).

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
     - 223.1
     - 203.2
     - 454.1 kHz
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
     - 107.2
     - 106.9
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
step that depends on its size, and with the track residue and dead time the next hold starts from
a part of the last one, which gives a third harmonic at 107.2 dB. With the noise on, the
SNDR follows the noise parameter: the full-scale sine is 0.389 V rms, which gives 67.8 dB at
typical for 158.3 uV against the 67.9 dB read here, and every corner agrees within 0.15 dB.
The largest spur is then a noise bin, the same one at every corner because the seed is the same.

These records therefore show the model's noise floor and nothing of the amplifier's distortion.
The transistors' 64-sample SFDR of 86.7 dB at slow_hot is set by the third harmonic, which the
model does not carry, so the model's long spectra cannot replace a transistor run for SFDR.

The 2 MS/s mode
---------------

The 2 MS/s mode is the same core at a 2 MHz clock and the 2 uA bias, with about 225 ns of hold.
Three parts of the hold that settle out in 480 ns are still present 229.5 ns into a 2 MS/s hold,
and the model carries each of them:

- A dead time. The held output first moves away from its target and passes 5% of its step only
  25 to 67 ns after the edge. The model holds the track value for ``delay_ns`` and then slews.
- A slow term. After the slew the transistors overshoot and recover slowly at typical and
  slow_hot, and fall short with a slow tail at slow_cold, by an amount that grows with the slew
  time. The model adds ``overshoot_mv_per_ns`` times the slew time times
  exp(-t / ``slow_tau_ns``) - exp(-t / ``tau_ns``) from the end of the slew.
- A track residue. The output is not zero at the end of the track, and the next hold starts from
  ``track_residue`` times the last held value, which on this record lies on the other side of
  zero.

With ``rate=2`` the model bench keeps the offset, the trim steps, the noise and the comparator
offset of its 1 MS/s block runs, because they depend on the bias and not on the clock. The dead
time, slew rate, tau and track residue come from ``benches/model/sine_2ms.sp``, twelve holds of
the full-scale 968.75 kHz input at 2 MHz read 229.5 ns into each hold as in
``benches/fast/sfdr.sp``. The largest of those holds ends before its overshoot has peaked at
slow_hot, so the slow term is fitted on the largest hold of the 1 MS/s sine run, and gain and
aperture come from the 1 MS/s sine fit, where every hold has settled. The 1 MS/s file carries the
slow term with no amplitude, because the 1 MS/s sine fit has already taken its remainder at the
read into the gain. The bench writes the 2 MS/s set to ``model_params.txt`` and the 1 MS/s set
to ``model_params_1ms.txt``, runs the model with each on the 64-sample 2 MS/s record (noise
off) and prints rms_error_mv and rms_error_1ms_parameters_mv. ``make model-2ms`` runs it at
typical, slow_hot and slow_cold. The target ends in an error, because ``signoff sim`` holds
rms_error_mv to the 0.5 mV of the 1 MS/s row and every corner misses it.

.. list-table::
   :header-rows: 1

   * - corner
     - rms error, mV, 2 MS/s set (largest)
     - rms error, mV, 1 MS/s set (largest)
     - rms error, mV, before
     - SFDR, dB, transistors
     - SFDR, dB, model
   * - typical
     - 2.43 (6.12)
     - 4.63 (10.38)
     - 4.59
     - 45.2
     - 53.8
   * - slow_hot
     - 6.00 (15.99)
     - 11.20 (23.21)
     - 15.99
     - 29.9
     - 29.1
   * - slow_cold
     - 3.87 (9.71)
     - 4.68 (11.88)
     - 12.87
     - 33.7
     - 33.7

The rms errors are those of ``make model-2ms`` on the tree that added the three terms (parent
commit 25b3c3c). "Before" is the better of the two sets in the run before them. The SFDR columns
are ``scripts/record_spectrum.py`` on the run folders' ``held.txt`` and ``model_held.txt``. The
model now shows the third harmonic of the transistors, within 0.8 dB at the slow corners and
8.6 dB high at typical, where the 1 MS/s set gives 102 dB. The 2 MS/s set of that run:

.. list-table::
   :header-rows: 1

   * - parameter
     - typical
     - slow_hot
     - slow_cold
   * - delay_ns
     - 40.4
     - 60.1
     - 33.2
   * - slew_v_per_us
     - 4.08
     - 3.35
     - 3.52
   * - tau_ns
     - 9.0
     - 13.0
     - 21.3
   * - overshoot_mv_per_ns
     - 0.103
     - 0.187
     - -0.020
   * - slow_tau_ns
     - 47.5
     - 68.5
     - 122.9
   * - track_residue
     - 0.065
     - 0.126
     - 0.294

The remaining error lies in the holds of 0.5 to 0.7 V, which end their slew near the read, where
an error of 1 ns in the end of the slew is 3 to 4 mV. The sine run's holds reach 0.42 V only, and
the transistors slow down over a large step more than one slew rate follows. A least-squares fit
of all nine hold parameters to the record itself reaches 0.60, 1.14 and 1.28 mV. The sine run and
the record, with their different solver settings, differ by up to 1.24 mV on the twelve samples
that they share at slow_hot. The attempts are in ``doc/failures.rst``.

At 2 MS/s the model therefore serves digital benches for function and timing, and for held
values and spectra to a few millivolts, with the 2 MS/s parameter file. It is not held to the
0.5 mV of the 1 MS/s row there.
