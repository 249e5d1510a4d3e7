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

All figures below come from one `.ci/run` in a clean clone of commit 9d9a4dc with an empty HOME
(2026-12-25), copied from `build/signoff/sampler/spec/values.csv`,
`build/signoff/core/spec/table.md` and the model bench's run logs. It ended in `SIGNOFF PASS`
for `signoff/core.toml` and `SIGNOFF OPEN` for `signoff/sampler.toml`, where the three 2 MS/s
rows failed and stand in `signoff/pending`. The netlist column says what was simulated.
"Extracted" means that the deck includes the drawn core, which ran as its flat Magic extraction
(the run folders' `cells.spice` hold it), while the blocks around it ran from their SPICE
netlists. Note that `signoff run` labels every transistor figure of `sampler.toml` "on the
schematic"; that label is listed in `signoff/pending`. "Worst" is the worst over the corners and
the samples or sweep points at which the row runs. Per-corner figures are in the datasheet.

| row | limit | worst | at | netlist | status |
|---|---|---|---|---|---|
| function error, typical | at most 2 mV | 0.141 mV | typical | extracted | met |
| function error, every corner | at most 2 mV | 0.284 mV | slow_hot | extracted | met |
| function error, input common mode VCM +- 50 mV | at most 2 mV | 0.431 mV | slow_hot, +50 mV | extracted | met |
| SFDR, 484.375 kHz full scale, 64 samples | at least 66 dB | 86.7 dB | slow_hot | extracted | met |
| SFDR at typical (stretch) | at least 72 dB | 89.4 dB | typical | extracted | met |
| settling, 0.6 V step, 450 ns | at most 0.3 mV | 0.077 mV | slow_cold | extracted | met |
| settling at codes +31 and -31 | at most 0.3 mV | 0.107 mV | slow_cold, +31 | extracted | met |
| offset after trim, 8 mismatch samples | at most 1.5 mV | 0.763 mV | typical, sample 6 | extracted | met |
| offset before trim (reported) | none | 1.64 mV largest | slow_hot, sample 8 | extracted | measured |
| offset trimmed at 1.2 V, held at 1.08 V | at most 1.5 mV | 1.116 mV | typical, sample 6 | extracted | met |
| offset trimmed at 1.2 V, held at 1.32 V | at most 1.5 mV | 0.691 mV | typical, sample 3 | extracted | met |
| trim step | 0.75 to 1.5 mV | 1.055 to 1.272 mV | | extracted | met |
| trim range at 1.08 V | at least 31 mV | 31.66 mV | fast_cold | extracted | met |
| VTRH change over the supply range | at most 3 % | 2.41 % | slow_cold | schematic | met |
| held-output noise at 100 C (estimate) | at most 180 uV | 172.7 uV | typical | extracted | met |
| overstress over the supply, sine | at most 80 mV | 66.8 mV | slow_cold | extracted | met |
| overstress over the supply, square wave | at most 80 mV | 65.5 mV | fast_cold | extracted | met |
| junction forward bias, sine | at most 300 mV | 220 mV | fast_cold | extracted | met |
| junction forward bias, square wave | at most 300 mV | 233 mV | fast_cold | extracted | met |
| differential phase margin in hold | at least 55 deg | 78.6 deg | slow_hot | extracted | met |
| ring-down phase margin | at least 55 deg | 72.3 deg | slow_hot | extracted | met |
| common-mode phase margin in hold | at least 45 deg | 86.6 deg | fast_cold | schematic | met |
| start-up from a 1 us supply ramp | at most 20 us | 7.98 us | slow_hot, slow_cold | extracted | met |
| supply power at 1.2 V, search idle | at most 140 uW (stretch 80 uW) | 122.7 uW | typical | extracted | met, stretch missed |
| input switch resistance, 0.2 to 0.88 V | at most 180 ohm | 105 ohm | slow_cold, 0.88 V | schematic | met |
| input switch resistance in the drawn core | at most 180 ohm | 131 ohm | slow_cold, 0.88 V | extracted | met |
| input switch boost ratio | at least 0.8 | 0.954 | fast_cold, 0.88 V | schematic | met |
| input switch boost ratio in the drawn core | at least 0.8 | 0.884 | fast_cold, 0.88 V | extracted | met |
| feedback switch resistance, output range | at most 8 kohm | 4.24 kohm | slow_cold, 0.5 V | schematic | met |
| phi1e ahead of phi1 | at least 1 ns | 1.33 ns | fast_cold | schematic | met |
| phase gaps (track to hold, hold to track) | at least 1 ns | 1.52 ns | fast_cold | schematic | met |
| strobe ahead of the end of phi2 | at least 5 ns | 7.02 ns | fast_cold | schematic | met |
| hold width | at least 480 ns | 504 ns | fast_cold | schematic | met |
| comparator decision for 0.1 mV | at most 5 ns | 3.42 ns | slow_cold | schematic | met |
| comparator offset reversed by the swap, 8 samples | at most 15 mV | 8.51 mV | typical, sample 3 | schematic | met |
| model against the transistors, 64-sample record, noise off | at most 0.5 mV rms | 0.054 mV | slow_cold | model and extracted | met |
| trim search bench errors | 0 | 0 | Icarus | model, typical parameters | met |
| trim search residual, off-grid sweep | at most 1 LSB | 1.000 LSB | Icarus | model, typical parameters | met |
| trim search around the model at each corner's extracted steps (project row) | at most 1.5 mV | 1.294 mV | slow_hot | model at extracted steps | met |
| trim search reset, unknown outputs | 0 | 0 | Icarus | RTL | met |
| trim search setup slack, slow / fast Liberty, 5% derate | at least 0 | 0.779 / 1.374 ns | routed | OpenROAD flow | met |
| trim search hold slack, slow / fast Liberty, 5% derate | at least 0 | 0.392 / 0.136 ns | routed | OpenROAD flow | met |
| trim search routing violations | 0 | 0 | routed | OpenROAD flow | met |
| 2 MS/s SFDR, 968.75 kHz, 64 samples | at least 66 dB | 29.9 dB | slow_hot | extracted | **missed**, pending |
| 2 MS/s settling, 0.6 V step, 225 ns | at most 0.3 mV | 54.4 mV | slow_cold | extracted | **missed**, pending |
| 2 MS/s function error | at most 2 mV | 9.69 mV | slow_hot | extracted | **missed**, pending |
| 2 MS/s supply power at 1.2 V (reported) | none | 126.9 uW | typical | extracted | measured |
| core: DRC (kit deck), LVS, extraction | clean, match | clean, match | | drawn core | met |
| core: own LU.b and wide-metal spacing | 0 violations | 0 | | drawn core | met |

All four planted faults were caught: the pass gate's PMOS body at VDD (by the feedback switch
resistance), the bootstrapped switch's follower wired to the wrong plate in the layout script (by
LVS), a search that reads the comparator without undoing the swap (by the search bench's
errors), and one unit capacitor left out of bit 2 of the trim array (by the search around the
model at the extracted steps).

## The drawn core

![Sampling core](doc/core_layout.png)

`layout/core.tcl` draws the sampling core in Magic from the kit's device generators: both
bootstrapped switches, the bottom-plate switches, the feedback switches, the track-reset NMOS
switches and output shorts, the 6 x 6 Cs array (four units a side per row, rows p, n, n, p, with a
dummy ring), the amplifier and its CMFB. Every device sits in its own substrate or well ring, the
input pair and its loads are in ABBA order, and the wiring is typed into the script as Metal2
drops to Metal3 channel tracks. The two nets of each differential pair (the outputs, the
first-stage outputs and the PMOS output gates) share a pair of neighbouring tracks of equal
length with vss on either side, and their columns stand mirrored about the outputs, so that the
load gates and the CMFB reference see both sides alike. `make layout` writes
`build/layout/core.gds` (212 x 394 um, 83,409 um2 by the sign-off's figure), and
`layout/rhigh_layers.py` adds the rhigh and rppd marking layers that Magic leaves out.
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
`doc/model_search.rst`).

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

`.ci/run` on a clean clone of commit 9d9a4dc, with an empty HOME, took 10,336 CPU-seconds of user
time (`/usr/bin/time`) and 24 min 10 s of wall time on the 8 cores of this machine, within the
12,000 CPU-seconds budgeted with the model and 2 MS/s. On a 2-core machine that is about 86
minutes. A run of a785c82 (the model and search model benches share one run-folder check, no
figure changed) gave the same figures and verdicts in 10,671 CPU-seconds and 25 min 13 s.
Earlier clean-clone runs took 10,549 (19387a3, the same benches before the comparator
decision bench's stimulus was mended), 10,336 (d493524) and 10,970 CPU-seconds (3660829, with
another job on two cores). The last runs of the previous state took 15,038 (b3bdf97) and 16,343
CPU-seconds (4f0daf2); the solver settings and shorter runs that close the gap are compared
figure by figure in `doc/failures.rst`.

Every ngspice run is one thread, so the time of each bench is the sum of its runs' times. The
table reads them from the file times of the run folders of the 9d9a4dc run (wall time of each run
under the full 8-core load, 10,133 s in all), which is why it does not add up to the user time
exactly. The benches of the drawn core alone (every row but the model, the model search, the
flow and 2 MS/s) take about 6,940 s of it, within the 9,000 budgeted for them.

| bench | runs | seconds |
|---|---|---|
| offset (4 corners, 8 samples, cosimulated search) | 32 | 2,546 |
| model (typical, slow_hot, slow_cold; block runs and the 64-sample record) | 3 | 1,406 |
| sfdr (70 us of transient) | 4 | 1,118 |
| sfdr_2ms (38 us of transient) | 4 | 956 |
| stress (sine, cosimulated search) | 4 | 786 |
| settling (codes 0, +31, -31) | 12 | 693 |
| stress_square | 4 | 386 |
| function (3 input common modes) | 12 | 356 |
| settling_2ms | 4 | 295 |
| startup | 4 | 230 |
| trim (also at 1.08 V) | 8 | 197 |
| search_model (trim steps and the search around the model) | 4 | 192 |
| comparator_offset (8 samples) | 8 | 171 |
| function_2ms | 4 | 144 |
| nocg_timing | 4 | 131 |
| search_flow (OpenROAD flow) | 1 | 114 |
| power, power_2ms | 2 | 167 |
| ringdown | 4 | 99 |
| comparator_decide | 4 | 54 |
| switch_drawn | 5 | 43 |
| bootswitch_ron, passgate_ron, loop, cmloop, noise, vtrh_supply, search_bench, search_reset | 30 | 49 |
| planted faults (the search_model rerun at four corners, the others) | 3 | 89 |
