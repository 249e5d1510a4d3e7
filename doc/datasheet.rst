rocksteady_sampler datasheet
============================

The sampler is a fully differential, bootstrapped, bottom-plate flip-around sample-and-hold on
IHP SG13G2 sg13_lv devices and cap_cmim capacitors. It samples a 1.1 Vpp differential input at
1 MS/s onto 1 pF per side and holds it on its outputs for a SAR digitiser. An on-chip trim array,
set by a comparator and a search engine on the tester, removes the amplifier offset. The figures
are those of the specification. Measured values are in the README's results table, each with the
run that made it.

Pins
----

.. list-table::
   :header-rows: 1

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - 1.08 V to 1.32 V, 0 C to 100 C, rising from 0 V in 1 us or longer
   * - inp, inn
     - analog in
     - differential input, 1.1 Vpp full scale, common mode VCM +- 50 mV, source up to 200 ohm
   * - outp, outn
     - analog out
     - held differential output, up to 1 pF per side
   * - clk
     - digital in
     - 1 MHz, 50 % duty. High is hold, low is track. The sample is taken at the rising edge
   * - ibias
     - current in
     - 2 uA into the pin from a source at or above 0.5 V, at both rates
   * - rate
     - digital in
     - low for 1 MS/s, high for 2 MS/s. Switches the second half of the amplifier's tail and
       its null resistor. Every bench holds it static, and a change while converting is not
       characterised
   * - trim[5:0]
     - digital in
     - trim code in sign and magnitude. trim[5] set is negative, trim[4:0] is the magnitude
   * - swap
     - digital in
     - exchanges the comparator inputs
   * - cmp_en
     - digital in
     - enables the comparator clock. Tie low in normal operation
   * - cmp
     - digital out
     - comparator decision, high when outp > outn (swap low), valid from 20 ns after clk falls
       until the next clk falling edge

Modes
-----

The ``rate`` pin sets the amplifier for the clock. ``ibias`` stays 2 uA at both rates, so the
trim step does not change with the rate.

.. list-table::
   :header-rows: 1

   * - mode
     - clk
     - rate
     - hold
     - supply power at 1.2 V, typical
   * - 1 MS/s
     - 1 MHz
     - low
     - at least 480 ns
     - 78.76 uW
   * - 2 MS/s
     - 2 MHz
     - high
     - about 225 ns
     - 136.0 uW

The power figures are from the clean-clone CI run of 0d27d8a, with the drawn core simulated as
its extraction (rows ``power`` and ``power_2ms``). Both rates meet every row of
``signoff/sampler.toml`` at the four corners on the extracted core in that run, as the README's
results table gives them, and the items still open are in ``signoff/pending``. The figures a corner below are from the same run, and the curves are older
(see Curves).

Interface requirements
----------------------

- The supply must rise from 0 V to VDD in 1 us or longer. A 100 ns ramp couples the bias
  start-up node below ground as it stops, and the long start-up PMOS (``XMstartp``) then sees
  more than the supply plus 80 mV across drain and source at typical and slow_cold.
- VCM is VDD/2, made on chip from the supply. The input common mode must stay within
  VCM +- 50 mV. Outside that range the amplifier input common mode in hold
  (VTOP + VCM - Vin,cm, with VTOP = VDD/4) leaves the range of the PMOS input pair.
- Each trim code moves the held differential output by about 1.16 mV (1.055 mV to 1.273 mV over
  the corners, extracted core, CI run of 0d27d8a). The step is the bias current through an
  on-chip rppd resistor (VTRH, about 148 mV at typical) on a 7.95 fF unit against 1 pF, so it
  does not follow the supply. A code found at one supply therefore holds across 1.08 V to
  1.32 V. Code +31 and code -31 reach at least 31 mV at 1.08 V. The trim bench's figures are in the README's results table.
- VTRH and the trim array need about 4 us after the supply is up before the step has its full
  value, which the trim procedure below leaves.
- The first hold after ``clk`` starts is not a valid sample when ``clk`` has been held low
  through the supply ramp, because the boost capacitors of the input switches are first charged
  in that hold.
- ``trim``, ``swap`` and ``cmp_en`` may change only while ``clk`` is low, or within 2 ns of its
  rising edge, because the trim array steps at the start of each hold.

Operation
---------

In track (clk low) each bootstrapped switch connects the left plate of its sampling capacitor to
its input, the right plate is held at VTOP, and the outputs are shorted together. The rising edge
of clk opens the bottom-plate switches first, which fixes the sample, and then the input switches.
The left plates are then connected to the outputs and the amplifier drives the held value onto
them with unity gain. At the falling edge of clk the comparator clock rises first, and the hold
ends at least 5 ns later.

Timing
------

The clock generator makes every phase from ``clk``. A rising edge ends track and a falling edge
ends hold:

.. code-block:: text

                 track               hold                     track
   clk     ______________/---------------------------\____________________
   phi1e   -------------\____________________________/--------------------
   phi1    --------------\___________________________/--------------------
   phi2    _________________/----------------------\_______________________
   strobe  _________________________________________/-\_____________________
   cmp     ==========================================X=====================

- phi1e falls first and fixes the sample on the bottom plates, phi1 follows at least 1 ns later.
- phi2 rises at least 1 ns after phi1 has fallen, and falls at least 1 ns before phi1 rises.
- With ``cmp_en`` high, the strobe rises at the falling edge of ``clk``, at least 5 ns before
  phi2 falls, and the comparator decides on the held value. ``cmp`` holds that decision until
  the next one.
- The usable hold is at least 480 ns at 1 MS/s. The held output is read by the SAR digitiser up
  to the falling edge of ``clk``.

The clock figures at each corner are the rows ``clock_phi1e_lead``, ``clock_track_to_hold_gap``,
``clock_hold_to_track_gap``, ``clock_strobe_lead`` and ``clock_hold_width`` in the README's
results table.

Trim search logic
-----------------

The search engine (``rtl/trim_search.sv``) is synthesised beside the macro and clocked by the
same ``clk``.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - clk
     - in
     - the sampler's clock. Every register changes on its rising edge
   * - rst_n
     - in
     - asynchronous reset, active low, from the tester
   * - start
     - in
     - a rising level seen at a rising ``clk`` edge starts a search, from the tester
   * - cmp
     - in
     - the macro's comparator output
   * - trim[5:0], swap, cmp_en
     - out
     - to the macro's pins of the same names
   * - busy
     - out
     - high for the 14 holds of a search
   * - done
     - out
     - rises when the result is on ``trim`` and stays high until the next start or reset

Trim procedure
--------------

1. Short inp and inn together and drive them at VCM, or at a voltage within VCM +- 50 mV, through
   at most 200 ohm. Grounded or floating inputs leave the amplifier off, and the search then
   presents a meaningless code.
2. Run ``clk`` at 1 MHz and wait at least 4 us after the supply is up, so that VTRH and the
   held output have settled.
3. Reset the search logic (``rst_n`` low, then high while ``clk`` is low).
4. Raise ``start`` across a rising edge of ``clk``. From that edge the search holds
   ``cmp_en`` and ``busy`` high for 14 conversions (14 us at 1 MHz). Each phase has seven
   holds: one settling hold whose decision is dropped, the sign at code 0, then five magnitude
   trials from bit 4 down. The first phase runs with ``swap`` low and the second with ``swap``
   high.
5. At the 14th rising edge ``done`` rises and ``trim`` carries the mean of the two codes,
   rounded half away from zero. Each new code is applied at a rising edge of ``clk``, before the
   hold that it trims.
6. Read the code from ``trim``, store it, and apply it on ``trim[5:0]`` in operation. The search
   leaves ``swap`` and ``cmp_en`` low.

The residual after trim is at most one step plus the part of the comparator offset that the
swap does not reverse, because the search compares only at whole codes. The trimmed offset
over the fixed-seed samples at every corner is the row ``offset_trimmed`` (at most 1.5 mV).
Around the real-number model at each corner's extracted trim steps, the search leaves every
amplifier offset whose sum with the comparator offset stays inside the trim range within
1.273 mV (slow_hot, ``search_model`` bench, CI run of 0d27d8a). Where the two add up beyond the
range, the polarity in which they add saturates at code +31 or -31, and the rounded mean is
pulled inward. The 10,000 instances drawn at each corner (``doc/model_search.rst``) are left
within 1.251 mV. They draw the two offsets only and use the corner's nominal trim steps, so the
spread of the step between parts is not drawn.

Results per corner
------------------

From the clean-clone CI run of commit 0d27d8a at 1 MS/s. Every figure is from the whole circuit
with the drawn core extracted, and is the worst over the samples or sweep points of its row.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - function error, mV
     - 2
     - 0.510
     - 0.697
     - 0.534
     - 0.464
   * - SFDR, dB
     - 66
     - 102.1
     - 92.8
     - 98.2
     - 98.9
   * - settling at 450 ns, mV
     - 0.3
     - 0.006
     - 0.019
     - 0.036
     - 0.001
   * - offset after trim, 8 samples, mV
     - 1.5
     - 0.772
     - 0.907
     - 0.827
     - 0.781
   * - trim step, mV
     - 0.75 to 1.5
     - 1.161
     - 1.273
     - 1.246
     - 1.055
   * - trim range at 1.08 V, mV
     - 31
     - 35.6
     - 39.4
     - 38.6
     - 32.1
   * - noise at 100 C, uV (estimate)
     - 180
     - 169.5
     - 165.3
     - (as slow_hot)
     - not specified
   * - overstress over the supply, sine, square wave and first hold, mV
     - 80
     - 62.5
     - 50.7
     - 54.8
     - 72.2
   * - junction forward bias, sine, square wave and first hold, mV
     - 300
     - 185.4
     - 173.2
     - 223.5
     - 179.0
   * - phase margin in hold, deg
     - 55
     - 69.5
     - 69.5
     - 72.7
     - 67.6
   * - start-up, us
     - 20
     - 8.98
     - 9.98
     - 8.98
     - 8.98

The first hold after a supply ramp with ``clk`` held low reads at most 70.5 mV of overstress and
147.5 mV of forward bias with fast devices at 1.32 V and 100 C, and 63.6 mV and 227.5 mV with
slow devices at 1.32 V and 0 C. At 2 MS/s the same run gives 94.7, 74.3, 74.3 and 95.0 dB of SFDR
and 0.018, 0.205, 0.102 and 0.006 mV of settling error at the four corners.

Real-number model
-----------------

``model/sampler_model.sv`` is a timed real-number model of the macro for digital benches. It
tracks while ``clk`` is low, and at each rising edge it takes

    held = (1 + gain error) (inp - inn)(t_edge + aperture) + offset + trim + noise

where the trim is the sum of the steps of the set magnitude bits, each with its own step for
either sign. The code is read 2 ns after the edge, so a search that updates it on that edge is
taken as the trim array takes it.

The hold starts from the track value. The output stays there for the dead time, then slews at the
slew rate toward the held value and settles exponentially with the time constant tau. Slewing for
a time T_s leaves charge on the amplifier's compensation, which returns as a slow term

    slow(t) = sign(step) overshoot T_s (exp(-t / slow_tau) - exp(-t / tau))

with t counted from the end of the slew. It is an overshoot where ``overshoot_mv_per_ns`` is
positive and a shortfall where it is negative. In track the output falls to ``track_residue``
times its value at the end of the hold, because the output short does not pull the differential
output to zero, and the next hold starts from there.

``cmp`` is decided at the falling edge of ``clk`` from the held value, the comparator offset
reversed by ``swap``, and stays low while ``cmp_en`` is low.

.. code-block:: systemverilog

   sampler_model sampler (
       .clk(clk), .inp(vin_p), .inn(vin_n),
       .trim(trim), .swap(swap), .cmp_en(cmp_en),
       .held(held), .cmp(cmp)
   );

Run the simulation with ``+model_params=FILE``. ``+model_noise_off`` removes the noise and
``+model_seed=N`` draws another noise sequence. A missing file, or a parameter that is missing,
repeated, unknown or unreadable, stops the simulation at time 0. The file holds one name and
value a line:

.. list-table::
   :header-rows: 1

   * - name
     - unit
     - meaning
   * - aperture_ns
     - ns
     - sampling instant after the rising edge of ``clk``. It is negative because the track RC
       makes the held value lag the input
   * - gain_error_pct
     - %
     - gain error of the held value
   * - offset_mv
     - mV
     - held output with the inputs shorted at code 0
   * - step_plus_mv_0 to _4, step_minus_mv_0 to _4
     - mV
     - held change of each magnitude bit, for positive and for negative codes
   * - slew_v_per_us, tau_ns
     - V/us, ns
     - slew rate and settling time constant of the hold
   * - delay_ns
     - ns
     - dead time from the start of the hold to the start of the slew
   * - overshoot_mv_per_ns, slow_tau_ns
     - mV/ns, ns
     - slow term per ns of slew and its time constant
   * - track_residue
     - 1
     - fraction of the held value left at the end of the track
   * - noise_uv
     - uV
     - held-output noise, rms, the noise bench's estimate at the corner's temperature
   * - comparator_offset_mv
     - mV
     - comparator offset that the swap reverses

The model bench (``scripts/model_bench.tcl``) writes this file at each corner from short runs of
the blocks at that corner and then holds the model to the transistors on the 64-sample SFDR
record. In the clean-clone CI run of commit 0d27d8a it wrote these parameters (extracted core,
with the other blocks from their netlists):

.. list-table::
   :header-rows: 1

   * - parameter
     - typical
     - slow_hot
     - slow_cold
   * - aperture_ns
     - -0.601
     - -0.929
     - -0.908
   * - gain_error_pct
     - -0.088
     - -0.110
     - -0.082
   * - offset_mv
     - -0.026
     - -0.025
     - -0.022
   * - mean trim step, mV
     - 1.160
     - 1.273
     - 1.246
   * - slew_v_per_us
     - 3.97
     - 2.94
     - 3.64
   * - tau_ns
     - 15.8
     - 15.1
     - 34.3
   * - delay_ns
     - 3.8
     - 7.2
     - 6.5
   * - slow_tau_ns
     - 77.5
     - 68.7
     - 201.6
   * - track_residue
     - 0.000
     - 0.000
     - 0.000
   * - noise_uv
     - 153.6
     - 165.3
     - 149.9
   * - comparator_offset_mv
     - -0.005
     - -0.005
     - -0.005
   * - rms error against the transistors, mV
     - 0.036
     - 0.015
     - 0.018

Every 1 MS/s file carries ``overshoot_mv_per_ns`` 0, because the gain fit already takes in the
slow term where every hold has settled.

Outside CI the model bench also runs at fast_cold (``make model-parameters``,
``doc/model_records.rst``), where it is not held to the transistors. At 1 MS/s every hold settles
before the read, so the model carries no amplifier distortion there, and its long spectra show
only the noise floor (SNDR 67.4 to 67.9 dB with noise on).

At 2 MS/s the model bench takes the dead time, slew, tau and track residue from a 2 MS/s sine run
and the slow term from the 1 MS/s one (``make model-2ms``). The held output is then 2.4 mV rms
from the transistors at typical, 6.0 mV at slow_hot and 3.9 mV at slow_cold on the 64-sample
2 MS/s record, and the model shows their third harmonic (29.1 against 29.9 dB of SFDR at
slow_hot). It is held to the 0.5 mV of the model row at 1 MS/s only, so at 2 MS/s it serves
digital benches for function and timing, and held values to a few millivolts.

Curves
------

The plots below are made by ``make curves`` (``scripts/plot_curves.py``), which runs each bench
once at the corner in its title on the extracted core and names the commit in the title. The
committed plots are from commit f2d7ee3, with the first amplifier at 1 MS/s, and have not been
made again on the present circuit (``signoff/pending``).

.. image:: curve_spectrum.png
   :alt: held spectrum at slow_hot

The held spectrum of 64 coherent samples of the full-scale 484.375 kHz input at slow_hot, the
corner with the lowest SFDR. The largest spur is the third harmonic, aliased to 453 kHz.

.. image:: curve_settling.png
   :alt: settling of the hold at slow_cold

The hold of +0.55 V from shorted outputs at slow_cold. The output slews for about 170 ns and then
settles exponentially, and it is inside 0.3 mV from about 380 ns.

.. image:: curve_trim.png
   :alt: trim transfer at typical

The held output with the inputs shorted at codes 0, +-1 and +-31 (typical).

.. image:: curve_noise.png
   :alt: output noise density at typical and 100 C

The amplifier's output noise density in hold from ``.noise`` (typical, 100 C). The held-output
noise is this density integrated, plus the sampled kT/C charge.

.. image:: core_layout.png
   :alt: drawn sampling core

The drawn sampling core, 214 x 400 um.
