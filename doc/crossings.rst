Crossings
=========

The four signed-off corners pair slow devices with the low supply and the worst-case passives,
and fast devices with the high supply and the best-case passives. We also ran the shortest bench
of every block once at the crossings that the specification's ranges allow:

.. list-table::
   :header-rows: 1

   * - crossing
     - devices
     - supply
     - temperature
     - resistors and capacitors
   * - slow_cold_high
     - ss
     - 1.32 V
     - 0 C
     - wcs
   * - fast_hot_low
     - ff
     - 1.08 V
     - 100 C
     - bcs
   * - fast_slow_passives
     - ff
     - 1.32 V
     - 0 C
     - wcs
   * - slow_fast_passives
     - ss
     - 1.08 V
     - 100 C
     - bcs

The corners are in ``benches/crossings.toml``, which adds them to the sign-off configuration,
and ``make crossings`` runs the benches. CI does not. The figures below are from one such run on
commit 74d8f1b (2026-12-25), with the comparator decision bench run again at the crossings after
its inputs were moved ahead of the strobes (see below). Decks that include the core ran on its
extraction.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - slow_cold_high
     - fast_hot_low
     - fast_slow_passives
     - slow_fast_passives
   * - function error, mV
     - 2
     - 0.078
     - 0.500
     - 0.144
     - 0.291
   * - function error at VCM +- 50 mV, mV
     - 2
     - 0.087
     - 0.979
     - 0.159
     - 0.448
   * - trim step, mV
     - 0.75 to 1.5
     - 1.276
     - 1.063
     - 1.299
     - 1.042
   * - trim range at 1.08 V, mV
     - 31
     - 38.16
     - 32.47
     - 39.19
     - 31.72
   * - VTRH change over the supply range, %
     - 3
     - 2.35
     - 1.56
     - 1.74
     - 1.82
   * - loop phase margin, deg
     - 55
     - 85.5
     - 62.2
     - 81.4
     - 59.2
   * - ring-down phase margin, deg
     - 55
     - 76.3 (no overshoot)
     - 59.8
     - 76.3 (no overshoot)
     - 57.0
   * - common-mode phase margin, deg
     - 45
     - 93.4
     - 83.5
     - 93.9
     - 82.9
   * - amplifier gain, dB
     - 66 (aim)
     - 72.9
     - **64.8**
     - 71.3
     - 67.1
   * - held-output noise at 100 C, uV (estimate)
     - 180
     - 167.2
     - **189.0**
     - 179.6
     - 177.4
   * - input switch resistance, drawn, ohm
     - 180
     - 76.8
     - 121.3
     - 70.6
     - 149.1
   * - input switch boost ratio, drawn
     - 0.8
     - 0.906
     - 0.867
     - 0.903
     - 0.879
   * - feedback switch resistance, ohm
     - 8000
     - 875
     - 562
     - 354
     - 1768
   * - phi1e lead, ns
     - 1
     - 2.41
     - 2.02
     - 1.58
     - 3.34
   * - strobe lead on the end of phi2, ns
     - 5
     - 11.3
     - 11.3
     - 8.27
     - 16.7
   * - comparator decision for 0.1 mV, ns
     - 5
     - 1.85
     - 1.91
     - 1.28
     - 2.98
   * - comparator inner node past the rails, mV
     - none
     - 72.1
     - 49.3
     - 69.2
     - 51.0

Every row holds at the crossings except the noise at fast_hot_low. Three figures are short of a
limit or an aim, or thin:

- The held-output noise is 189.0 uV at fast_hot_low (ff, 1.08 V, 100 C), against the 180 uV that
  the specification sets at typical and slow_hot, and fast_slow_passives reads 179.6 uV. It is
  listed in ``signoff/pending``, because mending it means more input-pair current or a larger sampling
  capacitor, against the power and the amplifier changes that 2 MS/s needs as well.
- The amplifier gain is 64.8 dB at fast_hot_low, against the 66 dB we aim at. The first-stage
  outputs sit 0.29 V above ground there and the loads are near triode. The function row, which
  the gain serves, reads 0.50 mV against 2 mV, so we list the aim in ``signoff/pending`` rather
  than trade noise or power for it now.
- The trim range at slow_fast_passives is 31.72 mV against 31 mV, because the bcs rppd gives the
  smallest VTRH and the slow devices the largest sampled parasitic.

In the first run of the comparator decision bench at the crossings, fast_slow_passives made 8
errors in 9 decisions on 0.1 mV, each decision giving the input of the strobe before. The bench
changed its inputs 19 ns ahead of each strobe, and since the comparator was given its 200 kohm
input resistors its inputs follow with about 20 ns at typical and more with wcs passives. In the
macro the held output is steady for most of the hold before the strobe. The bench now changes its
inputs just after each strobe ends, 37 ns ahead of the next, and reads no error at the four
corners and the four crossings. The decision times are the ones above.

Two-rate amplifier at fast_hot_low
----------------------------------

The two-rate amplifier was run at fast_hot_low with the loop, noise and ring-down benches, on
the extracted core of commit 4c8be76 (``signoff sim benches/crossings.toml loop noise ringdown
--corner fast_hot_low --samples 0``, which runs both rates). The other benches above were not
rerun on it.

.. list-table::
   :header-rows: 1

   * - figure
     - 1 MS/s
     - 2 MS/s
     - limit or aim at the signed-off corners
   * - loop phase margin
     - 63.5 deg
     - 57.2 deg
     - at least 55 deg
   * - ring-down phase margin
     - 60.6 deg
     - 54.2 deg
     - at least 55 deg
   * - crossover
     - 4.63 MHz
     - 7.11 MHz
     -
   * - amplifier gain
     - 61.9 dB
     - 59.4 dB
     - 66 dB aim
   * - held-output noise, estimate
     - 184.0 uV
     - 191.0 uV
     - at most 180 uV
   * - output common mode from VCM
     - -1.12 mV
     - -1.61 mV
     -

At 2 MS/s the ring-down cross-check is 0.8 degree short at this crossing, while the loop bench
meets its limit, and the gain and noise are short as they were on the first amplifier. All
three are in ``signoff/pending``.

On commit a556e34 and up to 53b1584 the PMOS gates were shorted in track by a pass gate, whose
well switch on one side leaked 1.4 nA into one gate at ff and 100 C. Against the benches'
10 Mohm closures that held the outputs more than 100 mV apart in the static hold, and the loop
and noise benches stopped on their own checks. With the well at VDD (4c8be76) the outputs sit
0.1 mV apart there.