Trim search around the model
============================

The trim search logic (``rtl/trim_search.sv``) is run around the real-number model
(``model/sampler_model.sv``) in three places. The search bench checks the logic itself against a
fixed parameter file. The ``search_model`` bench takes each corner's trim steps from a short
transistor run and shows that the search leaves every offset inside the trim range within
1.5 mV. The long model search draws many instances from the measured mismatch spread. The first
two run in CI, and the third is a make target whose results are kept here.

The model holds the comparator offset that ``swap`` reverses. The part that it does not reverse
and the supply change after trim are left to the offset bench on the transistors. Every run here
has the model's noise off, so a decision that noise flips near a threshold is not covered.

Search bench
------------

``make search-bench`` runs ``rtl/tb_trim_search.sv`` with the parameters that the model bench
wrote at typical on commit be088a1 (``tests/cases/search_params.txt``). The bench
replaces the model's two offsets before each search with ``set_mismatch``:

- amplifier offsets in half steps and comparator offsets in half steps, in both signs, wherever
  their magnitudes add up to no more than the smaller end of the trim range;
- amplifier offsets in 0.07 steps with six off-grid comparator offsets;
- a start pulse during a search, a start held past its end, and a reset in the middle of one.

Every result is compared with a reference search that decides as the model does. The residual is
the held output after the search over the model's step from the final code to its neighbour on
the side that would reduce it.

The search updates the trim code on the rising edge that starts a hold, and the model reads the
code 2 ns after that edge, as the interface allows (``doc/datasheet.rst``). A model that read it
at the edge itself took the previous code whenever its aperture was negative, and the same sweep
counted 20,740 errors.

On the parameter file above the bench ran 10,763 searches with no error, and the worst residual is
exactly one step (``residual_lsb = 1.000``, 11 s in the clean-clone run of a41d98f). It is reached
with no amplifier offset and a comparator offset of a whole number of mean steps. The unequal steps
of the two signs put the two polarities one code apart, for example at -8 and +7, and their mean of
-0.5 is rounded away from zero to -1. The search places the offset only within one step, so one
step is its bound (``doc/failures.rst``). The behavioural sampler that the bench used before read
0.990 on its 0.25 and 0.5 step grid.

Trim steps at each corner
-------------------------

The ``search_model`` bench (``scripts/search_model.tcl``) simulates
``benches/model/hold_steps.sp`` through the corner's header and netlist, so the drawn core runs
as its extraction. The deck holds code 0 in conversions 1, 2 and 13 and one magnitude bit of
either sign in each of conversions 3 to 12. After the supply ramp the code-0 output still decays
by a ratio of about 0.58 a conversion, from 1.24 mV at conversion 1, so the script takes the
baseline under each code from a geometric fit of the three code-0 conversions. At typical and
slow_cold every step came within 0.008 and 0.014 mV of the model bench's earlier trim deck, which
waited ten conversions, in 40 CPU-s against 105. The model bench now takes its steps and offset
from this deck as well.

The script writes the steps into ``model_params.txt`` in the run folder, with neutral values for
the parameters that no decision depends on. It then runs the search in Icarus
(``model/tb_search_offsets.sv``) over amplifier offsets in 0.05 steps across the trim range,
with comparator offsets of 0 to 0.875 steps in eighths, 4.3 steps and -7.9 steps. It prints the
worst trimmed offset, which the project's row ``search_model_trimmed`` holds within 1.5 mV at
all four corners.

These figures come from one run of the bench at the four corners on the extracted core
(``signoff sim`` with ``-j 2``, as ``make model-search-steps`` runs it):

.. list-table::
   :header-rows: 1

   * - corner
     - mean step, mV
     - smaller end of the range, mV
     - searches
     - worst trimmed offset, mV
   * - typical
     - 1.161
     - 35.90
     - 11,746
     - 1.164
   * - slow_hot
     - 1.272
     - 39.31
     - 11,726
     - 1.294
   * - slow_cold
     - 1.246
     - 38.56
     - 11,746
     - 1.257
   * - fast_cold
     - 1.055
     - 32.63
     - 11,738
     - 1.058

The four corners took 179 CPU-s, and the bench alone at typical 48 CPU-s under
``/usr/bin/time``, most of it in ngspice. Its planted fault, one unit capacitor left out of
bit 2 on the side stepped for negative codes (``tests/faults/trimdac_unit_missing.patch``),
brought that bit's negative step to 3.49 mV and the worst trimmed offset at typical to 2.306 mV,
with 243 of 11,578 searches above 1.5 mV.

Long model search
-----------------

``make model-search-steps`` runs the ``search_model`` bench at the four corners into
``SEARCH_STEPS`` (``build/model_search`` by default), and ``make model-search`` then runs the
search over ``SEARCH_INSTANCES`` drawn instances (10,000 by default) at each corner's steps. It
stops with the path of the first parameter file that is missing.

The amplifier and comparator offsets are drawn from zero-mean normal distributions, one fixed
seed a corner. Their sigmas are the rms of the 8 fixed-seed samples in the clean-clone CI run of
b3bdf97: the offset bench's untrimmed offset at each corner (1.08 to 1.14 mV) and the
comparator_offset bench's half split at typical (4.07 mV). Eight samples fix a sigma only to
about 25%.

``make model-search`` on the parameter files of the run above gave (20 CPU-s in all):

.. list-table::
   :header-rows: 1

   * - corner
     - instances
     - median, mV
     - 90%, mV
     - 99%, mV
     - 99.9%, mV
     - worst, mV
     - above 1.5 mV
   * - typical
     - 10,000
     - 0.351
     - 0.813
     - 1.059
     - 1.118
     - 1.161
     - 0
   * - slow_hot
     - 10,000
     - 0.388
     - 0.888
     - 1.143
     - 1.229
     - 1.251
     - 0
   * - slow_cold
     - 10,000
     - 0.373
     - 0.868
     - 1.133
     - 1.210
     - 1.227
     - 0
   * - fast_cold
     - 10,000
     - 0.312
     - 0.730
     - 0.958
     - 1.024
     - 1.045
     - 0

The distribution follows the step at each corner. No instance is left above 1.5 mV, and the
worst stays below the grid's worst at the same corner.
