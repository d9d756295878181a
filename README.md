# dowel-ladder

dowel-ladder is an 8-bit, 1 MS/s two-step (subranging) ADC for SKY130 that trims its own
comparator offsets at power-up. It is the shared converter of a wearable vital-signs hub and
runs from 1.71 to 1.89 V over -20 to 85 C, with the clock and the ladder references (0.75 V
and 1.55 V, so 1 LSB is 3.125 mV) from outside.

A CMOS transmission-gate track-and-hold samples the input onto a 10 pF MIM capacitor at the
falling clock edge. Fifteen coarse comparators on a res_high_po ladder of 16 segments pick
the segment, a floating 16-unit fine string is switched across it, and fifteen fine
comparators resolve the lower four bits at the rising edge. Every comparator is an
nfet_01v8_lvt preamplifier with a signed 5-bit current trim in its load and a StrongARM
latch. After reset a SystemVerilog sequencer ties each comparator's inputs to its own
reference and searches all thirty trim words at once.

```
 vin -1k-> th --vhold--+-------------> 15 x comparator (coarse) --raw[14:0]--> coarse_enc --sel[15:0]--+
            ^          |                      ^ ref = t1..t15                (latches, bubble fix)     |
            |          +-------------> 15 x comparator (fine) ----raw[29:15]-> fine_enc                |
            |                                 ^ ref = f1..f15                    |                     |
 clk --> clkgen -- phases to th, comparators, encoders, outreg                   v                     |
                                                                              outreg --> d[7:0]        |
 vrefh -+- t16 +                                                                                        |
        |      ladder: 16 coarse segments -- 32 TG --> floating fine string f0..f16 <------------------+
 vrefl -+- t0  +                vin --precharge while tracking--> both ends of the fine string
 ibias --> bias --> tails and trim units of all 30 comparators
 raw[29:0] --> cal_seq (SystemVerilog) --> cal, trim[149:0], done
```

## Results

Every figure below is from the schematic (no layout is drawn yet). The whole-converter, comp and
ladder rows were made by the clean-clone CI run of commit 8f57729 (`bash .ci/run` with an empty
HOME, `signoff run signoff/adc.toml -j 8`, verdict SIGNOFF OPEN, 2026-12-23); the adc runs of that
CI gave the same codes and figures as the runs outside CI on the same deck. The 2 MS/s row comes
from `make fast` outside CI. Offsets are after trim. A row not met, and every part not built yet,
stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| offset_residual | at most 1.2 mV | 0.67 | 1.08 | 0.52 | comp bench, 10 samples a corner |
| offset_residual_stretch | at most 0.6 mV | 0.67 | 1.08 | 0.52, not met (stretch) | comp bench |
| trim_range_pos / neg | at least 15 mV | | | 16.4 / 16.6 (worst) | comp bench |
| trim step | 1.0 to 1.25 mV (plan) | | 1.19 | 1.07 | comp bench, step_mv |
| ladder_switch | at most 1 % | 0.86 % | 0.95 % | 0.83 % | ladder bench |
| levels32_tt, levels32 | within 1 LSB | 1, 0 | 1, 0 | 1, 1 | adc bench, samples 1 and 2 |
| ripple16 | within 1 LSB | 1, 1 | 1, 1 | 1, 1 | adc bench, always upward, no margin |
| cal_cycles | at most 64 | 21.76 | 21.76 | 21.76 | adc bench |
| power | at most 1.1 mW | 0.361, 0.373 | 0.334, 0.345 | 0.394, 0.407 | adc bench, 1 MS/s, all supplies |
| levels32_2msps (stretch) | within 1 LSB | 1, 1 | not run | not run | `make fast`, outside CI |
| fine-tap settling at 440 ns | 0.31 mV (plan) | 0.46 mV | 0.86 mV | 0.35 mV | ladder bench, not met |
| coarse-tap kick at the decision | | 0.16 mV | 0.04 mV | 14.2 mV | ladder bench, open |

Calibration ends 21.8 cycles after reset release at every corner, with trim words from -13 to +8 over the six runs.
No two segments were ever selected together (overlap_ns 0), also in `make rearm`, which asserts
reset again in the middle of the search. At tt the rippled levels moved the mid fine tap f8 by
about 1 mV at the fine decision and vhold by 0.2 to 0.3 mV. The core holds 2479 MOSFETs (30
comparators of 38, 1266 in the logic cells, 68 in the ladder, 4 in the T/H and 1 in the bias).

## Simulation cost

| Run | Real time | Memory |
|---|---|---|
| comp bench, one sample | 25 to 35 s | 0.2 GB |
| ladder bench | 75 to 95 s | 0.9 GB |
| adc bench, locked run (76.7 us), one sample, in the CI run above (six at once on 8 cores), against 30 minutes | 25.5 to 28.0 minutes | 1.8 GB (peak, from /usr/bin/time on the same deck outside CI; CI does not record memory) |
| `make fast` (calibration and 32 levels at 2 MS/s, 44.6 us) | 23 minutes | not measured |
| `make rearm` (reset in the search, 37.7 us) | 14 minutes | not measured |
| `make setting-check` reference (calibration at xtrtol 1, reltol 1e-4) | 46 minutes | not measured |
| CI, clean clone, `signoff run -j 8` with the planted fault | 32.4 minutes | not measured |

The whole-converter deck starts from zero supplies, runs at `.options klu xtrtol=2 bypass=1`
with a 50 ns step cap, and takes about 45,000 time points. How it got there from 108 minutes,
and how the setting was checked against a tight reference, is in doc/simulation_cost.rst.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; adc_core.spice connects them (generated by tools/make_core.py) |
| rtl/cal_seq.sv | calibration sequencer |
| benches/ | ngspice decks: comp, ladder, th, logic, and the whole converter (adc.sp) |
| dowel/ | the adc bench driver and its measurements |
| layout/comparator.py | the comparator drawn with klayout.db (`make layout` writes build/gds/comparator.gds) |
| signoff/ | sign-off configurations (adc.toml for the converter, comp.toml for the drawn comparator), the locked limits and the open items (signoff/pending) |
| doc/ | design review, design failures and their fixes |
| tests/ | pytest tests of the measurement code, and planted faults in tests/faults/ |

## Tools

The project needs the machine's `signoff` command, which is the project's sign-off: only
`SIGNOFF PASS`, its last line, is signed off. `SIGNOFF OPEN` means that every failing item is
listed in signoff/pending. It also needs ngspice 45 (with d_cosim and Icarus), Icarus Verilog,
Magic and netgen (which signoff runs for DRC, extraction and LVS), the sky130A PDK under
`$PDK_ROOT`, and Python 3 with numpy, scipy, pytest and the klayout module. Every package
named in the specification is served, so no substitute is used.

Two commands do all the set-up:

```
make sim      # the whole converter at typical, with its codes and figures
make check    # the tests and the whole sign-off, as CI runs them
```

`make sim CORNER=ss_cold` runs another corner. `make fast`, `make rearm`,
`make setting-check` and `make -k crossings` run the 2 MS/s pass, the reset during
calibration, the check of the simulator setting and the block benches at crossed corners
(doc/crossings.rst), which are too long for CI. `.ci/run` installs what CI needs and calls
`make check`.
