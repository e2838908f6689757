# SAHEL

SAHEL is a quadrature clock generator for the four-way time-interleaved ADC of an
ASAP7 system on chip. It multiplies a 250 MHz reference by 10, 12 or 14 and drives
four phases, 90 degrees apart, into the samplers. It is a type-II charge-pump PLL
whose detector compares both edges of the reference and the feedback, after
Ahmed and Mason's dual-edge detector. An integrating duty-cycle corrector keeps
the reference duty error from becoming a phase error every half cycle. The ring
oscillator is fed by one current that `vctrl` sets and a mirror carries from the
regulated rail into the ring's own rail, so both edges of every stage follow one
control quantity and the ring's drift over temperature cancels in its own bias.
It is tuned coarsely by eight capacitor bands. Every analog block is transistors
on the ASAP7 0.7 V models, and the design is pre-layout.

```
ref_in --> dcc --ref--> pfd --up/dn--> cp --vctrl--+--> ring (vhigh <- mirror <- vreg) --> obuf x4 --> clk0 clk90 clk180 clk270
                         ^                    lf --+                        ^        |
                         |                                                  ldo      |
                         +--fb-- div2 <-- div57 <-- divbuf <--------------------------+
```

## Results

Every figure below is from a schematic simulation (nothing is drawn on ASAP7,
and every run uses `wire_scale` = 1), and each names the run that made it. The
rows are those of the specification and the project's own rows.

The figures come from the clean-clone CI run of commit 0cb0d89 (`.ci/run` with
an empty HOME and the stock ngspice 45 on 8 cores; the CI of 81c0c90 before it gave
every figure of the table the same), in which `signoff run
signoff/sahel.toml` runs `make osc`, `make model` and `make loop` at every corner.
An `osc` cell spans the four ends of supply and temperature at that corner (12
runs in all); `model` and `loop` run at the corner itself.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, slowest band at 25% of the window | 2.4 GHz | 2.08 to 2.20 GHz | 1.89 to 2.02 GHz | 2.23 to 2.33 GHz | `osc` |
| Highest frequency, fastest band at 75% of the window | 3.6 GHz | 4.92 to 5.22 GHz | 4.41 to 4.67 GHz | 5.36 to 5.75 GHz | `osc` |
| Least band overlap | 8% | 14.62 to 29.16% | 17.22 to 32.38% | 12.01 to 25.79% | `osc` |
| Ring gain, least over greatest at 25 to 75% of the window | 0.7 | 0.860 to 0.898 | 0.844 to 0.891 | 0.843 to 0.914 | `osc` |
| Drift margin of the farthest lock points | 0 mV | 23.8 to 33.4 mV | 33.9 to 37.4 mV | 13.8 to 30.7 mV | `osc` |
| Least systematic duty of the phases, no mismatch | 49.5% | 49.731 to 50.316% | 49.553 to 50.061% | 49.859 to 50.472% | `osc` |
| Greatest systematic duty of the phases, no mismatch | 50.5% | 49.739 to 50.345% | 49.630 to 50.215% | 49.859 to 50.479% | `osc` |
| Systematic quadrature error, no mismatch |  | 0.014 to 0.118 degrees | 0.127 to 0.307 degrees | 0.000 to 0.037 degrees | `osc` |
| Quadrature error, one sampler 5% heavier |  | 0.21 to 0.25 degrees | 0.24 to 0.31 degrees | 0.17 to 0.19 degrees | `osc` |
| Ring start from its equal-pair latch | 1 | 1 | 1 | 1 | `osc` |
| Bandwidth, least over bands | 10 MHz | 15.9 MHz | 18.3 MHz | 12.8 MHz | `model` |
| Bandwidth, greatest over bands | 25 MHz | 19.8 MHz | 21.3 MHz | 16.0 MHz | `model` |
| Peaking, worst over bands | 2 dB | 1.09 dB | 1.20 dB | 1.67 dB | `model` |
| Lock: settling run and every check of the transistor runs | 1 | 1 | 1 | 1 | `loop` |
| Settling run: lock after the pump wakes, from 200 ps |  | 14.7 ns | 14.7 ns | 14.7 ns | `loop` |
| Reference spur at 250 MHz | -35 dBc | -73.5 dBc | -83.7 dBc | -72.1 dBc | `loop` |
| Reference spur at 500 MHz | -35 dBc | -78.5 dBc | -84.3 dBc | -93.7 dBc | `loop` |
| Static phase error, last five judged cycles (old reading) | 25 ps | 1.7 ps | 1.9 ps | 4.1 ps | `loop` |
| Drift of the judged offsets | 1 ps a cycle | -0.98 ps | 0.04 ps | -0.18 ps | `loop` |
| First correction after a 40 ps step, measured over expected | 0.7 to 1.4 | 0.99 | 0.98 | 0.97 | `loop` |
| Model against the transistor loop, 40 ps phase step | 20% | 7.8% | 4.4% | 4.1% | `loop` |
| Model against the settling run |  | 10.2% | 10.4% | 8.1% | `loop` |
| Frequency error over the judged cycles (old reading) |  | 0.035% | -0.0003% | 0.004% | `loop` |
| Power at 3.0 GHz | 12 mW | 1.04 mW | 0.89 mW | 1.32 mW | `loop` |

The transistor loop's response to the 40 ps phase step is the stepped run's
offsets less those of an unstepped run from the same hand-over, comparison by
comparison, so the loop's own settling after the hand-over drops out. It is held
against the model over 54 ns (14 reference cycles). Read without the unstepped run,
the same step had given 23.1% at ff in the CI of 806e852, over the 20% row
(doc/design_failures.rst, "Phase step read with the loop's own settling").

In the CI of 0cb0d89 the transistor runs did not start settled. The corrected
reference started at 51.2% duty at tt and settled with about 20 ns through the
pre-roll and the judged cycles, so the pump woke with the falling offsets at -47 to
-41 ps, and the tt drift of -0.98 ps a cycle and static phase error of 1.7 ps were
read off the loop's response to that. The model rows read the model a quarter
period apart from the transistor data, the spurs were fitted to the unsettled
cycles without a floor, and the frequency error at hand-over was the drift of the
closed-loop offsets (doc/design_failures.rst, from "Reference started off the
corrector's settled train" on). The bench has since changed:

- Each run plays the reference's train from its first instant, and every net of
  the corrector starts at its settled value at that phase. The run fails where the
  duty of `ref` moves by more than 0.05% from the wake to the end of the judged
  cycles.
- The static phase error is taken over the last judged cycles whose mean offsets
  lie within 1 ps of each other, and at least four are needed.
- The spurs are read over those cycles against the fit's floor at 375 and 625 MHz.
- The model is taken at the same comparisons as the transistor data and scaled to
  the applied step, and both step runs go at 1.67 ps.
- The frequency error is the ring's, open loop, over the two reference cycles before
  the wake.

The table below is from `signoff sim signoff/sahel.toml loop` after the change, at
tt (commit e8749e5, 3414 CPU-s and about 27 minutes of wall time) and at ss (commit
29d3065, which only drops a repeated time point from the waveforms, 3236 CPU-s and
about 20 minutes), each schematic, with junction areas on every FinFET and
`SAHEL_JOBS=2`. The corrector now holds its duty at both corners. At ss the loop
wakes within 5 ps and every judged cycle is settled. At tt the ring is still
speeding up when the pump wakes, 0.31% slow over the last two cycles before it, so
the loop wakes 24 to 29 ps behind and is still pulling in through the judged
cycles. Only two cycles are settled there and the drift check fails, so `locked`
reads 0 at tt ("Ring still settling at the wake"). The loop rows of the table above
are from the CI of 0cb0d89, read the old way, and ff has not been run since the
change.

| Figure | Limit | tt | ss | Bench figure |
|---|---|---|---|---|
| Duty change of `ref`, wake to the end of the judged cycles | 0.05% | 0.0006% | 0.0008% | `ref_duty_change_pct` |
| Offsets at the wake, rising and falling |  | +23.9, +29.4 ps | -0.5, +4.9 ps | `wake_offset_rise_ps`, `wake_offset_fall_ps` |
| Open-loop frequency error before the wake |  | -0.31% | +0.002% | `open_loop_frequency_error_pct` |
| Drift of the judged offsets | 1 ps a cycle | -2.27 ps (fails) | 0.03 ps | `offset_drift_ps_per_cycle` |
| Settled judged cycles | at least 4 | 2 (fails) | 10 | `settled_cycles` |
| Static phase error, settled judged cycles | 25 ps | 10.7 ps | 0.5 ps | `static_phase_error_ps` |
| Reference spur at 250 MHz | -35 dBc | -83.7 dBc | -82.4 dBc | `spur_250_dbc` |
| Floor of the 250 MHz reading |  | -94.6 dBc | -84.0 dBc | `spur_250_floor_dbc` |
| Reference spur at 500 MHz | -35 dBc | -77.6 dBc | -84.0 dBc, the floor (level -86.8 dBc) | `spur_500_dbc` |
| Floor of the 500 MHz reading |  | -94.6 dBc | -84.0 dBc | `spur_500_floor_dbc` |
| First correction after a 40 ps step, measured over expected | 0.7 to 1.4 | 1.00 | 0.99 | `first_correction_ratio` |
| Model against the transistor loop, 40 ps phase step | 20% | 4.15% | 4.55% | `step_mismatch_pct` |
| Model against the settling run |  | 4.57% | 4.31% | `settle_step_mismatch_pct` |
| Power at 3.0 GHz | 12 mW | 1.06 mW | 0.91 mW | `power_mw` |
| Lock: settling run and every check of the transistor runs | 1 | 0 | 1 | `locked` |

At tt the spurs come from two cycles (24 edges) only, so their floor says little
about the loop.

The oscillator figures take the ring from a source at the transistor regulator's
DC output for the ring's load. The loop bench's open-loop trim, with the transistor
regulator, set `vctrl` for 3.0 GHz -2.64 mV (tt), -7.97 mV (ss) and -0.65 mV (ff)
from that table (`trim_fit_error_mv`), from two points 14 mV apart whose straight
line the band's fitted curvature puts within 0.0025% of 3.0 GHz
(`trim_line_bound_pct`, an estimate).

`doc/tuning_tt.png` (the ring table of the `model` run at tt) and `doc/lock_tt.png`
(the settling run of the `loop` run at tt) are drawn by `doc/plots.py` from the tt
runs of the CI of 81c0c90.

The regulator's rejection and output noise at 1, 10 and 100 MHz at every corner
are in its section of the datasheet (`make tb_ldo`), the sampler load with its
reason in the output buffer's section, and the divider's range (1.4 to 6.6 GHz
at every corner) in its own section. Noise and jitter are not estimated yet.
`make loop-full` has not been run on the current ring.

The sign-off report in `build/signoff/sahel/` holds every row at every corner,
and `signoff/pending` lists what is not met or not built yet, each with its reason.
The datasheet is `doc/datasheet.rst`, and the design reviews with the test or run
that covers each finding are in `doc/design_review.rst`.

## Getting started

You need the tools of this machine's image on the PATH: `ngspice` (45, with OSDI),
the ASAP7 models under `$PDK_ROOT`, `make`, Python 3 with numpy, scipy, matplotlib
and pytest, and `signoff`, the sign-off command that judges the project. Only a
verdict of SIGNOFF PASS, on the last line of `signoff run`, is signed off.

```
make loop CORNER=tt     # closed loop at 3.0 GHz: lock, spurs, static phase error, power, step
make test               # unit tests, then signoff run signoff/sahel.toml, then the open items
```

`.ci/run` installs the Python packages, runs `make test` and prints the CPU time
of every bench run. Each command bench runs up to `SAHEL_JOBS` of its independent
simulations side by side (default 4, also in CI).

The last clean-clone run of `.ci/run` with an empty HOME, on commit 0cb0d89 with
this machine's ngspice 45 (`/usr/local/bin/ngspice`, the one CI runs) on 8 cores,
took 47.5 minutes of wall time (`make test` 2849 s, `signoff run` 2843 s of it) and
374 CPU-minutes, and ended in SIGNOFF OPEN; 533 tests passed. The CPU time of each
bench run: `loop` 4171 (tt), 4090 (ss) and 4657 s (ff); `osc` 621 to 815 s a run;
`model` 409 to 502 s. The run of 81c0c90 before it took 48.9 minutes. The oscillator
and model runs take the lowest scheduling priority (`blocks.run_in_background`), so
that the loop bench's chain of runs goes first; the CI's 30-minute aim is not met. The CI of 806e852 had taken 75.7 minutes
and about 526 CPU-minutes; since then the trim takes two points instead of four, the
loop bench sweeps only the band its search picks, the corrector's settling run goes
on beside the ring runs and the trim, and the phase step comes at the start of the
judged cycles (doc/design_failures.rst, "Transistor loop too slow for CI", with
what was tried and dropped).

## Other targets

| Target | What it runs |
|---|---|
| `make model CORNER=c` | Ring and pump at the corner, then the phase-domain model over every band |
| `make osc CORNER=c` | Ring, output buffers and divider buffer (the start-up run also the counter) at both ends of supply and temperature: range, overlap, gain flatness, drift, systematic quadrature and duty, start-up |
| `make loop-full CORNER=c` | The whole settling run with every block on transistors |
| `make slice CORNER=c` | A timed 10 ns slice of the whole transistor deck |
| `make tb_dcc` ... `make tb_obuf` | One block testbench at `CORNER` |
| `make plots` | Tuning curves from the last `make model` run and lock transient from the last `make loop` run (`doc/plots.py --folder` and `--model-folder` name other runs) |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the macro `sahel.sp` |
| `benches/` | Block testbenches (`tb_*.sp`) and the command benches `osc.py` and `loop.py` |
| `sahel/` | Block characterisation, deck pieces, measurement and judging code, the loop model and the ngspice runner |
| `tests/` | Unit tests of the measurements, the judging code, the model and the regulator bench |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Datasheet, design review, failure notes and plots |
