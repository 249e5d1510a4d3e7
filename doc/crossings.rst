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
and ``make crossings`` runs the benches. CI does not. The figures below are from one such run
(``signoff sim benches/crossings.toml`` with the benches of the Makefile's list but noise, on
commit d687000, 2026-12-25). Decks that include the core ran
on its extraction. The well switches of the boost well were widened after this run, which none
of these benches reads, and the amplifier's null went from 10 to 9.2 kohm (design review A1),
which moves the loop and ring-down figures below. They have not been run again at the crossings.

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
     - 0.067
     - 0.480
     - 0.155
     - 0.273
   * - function error at VCM +- 50 mV, mV
     - 2
     - 0.078
     - 0.948
     - 0.182
     - 0.446
   * - trim step, mV
     - 0.75 to 1.5
     - 1.275
     - 1.063
     - 1.299
     - 1.042
   * - trim range at 1.08 V, mV
     - 31
     - 38.16
     - 32.47
     - 39.19
     - 31.73
   * - VTRH change over the supply range, %
     - 3
     - 2.35
     - 1.56
     - 1.74
     - 1.82
   * - loop phase margin, deg
     - 55
     - 80.9
     - 64.9
     - 76.0
     - 61.7
   * - ring-down phase margin, deg
     - 55
     - 76.3 (no overshoot)
     - 62.0
     - 76.3 (no overshoot)
     - 59.3
   * - common-mode phase margin, deg
     - 45
     - 94.3
     - 83.8
     - 94.7
     - 83.2
   * - amplifier gain, dB
     - 66 (aim)
     - 72.9
     - **64.8**
     - 71.3
     - 67.1
   * - input switch resistance, drawn, ohm
     - 180
     - 76.6
     - 119.9
     - 70.4
     - 147.8
   * - input switch boost ratio, drawn
     - 0.8
     - 0.908
     - 0.872
     - 0.904
     - 0.881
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
     - 1.96
     - 1.99
     - 1.32
     - 3.20
   * - comparator inner node past the rails, mV
     - none
     - 40.8
     - 35.8
     - 39.9
     - 37.5

Every row of the specification and of the project holds at the crossings. Two figures are thin
or short of an aim:

- The amplifier gain is 64.8 dB at fast_hot_low, against the 66 dB we aim at. The first-stage
  outputs sit 0.29 V above ground there and the loads are near triode. The function row, which
  the gain serves, reads 0.48 mV against 2 mV, so we list the aim in ``signoff/pending`` rather
  than trade noise or power for it now.
- The trim range at slow_fast_passives is 31.73 mV against 31 mV, because the bcs rppd gives the
  smallest VTRH and the slow devices the largest sampled parasitic.

The noise bench was left out of this run. Its figures at 100 C are in the README.
