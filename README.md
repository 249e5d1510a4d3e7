# rocksteady_sampler

rocksteady_sampler is a microwatt, fully differential, bootstrapped sample-and-hold hard macro on
IHP SG13G2 (sg13_lv devices, cap_cmim capacitors). It samples a 1.1 Vpp differential input at
1 MS/s onto 1 pF per side and holds it on 1 pF loads for the SAR digitiser of an accelerator die's
droop and thermal monitors. Dozens run on one die, so the macro is held to 140 uW and aims at
80 uW, and no thin-oxide device may see more than its supply while the switch gates ride to
Vin + VDD. A 6-bit
signed trim array at the virtual grounds, set on the tester by a comparator and a small search
engine, removes the amplifier offset.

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

RESULTS_TABLE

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

Whole-circuit transient on the schematic costs about 4.6 CPU-seconds per simulated microsecond at
the typical corner. That was measured with `/usr/bin/time` around
`signoff sim signoff/sampler.toml function --corner typical`: three runs of 14 us (the typical
point and both ends of the input common-mode range) took 195 CPU-seconds. One `signoff run`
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

That is about 1,500 us, or some 6,900 CPU-seconds, inside the 14,400 CPU-seconds of the plan.
CI_TIME
