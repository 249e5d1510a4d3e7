# rocksteady_sampler

rocksteady_sampler is a microwatt, fully differential, bootstrapped sample-and-hold hard macro on
IHP SG13G2 (sg13_lv devices, cap_cmim capacitors). It samples a 1.1 Vpp differential input at
1 MS/s onto 1 pF per side and holds it on 1 pF loads for the SAR digitiser of an accelerator die's
droop and thermal monitors. Dozens run on one die, so the macro is held to 140 uW and aims at
80 uW, and no thin-oxide device may see more than its supply while the switch gates ride to
Vin + VDD. A 6-bit signed trim array at the virtual grounds, set on the tester by a comparator
and a small search engine, removes the amplifier offset.

```
          bias ── VTOP, VCM, VTRH, mirror gates
           │
 inp ─[bootswitch]─┬─ Cs 1 pF ─┬─ vgp ─┐                 ┌─ outp ─ 1 pF
                   └─ φ2 sw ── fbp ─────│── OTA (2-stage) ─┤
 inn ─[bootswitch]─┬─ Cs 1 pF ─┬─ vgn ─┘   + SC CMFB     └─ outn ─ 1 pF
                   └─ φ2 sw ── fbn      φ1e to VTOP
                          [trimdac] ← trim[5:0]      outp/outn ─[swap]─[comparator]─ cmp
 clk ─[nocg]─ φ1, φ1e, φ2, strobe                       trim_search (RTL) ← cmp, start
```

## Results

The figures below come from one `.ci/run` in a clean clone of commit a41d98f with an empty HOME
(2026-12-26), read from `build/signoff/sampler/spec/values.csv`, with the rows of
`signoff/sampler.toml` under their names. The whole-circuit rows, the amplifier's loop, noise
and ring-down rows and the `_drawn` switch rows simulate the flat Magic extraction of the drawn
core, with the blocks around it from their SPICE netlists, although `signoff run` labels those
figures "on the schematic" (listed in `signoff/pending`). The other block rows and `cm_phase_margin`
run from the SPICE netlists. The netlist column says which, row by row.
"Worst" is the worst over the corners, samples and sweep points at which the row runs, and "at"
names where. Rows with `fast=1` are the 2 MS/s runs of the loop benches.

That run ended in `SIGNOFF PASS` for `signoff/core.toml` and for `signoff/sampler.toml`: every
row is met, and all four planted faults are caught. The stretch rows read 102.1 dB
(`sfdr_typical_stretch`) and 78.76 uW (`power_stretch`) on the extracted core, both met. The run
of 0d27d8a, whose netlists are the same (a41d98f changes comments and documents only), gave the
same figures in every row.

| row | limit | worst | at | netlist | status |
|---|---|---|---|---|---|
| `function_typical` | at most 2 mV | 0.51 mV | typical | extracted | met |
| `function` | at most 2 mV | 0.6972 mV | slow_hot | extracted | met |
| `sfdr` | at least 66 dB | 92.78 dB | slow_hot | extracted | met |
| `settling` | at most 0.3 mV | 0.0362 mV | slow_cold | extracted | met |
| `offset_trimmed` | at most 1.5 mV | 0.9066 mV | slow_hot sample 8 | extracted | met |
| `trim_step` | at least 0.75, at most 1.5 mV | 1.273 mV | slow_hot | extracted | met |
| `trim_range` | at least 31 mV | 32.14 mV | fast_cold vdd=1.08 | extracted | met |
| `noise` | at most 180 uV | 169.5 uV | typical temp=100 | extracted | met |
| `overstress` | at most 80 mV | 72.18 mV | fast_cold | extracted | met |
| `forward_bias` | at most 300 mV | 223.5 mV | slow_cold | extracted | met |
| `phase_margin` | at least 55 deg | 67.59 deg | fast_cold | extracted | met |
| `cm_phase_margin` | at least 45 deg | 90.07 deg | slow_cold | schematic | met |
| `startup` | at most 20 us | 9.980 us | slow_hot | extracted | met |
| `power` | at most 140 uW | 78.76 uW | typical | extracted | met |
| `model_agreement` | at most 0.5 mV | 0.0364 mV | typical | model and extracted | met |
| `search_bench` | at most 0 | 0 | typical | model and RTL | met |
| `search_residual` | at most 1 LSB | 1.000 LSB | typical | model and RTL | met |
| `search_reset` | at most 0 | 0 | typical | RTL | met |
| `search_setup_slow` | at least 0 ns | 0.779 ns | typical | routed RTL | met |
| `search_hold_slow` | at least 0 ns | 0.392 ns | typical | routed RTL | met |
| `search_setup_fast` | at least 0 ns | 1.374 ns | typical | routed RTL | met |
| `search_hold_fast` | at least 0 ns | 0.136 ns | typical | routed RTL | met |
| `search_route` | at most 0 | 0 | typical | routed RTL | met |
| `function_common_mode` | at most 2 mV | 0.7869 mV | slow_cold vcm_shift=-0.05 | extracted | met |
| `input_switch_resistance` | at most 180 ohm | 107.3 ohm | slow_cold vin=0.88 | schematic | met |
| `input_switch_boost` | at least 0.8 | 0.9467 | fast_cold vin=0.88 | schematic | met |
| `feedback_switch_resistance` | at most 8000 ohm | 4,236 ohm | slow_cold level=0.5 | schematic | met |
| `clock_phi1e_lead` | at least 1 ns | 1.331 ns | fast_cold | schematic | met |
| `clock_track_to_hold_gap` | at least 1 ns | 1.526 ns | fast_cold | schematic | met |
| `clock_hold_to_track_gap` | at least 1 ns | 1.517 ns | fast_cold | schematic | met |
| `clock_strobe_lead` | at least 5 ns | 7.029 ns | fast_cold | schematic | met |
| `clock_hold_width` | at least 480 ns | 504.0 ns | fast_cold | schematic | met |
| `comparator_decision` | at most 5 ns | 3.522 ns | slow_cold | schematic | met |
| `comparator_errors` | at most 0 | 0 | typical | schematic | met |
| `comparator_swapped_offset` | at most 15 mV | 8.506 mV | typical sample 3 | schematic | met |
| `trim_reference_supply` | at most 3 % | 2.407 % | slow_cold | schematic | met |
| `settling_trim_codes` | at most 0.3 mV | 0.0457 mV | slow_cold | extracted | met |
| `offset_trimmed_low_supply` | at most 1.5 mV | 0.7117 mV | typical sample 4 | extracted | met |
| `offset_trimmed_high_supply` | at most 1.5 mV | 0.8452 mV | typical sample 4 | extracted | met |
| `overstress_square` | at most 80 mV | 71.44 mV | fast_cold | extracted | met |
| `overstress_turnoff` | at most 80 mV | 67.22 mV | fast_cold fine=1 | extracted | met |
| `forward_bias_square` | at most 300 mV | 223.2 mV | slow_cold | extracted | met |
| `overstress_first_hold` | at most 80 mV | 71.53 mV | fast_cold | extracted | met |
| `forward_bias_first_hold` | at most 300 mV | 223.2 mV | slow_cold | extracted | met |
| `overstress_first_hold_fast_hot` | at most 80 mV | 70.47 mV | fast_cold temp=100 | extracted | met |
| `forward_bias_first_hold_fast_hot` | at most 300 mV | 147.5 mV | fast_cold temp=100 | extracted | met |
| `overstress_first_hold_slow_high` | at most 80 mV | 63.60 mV | slow_cold vdd=1.32 | extracted | met |
| `forward_bias_first_hold_slow_high` | at most 300 mV | 227.5 mV | slow_cold vdd=1.32 | extracted | met |
| `phase_margin_ringdown` | at least 55 deg | 65.69 deg | fast_cold | extracted | met |
| `input_switch_resistance_drawn` | at most 180 ohm | 135.9 ohm | slow_cold vin=0.88 | extracted | met |
| `input_switch_boost_drawn` | at least 0.8 | 0.8739 | fast_cold vin=0.88 | extracted | met |
| `search_model_trimmed` | at most 1.5 mV | 1.273 mV | slow_hot | model at extracted steps | met |
| `sfdr_2ms` | at least 66 dB | 74.29 dB | slow_cold | extracted | met |
| `settling_2ms` | at most 0.3 mV | 0.2053 mV | slow_hot | extracted | met |
| `function_2ms` | at most 2 mV | 1.025 mV | slow_hot | extracted | met |
| `power_2ms` | at most 140 uW | 136.0 uW | typical | extracted | met |
| `track_reset_2ms` | at most 1 mV | 0.008441 mV | slow_cold | extracted | met |
| `track_reset_inner_2ms` | at most 1 mV | 0.002444 mV | slow_cold | extracted | met |
| `overstress_square_2ms` | at most 80 mV | 70.47 mV | fast_cold | extracted | met |
| `forward_bias_square_2ms` | at most 300 mV | 137.2 mV | fast_cold | extracted | met |
| `phase_margin_2ms` | at least 55 deg | 63.47 deg | fast_cold fast=1 | extracted | met |
| `phase_margin_ringdown_2ms` | at least 55 deg | 60.24 deg | slow_cold fast=1 | extracted | met |
| `cm_phase_margin_2ms` | at least 45 deg | 87.04 deg | slow_cold fast=1 | schematic | met |
| `noise_2ms` | at most 180 uV | 171.6 uV | typical fast=1 temp=100 | extracted | met |

In that run the drawn core alone (`signoff/core.toml`) passes DRC with the kit's deck, LVS (173
devices, 23 ports), extraction, the loop bench on the extraction (67.6 to 72.7 deg) and our own LU.b and wide-metal spacing
measurements with no violation, and its planted layout fault is caught.

All four planted faults were caught in the run of a41d98f: the pass gate's PMOS body at VDD
(by the feedback switch resistance), the bootstrapped switch's follower wired to the wrong plate
in the layout script (by LVS), a search that reads the comparator without undoing the swap (by
the search bench's errors), and one unit capacitor left out of bit 2 of the trim array (by the
search around the model at the extracted steps).

## The drawn core

![Sampling core](doc/core_layout.png)

`layout/core.tcl` draws the sampling core in Magic from the kit's device generators: both
bootstrapped switches, the bottom-plate switches, the feedback switches, the track-reset NMOS
switches and output shorts, the 6 x 7 Cs array (four units a side per row, rows p, n, dummy, n, p,
inside a dummy ring), the amplifier and its CMFB. Every device sits in its own substrate or well
ring, the input pair and its loads are in ABBA order, and the wiring is typed into the script as
Metal2 drops to Metal3 channel tracks. The two nets of each differential pair (the outputs, the
first-stage outputs, the PMOS output gates and the null-side plates of Cc) share a pair of
neighbouring tracks of equal length with vss on either side, and their columns stand mirrored
about the outputs, so that the load gates and the CMFB reference see both sides alike.
`make layout` writes `build/layout/core.gds` (214 x 400 um, 85,584 um2 by the sign-off's
figure in the a41d98f run), and `layout/rhigh_layers.py` adds the rhigh and rppd marking layers that Magic leaves out.
`make layout-plot` remakes the committed plot `doc/core_layout.png` with `layout/plot_core.py`.

`signoff/core.toml` holds the core alone: the kit's DRC deck, LVS by Magic and netgen, a
capacitance-only extraction, the loop bench on the extraction, and our own measurement of two
kit rules. In `signoff/sampler.toml` the core is a leaf with its layout, so every deck that
includes it simulates its extraction. The blocks around it (bias, clock generator, trim array,
comparator) are simulated from their SPICE netlists, with estimated wire loads.

`scripts/layout_rules.py` measures LU.b (every part of an N+ area outside a well within 20 um of
a substrate tie) and the wide-metal spacing rules (Metal1, Metal2 to Metal5, the 10 um rule and
TopMetal2) on a GDS with KLayout's Python module. It prints its violations and the worst tie
distance as figures, and fails on a missing file, cell or netlist. `tests/test_layout_rules.py`
draws its own small layouts on both sides of every limit.

## Using it

The pins, the interface requirements (VCM = VDD/2, input common mode within VCM +- 50 mV) and the
trim procedure are in `doc/datasheet.rst`. The design review is in `doc/design_review.rst`,
every design failure met so far, with its cause and fix, in `doc/failures.rst`, and the runs at
the corners beyond the signed-off four in `doc/crossings.rst`.

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block. `trimdac.spice` is typed out by `scripts/trimdac.tcl` |
| `benches/` | ngspice decks named as the figures of the specification; `benches/blocks/` holds block runs, `benches/fast/` the 2 MS/s decks and `benches/model/` the model bench's block runs |
| `rtl/` | trim search logic, its self-checking testbench around the model, reset test and cosimulation wrapper |
| `layout/` | `core.tcl` (the drawn core in Magic), `rhigh_layers.py`, `plot_core.py` (the committed plot) |
| `scripts/` | `spectrum.py` (SFDR of a held record), `stress.py` (device voltages from a raw file), `layout_rules.py` (LU.b and wide-metal spacing on a GDS), `trimdac.tcl`, `plot_curves.py` (the datasheet's plots), `model_bench.tcl` and `search_model.tcl` (the model's command benches), `model_records.tcl` and `record_spectrum.py` (the long model records) |
| `flow/` | the trim search through the kit's OpenROAD flow, its constraints and timing script |
| `model/` | the timed real-number model (`sampler_model.sv`), its own testbench, its record testbenches (`tb_model_record.sv`, `tb_model_coherent.sv`) and the search over offsets (`tb_search_offsets.sv`); `scripts/model_bench.tcl` characterises it at each corner and holds it to the transistors |
| `signoff/` | `sampler.toml` (the macro, with the copy of the locked limits), `core.toml` (the drawn core alone), and the pending list |
| `tests/` | pytest on the measurement scripts; `tests/faults/` holds the planted faults |

## Checking it

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, Magic with the IHP SG13G2 PDK, Icarus Verilog, OpenROAD with Yosys and the
OpenROAD flow scripts in `$FLOW_HOME`, Tcl and Python 3 with numpy, pytest and KLayout's Python
module (`klayout`, installed from PyPI by `.ci/run` where it is missing). The
sign-off is only what `signoff run` prints: only a last line of `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, each with its reason.

Run the main bench (the whole circuit over eight DC levels) at the typical corner:

    make typical

Pass the tests (pytest on the measurement scripts, the generated netlist check, the layout, then
`signoff run` on every configuration in `signoff/`), as CI does:

    make check

`make crossings` runs the shortest bench of every block at the four crossings of
`benches/crossings.toml` (not part of CI). `make curves` runs the sfdr, settling, trim and noise
benches once at the corners that the datasheet's plots name and remakes `doc/curve_*.png` with
`scripts/plot_curves.py` (not part of CI, needs matplotlib). `make model-parameters`,
`make model-spectrum` and `make model-2ms` run the model's long records, and
`make model-search-steps` and `make model-search` the trim search over 10,000 drawn model
instances a corner (not part of CI, recorded in `doc/model_records.rst` and
`doc/model_search.rst`). `make offset-samples` runs the offset bench on sixteen mismatch samples
at every corner (not part of CI, recorded in `doc/offset_samples.rst`).

## Trim search logic

`rtl/trim_search.sv` has a self-checking testbench around the real-number model, with the
typical parameters of `tests/cases/search_params.txt` (`make search-bench`), a reset test in Icarus
that fails on any unknown output (`make search-reset`), and one script through the kit's stock
OpenROAD flow (`make search-flow`, which is `tclsh flow/search_flow.tcl build/flow`). The script
runs the flow's `make finish` with `flow/config.mk` in its run folder, then times the routed
design at the slow (1.08 V, 125 C) and the fast (1.32 V, -40 C) Liberty corner of the standard
cells, one OpenROAD session each. Each session reads the flow's extracted parasitics and
`flow/constraint.sdc`, whose 500 ns clock is the 2 MS/s mode, applies a 5% derate (0.95 early,
1.05 late) and prints the worst setup and hold slack. The flow repairs at both corners itself,
with a 0.1 ns hold margin and at most 8 sinks on each clock buffer. The routing figure is the
detailed router's final violation count, checked against its DRC report, plus the nets that the
final antenna check flags. A failed step, a missing report or an unreadable line stops the
script with an error, and no figure is printed. The outputs must settle within 2 ns of the
rising clk edge, where the trim array takes its step, and that path sets the setup slack.

## Run time

`bash .ci/run` on a clean clone of commit a41d98f, with an empty HOME, exited 0 with
`SIGNOFF PASS` for the core and for `signoff/sampler.toml`. It took 18,717 CPU-seconds of user
time (`/usr/bin/time`) and 44 min 18 s of wall time on the 8 cores of this machine, with nothing
else running. That is over the 12,000 CPU-seconds budgeted with both rates, and on a 2-core
machine it would take about 160 minutes, past the 120 minutes of CI. It stands in
`signoff/pending` as `ci_cpu`.

The benches did not become slower, the machine did. The run of c36eb11 took 10,563 CPU-s, that of
0d27d8a, with the netlists of a41d98f, 20,045 CPU-s, and the run of 4a1fd92, whose benches differ
from those of c36eb11 only by the six `stress_start` runs (198 s), took 17,233 CPU-s. Run side by
side on the same machine, the netlists of 0fc8472 (before the input switch was mended) and of
0d27d8a took 406 and 437 CPU-s for `sfdr` at typical and 425 and 397 CPU-s for two `offset` samples
at typical. In the run of c36eb11 those benches took about 245 s a run and 97 s a sample. Benches
that hold none of the changed blocks slowed as well, `comparator_offset` from 151 to 221 s and
`search_flow` from 107 to 159 s in the run of a41d98f. The time spread widely between runs before
too (11,951 CPU-s for 6610f1c and 13,259 for 627198a, with the same benches as c36eb11). The
changes that brought the time down then are in `doc/failures.rst` ("CI over its CPU budget").

Every ngspice run is one thread, so the time of each bench is the sum of its runs' times. The
table reads them from the file times of the run folders of the a41d98f run (wall time of each
run under the full 8-core load, 18,722 s in all), which is why it does not add up to the user
time exactly.

| bench | runs | seconds |
|---|---|---|
| offset (4 corners, 8 samples, cosimulated search, reltol 2e-3) | 32 | 5,465 |
| model (typical, slow_hot, slow_cold) | 3 | 2,194 |
| sfdr (70 us of transient) | 4 | 1,756 |
| sfdr_2ms | 4 | 1,828 |
| stress (sine, cosimulated search, and the 100 ps turn-off run at fast_cold) | 5 | 1,608 |
| function (3 input common modes) | 12 | 719 |
| stress_square | 4 | 755 |
| startup | 4 | 558 |
| settling (codes 0, +31 and -31 in one run) | 4 | 461 |
| settling_2ms | 4 | 591 |
| search_model (trim steps and the search around the model) | 4 | 370 |
| trim (also at 1.08 V) | 8 | 307 |
| function_2ms | 4 | 260 |
| power_2ms | 1 | 175 |
| stress_square_2ms (fast_cold) | 1 | 166 |
| comparator_offset (8 samples) | 8 | 221 |
| stress_start (4 corners and 2 crossings, 3.6 us each) | 6 | 231 |
| power | 1 | 132 |
| search_flow (OpenROAD flow) | 1 | 159 |
| ringdown (both rates) | 8 | 90 |
| comparator_decide | 4 | 58 |
| switch_drawn | 5 | 58 |
| nocg_timing | 4 | 47 |
| loop (both rates) | 8 | 42 |
| bootswitch_ron | 5 | 25 |
| noise (both rates) | 4 | 14 |
| search_bench | 1 | 11 |
| cmloop (both rates) | 8 | 8 |
| passgate_ron | 9 | 2 |
| vtrh_supply | 4 | 1 |
| search_reset | 1 | 0 |
| planted faults (their runs' folders) | 3 | 408 |

