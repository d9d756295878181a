# dowel-ladder

dowel-ladder is an 8-bit, 1 MS/s two-step (subranging) ADC for SKY130 that trims its own
comparator offsets at power-up. It is the shared converter of a wearable vital-signs hub and
runs from 1.71 to 1.89 V over -20 to 85 C, with the clock and the ladder references (0.75 V
and 1.55 V, so 1 LSB is 3.125 mV) from outside.

A CMOS transmission-gate track-and-hold samples the input onto a 10 pF MIM capacitor at the
falling clock edge. Its nfet sits in an isolated p-well on vrefl, and the switch is sized so that
its on-resistance, and with it the hold's lag behind a moving input, changes little over the
input range at the slow, cold corner. Fifteen coarse comparators on a res_high_po ladder of 16
segments pick the segment, a floating 16-unit fine string is switched across it (native nfets, joined by
pfets near vrefh), and fifteen fine comparators resolve the lower four bits at the rising edge. Every comparator is an
nfet_01v8_lvt preamplifier with a signed 5-bit current trim in its load and a StrongARM
latch. The trim units run from a trim reference that sets their current across res_high_po,
so the trim step holds over the corners. After reset a SystemVerilog sequencer ties each comparator's inputs to its own
reference and searches all thirty trim words at once.

```
 vin -1k-> th --vhold--+-------------> 15 x comparator (coarse) --raw[14:0]--> coarse_enc --sel[15:0]--+
            ^          |                      ^ ref = t1..t15                (latches, bubble fix)     |
            |          +-------------> 15 x comparator (fine) ----raw[29:15]-> fine_enc                |
            |                                 ^ ref = f1..f15                    |                     |
 clk --> clkgen -- phases to th, comparators, encoders, outreg                   v                     |
                                                                              outreg --> d[7:0]        |
 vrefh -+- t16 +                                                                                        |
        |      ladder: 16 coarse segments -- 32 sw --> floating fine string f0..f16 <------------------+
 vrefl -+- t0  +                vin --precharge while tracking--> both ends of the fine string
 ibias --> bias --> tails of all 30 comparators
 vrefh, vrefl --> trimref --ntrim--> trim units of all 30 comparators
 raw[29:0] --> cal_seq (SystemVerilog) --> cal, trim[149:0], done
```

## Results

The datasheet (doc/datasheet.rst) gives the pins, timing, conditions and every row at every
corner, with its curves.

The comparator, its bias diode and the trim reference are drawn (doc/comparator_layout.rst,
doc/trimref_layout.rst), and signoff/comp.toml judges them on the extracted netlists: DRC and
LVS pass, and every row but decide_time at ss_cold is met (SIGNOFF OPEN, the miss listed). The
whole converter still simulates the comparator's schematic, because the first drawing
misconverted in the adc run (doc/failures/layout.rst), so every adc, ladder and schematic comp
figure below is from the schematic. DNL, INL and SNDR are the behavioural model's (doc/model.rst) on parameters from
block simulations of the schematic at the same corner. The figures were made by the clean-clone
CI run of commit 8e1907a (`bash .ci/run` with an empty HOME, all three configurations at once,
8 cores, 2026-12-25) at the shared setting `trtol=2 xtrtol=2`. Offsets are after trim. A row
not met, and every part not built yet, stands in signoff/pending with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| offset_residual | at most 1.2 mV | 0.57 | 0.63 | 0.73 | comp bench, schematic, 10 samples a corner |
| offset_residual, drawn comparator | at most 1.2 mV | 0.67 | 0.38 | 0.77 | comp bench, extracted, signoff/comp.toml, 10 samples a corner |
| decide_time (own row) | at most 2.37 ns | 2.19 | 3.62, not met | 1.68 | comp bench, extracted, signoff/comp.toml |
| cal_conv_offset, cm_drift (own rows) | within 0.2 mV, at most 0.3 mV | 0.076, 0.20 | 0.051, 0.20 | 0.075, 0.15 | comp bench, extracted, ref on 16 kOhm |
| trim_step (own row) | 0.968 to 1.37 mV | 1.10 to 1.21 | 1.10 to 1.22 | 1.12 to 1.23 | comp bench, extracted |
| trimref_startup (own row) | at most 10 us | 5.85 | 6.40 | 5.44 | trim reference bench, extracted |
| trim_range_pos / neg | at least 15 mV | 16.7 / 16.9 | 16.8 / 17.0 | 17.2 / 17.2 | comp bench, schematic, least of 10 samples |
| ladder_switch | at most 1 % | 0.70 % | 0.65 % | 0.89 % | ladder bench, R_S from the first segment's own current |
| levels32_tt, levels32 | within 1 LSB | 0, 0 | 0, 0 | 0, 0 | adc bench, samples 1 and 2 |
| ripple16 | within 1 LSB | 0, 1 | 0, 0 | 1, 1 | adc bench |
| cal_cycles | at most 64 | 21.76, 21.76 | 21.76, 21.76 | 21.76, 21.76 | adc bench |
| power | at most 1.1 mW | 0.414, 0.417 | 0.388, 0.392 | 0.452, 0.449 | adc bench, 1 MS/s, all supplies |
| model_agreement | within 1 LSB | 0, 0 | 0, 0 | 0, 0 | adc bench: model against transistors on the 32 levels |
| dnl | at most 0.5 LSB | 0.62, not met | 0.60, not met | 0.65, not met | model bench, worst of 40 mismatch seeds |
| inl | at most 0.75 LSB | 0.46 | 0.46 | 0.59 | model bench, worst of 40 mismatch seeds |
| sndr | at least 46 dB | 47.45 | 46.76 | 47.73 | model bench, 97 kHz at 1 MS/s, least of 40 seeds, with the T/H's lag |
| seq_bench, seq_reset | no failure, no unknown output | 0, 0 | | | seq bench in Icarus, no analog corner |
| flow_setup, flow_hold, flow_routed | at least 0 ns, 0 ns, no violation | 147.2 ns, 0.294 ns, 0 | | | stock OpenROAD flow on sky130hd, worst of its slow and fast corners |
| levels32_2msps (stretch) | within 1 LSB | not run | not run | not run | `make fast`, outside CI (listed) |
| th_track (own row) | at most 0.3 mV | 0.036 mV | 0.061 mV | 0.040 mV | th bench with the ladder and thirty comparators as loads |
| th_distortion (own row) | at most 0.3 mV | 0.12 mV | 0.27 mV | 0.10 mV | th_sine bench: rms error beyond a fitted sine, 0.39 V at 97.6 kHz through 1 kOhm, same loads |
| ladder_kick (own row) | at most 1 mV | 0.033 mV | 0.089 mV | 0.232 mV | ladder bench |

The track-and-hold, ladder and comparator also carry rows of the project's own at the crossed
corners where they once failed, in signoff/frontend.toml (SIGNOFF PASS in the same CI run):
ladder_switch_crossed (0.74 % and 0.86 % at ss, 1.71 V, -20 C with typical and low passives),
ladder_leak (0.034 uA at ff, 1.71 V, 85 C, at most 0.3), ladder_kick_crossed (0.32 mV),
th_track_crossed (0.038 mV), the trim range at ss with low passives (at least 18.1 mV) and the
trim step at ff with high passives (1.01 to 1.13 mV), all over 10 samples where sampled. The
whole converter at ff, 1.71 V, 85 C and the block benches at the crossings are in
doc/crossings.rst.

The trim step is the unit current times 1/gm + Rs of the preamplifier. The trim reference
(cells/trimref.spice) sets the unit current from vrefh - vrefl across res_high_po, and a short
diode on its gate line cancels the rise of 1/gm with temperature, so the step holds within 1.10
to 1.23 mV at every corner and sample. The drawn comparator's decision at ss_cold is the one
row it misses: its output buffers and remaining latch wiring hold it at 3.45 to 3.62 ns
(doc/failures/layout.rst). The extracted comparator has 57 MOSFETs.

The same CI run caught all four planted faults: the swapped trim sign (trim_range_pos), the
short fine-string unit (sndr), the repeated majority term (seq_bench) and the crossed pair
gates of the drawn comparator (LVS).

## Simulation cost

| Run | Real time | Memory |
|---|---|---|
| comp bench, one sample, at 1 MHz throughout since commit d21c054 | about 75 to 120 s, by the load | 0.2 GB |
| adc bench, locked run, one sample, six at once on 8 cores in the CI run of 8e1907a, against 30 minutes | 66.4 to 72.5 minutes, not met; 58.0 to 63.8 CPU-minutes; calibration 29.9 to 32.2, 32 levels 23.2 to 24.1, ripple 11.4 to 16.2 minutes | 1.86 GB peak resident (its run_peak_gb) |
| the same in the CI run of f7f5db4 | 55.1 to 59.1 minutes, not met; 52.2 to 55.4 CPU-minutes; calibration 21 to 23, 32 levels 20 to 21, ripple 12.5 to 15.4 minutes | 1.86 GB peak resident (its run_peak_gb) |
| adc bench, locked run (76.7 us), one sample, six at once on 8 cores in the CI run of 4184806, against 30 minutes | 48.7 to 53.8 minutes, not met; 46.7 to 51.1 CPU-minutes (its run_cpu_minutes) | 1.83 GB peak resident (its run_peak_gb) |
| the same in the CI run of b95c723, with the lvt-switch ladder | 51.7 to 56.0 minutes; 50.9 to 54.3 CPU-minutes | 1.81 GB |
| the same in the CI run of e714d36, earlier the same day on another machine | 45.0 to 49.0 minutes | 1.8 GB resident, read with ps |
| the same at tt, two at once (`signoff sim`, 2026-12-23, another machine of this kind) | 72.8 to 73.3 minutes | not measured |
| th_sine bench, one corner, in the CI run of 8e1907a | 5.1 to 5.6 minutes (ngspice's elapsed time) | 0.98 GB (ngspice's program size) |
| model bench, block simulations of one corner with the T/H on a sine (its printed block_minutes), in the CI run of 8e1907a | 5.8 to 7.3 minutes | as below |
| model bench, block simulations of one corner (its printed block_minutes), in the CI run of b95c723 | 1.19 to 1.76 minutes (0.84 to 1.37 in the run of e714d36) | 0.94 GB peak resident for the front-end deck, from its exit status (`signoff sim signoff/adc.toml model --corner tt`, 2026-12-24) |
| adc bench with the drawn comparator in all thirty positions, six at once (`signoff sim`, outside CI, two batches, doc/failures/layout.rst) | 77.4 to 84.7 minutes; three of the second batch's six ran past the bench's 85 minutes | 2.0 GB resident, read with ps |
| `make setting-check` reference (calibration at xtrtol 1, reltol 1e-4) | 43 minutes | not measured |
| CI, clean clone of 8e1907a, 8 cores, all three configurations with all four planted faults | 93.1 minutes real, 610 user CPU-minutes and 6 system (/usr/bin/time) | 18.5 GB of the machine in use at the most, read with `free` every 10 s |
| CI, clean clone of f7f5db4, 8 cores, all three configurations with all four planted faults | 79.2 minutes real, 501 user CPU-minutes and 5 system (/usr/bin/time); at that cost two cores would need about 250 minutes | 18.0 GB of the machine in use at the most, read with `free` every 10 s |
| CI, clean clone of 4184806, 8 cores, all three configurations with all four planted faults | 61.3 minutes real, 369 user CPU-minutes and 3 system (/usr/bin/time) | 17.6 GB of the machine in use at the most, read with `free` every 10 s |
| CI, clean clone of b95c723, 8 cores, both configurations with all four planted faults | 64.6 minutes real, 383 user CPU-minutes and 3 system (/usr/bin/time) | 16.9 GB of the machine in use at the most, read with `free` every 10 s |
| CI, clean clone of e714d36, 8 cores, earlier the same day on another machine | 55.4 minutes real, 327 user CPU-minutes | not measured |

The whole-converter deck starts from zero supplies and runs at the configuration's `trtol=2
xtrtol=2` with KLU and a 50 ns step cap. The 25.5 to 28.0 minutes of an earlier CI run were
made with bypass=1, which froze slow settling by about 1 mV and was dropped
(doc/simulation_cost.rst, doc/failures/integration.rst). Both CI runs gave the same values.csv
row for row, so the decks took the same path, and the model's block simulations, which nothing
changed, took 1.19 to 1.76 minutes against 0.84 to 1.37: the 17% longer CI of b95c723 points to
the machine. The CI of 4184806 added the front-end configuration (the T/H bench with its loads
and the ladder bench at the crossed corners) and still took 61.3 minutes and 369 CPU-minutes. The
CI of 8e1907a added the T/H on a sine, as a bench at three corners and as a third block
simulation of every model run, and took 93.1 minutes and 610 CPU-minutes. Its whole-converter
runs took the same points and iterations as those of f7f5db4, but calibration took 30 to 32
minutes against 21 to 23, which points to more simulations sharing the cores beside them. At that cost
CI does not fit two cores within 120 minutes, nor 60 minutes on 8 cores here; both are listed
in signoff/pending (adc_run_time).

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block; adc_core.spice connects them (generated by tools/make_core.py) |
| rtl/cal_seq.sv | calibration sequencer |
| benches/ | ngspice decks: comp, ladder, th, logic, the whole converter (adc.sp) and the model's block decks (benches/model/); the sequencer's testbenches (cal_seq_tb.sv, cal_seq_reset_tb.sv) |
| dowel/ | the adc and seq bench drivers and their measurements |
| model/ | the behavioural model, its block simulations and the model bench (doc/model.rst) |
| flow/ | cal_seq through the kit's stock OpenROAD flow (config.mk, constraint.sdc, run.py) |
| layout/ | the comparator, bias diode and trim reference drawn with klayout.db (`make layout` writes build/gds/) |
| tools/ | generators: tools/make_core.py writes cells/adc_core.spice, tools/plot_layout.py the layout picture and tools/plot_datasheet.py the datasheet's plots in doc/ |
| signoff/ | sign-off configurations (adc.toml for the converter, comp.toml for the drawn comparator, frontend.toml for the T/H and ladder at the crossed corners where they once failed), the locked limits and the open items (signoff/pending) |
| doc/ | datasheet, model, design review, design failures and their fixes |
| tests/ | pytest tests of the measurement and model code, and planted faults in tests/faults/ |

## Tools

The project needs the machine's `signoff` command, which is the project's sign-off: only
`SIGNOFF PASS`, its last line, is signed off. `SIGNOFF OPEN` means that every failing item is
listed in signoff/pending. It also needs ngspice 45 (with d_cosim and Icarus), Icarus Verilog,
Magic and netgen (which signoff runs for DRC, extraction and LVS), Yosys, OpenROAD and
OpenROAD-flow-scripts under `$FLOW_HOME` with the sky130hd platform, the sky130A PDK under
`$PDK_ROOT`, and Python 3 with numpy, scipy, pytest and the klayout module. `make
datasheet-plots` also needs matplotlib, which CI does not install. Every package named in the
specification is served, so no substitute is used.

Two commands do all the set-up:

```
make sim      # the whole converter at typical, with its codes and figures
make check    # the tests and the whole sign-off, as CI runs them
```

`make sim CORNER=ss_cold` runs another corner, and `make sim CORNER=ff_lowv_hot
ADC_CONFIG=benches/adc_crossings.toml SAMPLES=2` a crossed one. `make spread` converts 32
levels off the code centres and one 10 mV beyond each reference (tests/cases/spread_levels.txt)
and checks each code against floor((v - vrefl) / LSB), clamped to 0 and 255. `make model`, `make seq` and `make flow` run
the model bench at the three corners, the sequencer's testbenches and its OpenROAD flow. `make
fast`, `make rearm`, `make setting-check` and `make -k crossings` run the 2 MS/s pass, the
reset during calibration, the check of the simulator setting and the block benches at crossed
corners (doc/crossings.rst), which are too long for CI. `.ci/run` installs what CI needs and calls
`make check`.
