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

All figures below come from one `signoff run signoff/sampler.toml` in a clean clone of commit
6a3a5b0 through `.ci/run` (2026-12-24), copied from its `spec/table.md`. Every transistor figure is
from the schematic with estimated wire loads: the core is not drawn yet, so the rows that the
specification holds on the extracted core (sfdr, settling, phase margin) are schematic figures
here. "Worst" is the worst over the four corners (and samples or sweep points) at which the row
runs.

| row | limit | worst | at | status |
|---|---|---|---|---|
| function error, typical | at most 2 mV | 1.22 mV | typical | met, schematic |
| function error, every corner | at most 2 mV | 1.57 mV | slow_hot | met, schematic |
| function error, input common mode VCM +- 50 mV | at most 2 mV | 1.65 mV | slow_hot, +50 mV | met, schematic |
| SFDR, 484.375 kHz full scale, 64 samples | at least 66 dB | 89.3 dB | slow_cold | met, schematic |
| SFDR at typical (stretch) | at least 72 dB | 91.9 dB | typical | met, schematic |
| settling, full-scale step, 450 ns | at most 0.3 mV | 0.0027 mV | slow_hot | met, schematic |
| offset after trim, 8 mismatch samples | at most 1.5 mV | 1.01 mV | typical, sample 3 | met, schematic |
| offset before trim (reported) | none | 3.59 mV largest | | measured, schematic |
| trim step | 0.75 to 1.5 mV | 1.06 to 1.31 mV | slow_cold, fast_cold | met, schematic |
| trim range at 1.08 V | at least 31 mV | 32.7 mV | slow_cold | met, schematic |
| held-output noise at 100 C (estimate) | at most 180 uV | 251 uV | typical | **missed**, schematic, pending |
| overstress over the supply | at most 80 mV | 70.0 mV | fast_cold | met, schematic |
| junction forward bias | at most 300 mV | 234 mV | slow_cold | met, schematic |
| differential phase margin in hold | at least 55 deg | 67.4 deg | slow_hot | met, schematic |
| common-mode phase margin in hold | at least 45 deg | 100.9 deg | slow_cold | met, schematic |
| start-up from a 1 us supply ramp | at most 20 us | 6.98 us | slow_hot | met, schematic |
| supply power at 1.2 V, search idle | at most 140 uW (stretch 80 uW) | 62.8 uW | typical | met, schematic |
| input switch resistance, 0.2 to 0.88 V | at most 180 ohm | 174 ohm | slow_cold, 0.88 V | met, schematic |
| input switch boost ratio | at least 0.8 | 0.871 | fast_cold, 0.88 V | met, schematic |
| feedback switch resistance, output range | at most 8 kohm | 4.24 kohm | slow_cold, 0.5 V | met, schematic |
| trim search bench errors | 0 | 0 | Icarus | met |
| trim search residual | at most 1 LSB | 0.75 LSB | Icarus | met |
| trim search reset, unknown outputs | 0 | 0 | Icarus | met |
| model agreement | at most 0.5 mV | | | not built, pending |
| trim search flow, slack and routing | no negative slack, no violation | | | not built, pending |

The open items, each with its reason, are in `signoff/pending`.

## Using it

The pins, the interface requirements (VCM = VDD/2, input common mode within VCM +- 50 mV) and the
trim procedure are in `doc/datasheet.rst`. The design review is in `doc/design_review.rst`, and
every design failure met so far, with its cause and fix, in `doc/failures.rst`.

| path | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit a block. `trimdac.spice` is typed out by `scripts/trimdac.tcl` |
| `benches/` | ngspice decks named as the figures of the specification; `benches/blocks/` holds block runs |
| `rtl/` | trim search logic, its self-checking testbench, reset test and cosimulation wrapper |
| `scripts/` | `spectrum.py` (SFDR of a held record), `stress.py` (device voltages from a raw file) |
| `signoff/` | sign-off configuration, the copy of the locked limits, and the pending list |

## Checking it

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice 45, Icarus Verilog, Tcl and Python 3 with numpy and pytest. The sign-off is only what
`signoff run` prints: only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on `signoff/pending`, each with its reason.

Run the main bench (the whole circuit over eight DC levels) at the typical corner:

    make typical

Pass the tests (pytest on the measurement scripts, the generated netlist check, then
`signoff run` on every configuration in `signoff/`), as CI does:

    make check

## Run time

Whole-circuit transient on the schematic costs about 4.2 CPU-seconds per simulated microsecond at
the typical corner. That was measured at commit 5fc9b56 with `/usr/bin/time` around
`signoff sim signoff/sampler.toml function --corner typical`: three runs of 14 us (the typical
point and both ends of the input common-mode range) took 177 CPU-seconds. One `signoff run`
simulates these microseconds of whole circuit:

| bench | runs | us a run | us in all |
|---|---|---|---|
| function | 12 (4 corners, 3 input common modes) | 14 | 168 |
| sfdr | 4 | 70 | 280 |
| settling | 4 | 11 | 44 |
| offset | 32 (4 corners, 8 mismatch samples) | 22 | 707 |
| trim | 8 (4 corners, also at 1.08 V) | 11 | 88 |
| stress | 4 | 19 | 76 |
| startup | 4 | 30 | 120 |
| power | 1 | 14.5 | 14.5 |

That is about 1,500 us, or some 6,300 CPU-seconds at that rate, inside the 14,400 CPU-seconds of
the plan.
`.ci/run` on a clean clone of commit 6a3a5b0, with an empty HOME, took 1,203 s of wall time on the
8 cores of this machine, the sign-off run 1,197 s of it.
