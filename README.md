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
                                  |
                                  +--fbb--> fbbuf --> fb_clk (the logic's feedback clock)
```

## Results

Every figure below is from a schematic simulation (nothing is drawn on ASAP7, and
every run uses `wire_scale` = 1), with source and drain junction areas on every
FinFET under one per-fin rule (`circuits/junctions.inc`, stated in the datasheet).
Each figure names the run that made it. The rows are those of the specification
and the project's own rows.

The figures come from the clean-clone CI run of commit 140cc24 (`.ci/run` with
an empty HOME and the stock ngspice 45 on 8 cores), in which `signoff run
signoff/sahel.toml` runs `make osc`, `make model`, `make loop`, `make supply`,
`make match` and `make logic`, and the block benches `tb_lockwin` and `tb_vcomp`,
at every corner. An `osc` or `tb_vcomp` cell spans the four ends of supply and
temperature at that corner (12 runs each), a `tb_lockwin` cell the four window
codes; the other benches run at the corner itself. The first table holds every
row that sign-off judged (written by `make parameters` with `--markdown` from that
run's `values.csv`), the second some figures of the same runs that no row
judges. Jitter and phase noise are estimates from simulated sensitivities and
device noise (`doc/noise.rst`), with flicker from the BSIM-CMG defaults, because
the ASAP7 cards carry no noise parameters. `doc/parameters.rst` gives each row's
least, typical and greatest value with where each was found.

| Row | Figure | Limit | tt | ss | ff |
|---|---|---|---|---|---|
| `range_low` | Lowest frequency of the lowest band | at most 2.4 GHz | 2.028 to 2.214 GHz | 1.847 to 2.036 GHz | 2.176 to 2.341 GHz |
| `range_high` | Highest frequency of the highest band | at least 3.6 GHz | 4.443 to 4.49 GHz | 3.882 to 3.96 GHz | 4.969 to 5.027 GHz |
| `band_overlap` | Least overlap of adjacent bands, as a share of frequency | at least 8 % | 21.6 to 37.34 % | 24.99 to 41.2 % | 18.4 to 33.17 % |
| `lock_typical` | Closed loop reaches and holds lock, typical corner | at least 1  | 1 |  |  |
| `lock` | Closed loop reaches and holds lock | at least 1  | 1 | 1 | 1 |
| `spur_250` | Reference spur at 250 MHz offset (over ten cycles after an aligned start, not the settled loop) | at most -35 dBc | -78.19 dBc | -84.36 dBc | -66.58 dBc |
| `spur_500` | Reference spur at 500 MHz offset (over ten cycles after an aligned start, not the settled loop) | at most -35 dBc | -92.45 dBc | -98.19 dBc | -92.47 dBc |
| `spur_250_stretch` | Reference spur at 250 MHz offset, stretch (over ten cycles after an aligned start, not the settled loop) | at most -40 dBc | -78.19 dBc | -84.36 dBc | -66.58 dBc |
| `spur_500_stretch` | Reference spur at 500 MHz offset, stretch (over ten cycles after an aligned start, not the settled loop) | at most -40 dBc | -92.45 dBc | -98.19 dBc | -92.47 dBc |
| `static_phase_error` | Static phase error, mean of rising and falling edges, pump untrimmed (over ten cycles after an aligned start, not the settled loop) | at most 25 ps | 0.5944 ps | 0.5787 ps | 0.6223 ps |
| `power` | Supply power at 3.0 GHz | at most 12 mW | 1.294 mW |  |  |
| `model_agreement` | Model against transistors, response to the phase step | at most 20 % | 3.047 % | 4.054 % | 2.222 % |
| `bandwidth_low` | Least closed-loop bandwidth over bands | at least 10 MHz | 14.99 MHz | 19.65 MHz | 13.54 MHz |
| `bandwidth_high` | Greatest closed-loop bandwidth over bands | at most 25 MHz | 19.32 MHz | 21.73 MHz | 15.85 MHz |
| `peaking` | Greatest closed-loop peaking over bands | at most 2 dB | 1.131 dB | 1.245 dB | 1.611 dB |
| `jitter` | Integrated jitter 100 kHz to 125 MHz at 3.0 GHz, estimate | at most 5 ps | 2.87 ps | 2.929 ps | 2.841 ps |
| `jitter_stretch` | Integrated jitter at 3.0 GHz, estimate, stretch | at most 4 ps | 2.87 ps | 2.929 ps | 2.841 ps |
| `lock_time` | Cold start to lock at 3.0 GHz, model | no limit | 1.428e+04 ns | 1.428e+04 ns | 1.427e+04 ns |
| `quadrature` | Quadrature spacing error, worst sample, untrimmed | at most 2.5 deg | 1.62 deg | 1.561 deg | 1.731 deg |
| `duty_low` | Least duty cycle of any phase, worst sample | at least 48 % | 49.63 % | 49.39 % | 49.81 % |
| `duty_high` | Greatest duty cycle of any phase, worst sample | at most 52 % | 50.71 % | 50.29 % | 51.12 % |
| `reference_duty` | Duty error left by the duty corrector, worst sample | at most 1 % | 1.08 % | 0.8368 % | 1.756 % |
| `supply_jitter` | Supply-induced jitter through the loop response | at most 5 ps | 1.291 ps | 1.339 ps | 1.116 ps |
| `logic_bench` | Failed checks of the logic bench | at most 0  | 0 |  |  |
| `reset_unknowns` | Outputs unknown after reset in Icarus | at most 0  | 0 |  |  |
| `ring_start` | Ring oscillates after reset from its equal-pair latch | at least 1  | 1 | 1 | 1 |
| `drift_window` | Farthest lock points stay inside the vctrl window over supply and temperature | at least 0 mV | 15.46 to 42.23 mV | 9.894 to 44.12 mV | 22.7 to 39.23 mV |
| `duty_systematic_low` | Least duty of any phase at 3.0 GHz with no mismatch, the duty budget's systematic share | at least 49.5 % | 49.63 to 50.37 % | 49.62 to 50.17 % | 49.68 to 50.48 % |
| `duty_systematic_high` | Greatest duty of any phase at 3.0 GHz with no mismatch, the duty budget's systematic share | at most 50.5 % | 49.64 to 50.4 % | 49.7 to 50.34 % | 49.68 to 50.48 % |
| `gain_flatness` | Least over greatest ring gain between 25 and 75% of the vctrl window, worst band | at least 0.7  | 0.8503 to 0.9128 | 0.8008 to 0.8819 | 0.8994 to 0.9507 |
| `header_headroom` | Least vreg - vhigh less the header's saturation voltage (BSIM-CMG vdssat) at the upper vctrl comparator's worst trip point over the mismatch seeds, so that the header stays a current source | at least 0 mV | 49.19 mV | 12.88 mV | 70.55 mV |
| `quadrature_three_sigma` | Greatest fitted /mean/ + 3 sigma of the four spacing errors on the rising and the falling edges over the seeds | at most 2.5 deg | 2.138 deg | 2.408 deg | 2.323 deg |
| `duty_three_sigma_low` | Least fitted mean - 3 sigma of any phase's duty over the seeds | at least 48 % | 49.31 % | 49.1 % | 49.42 % |
| `duty_three_sigma_high` | Greatest fitted mean + 3 sigma of any phase's duty over the seeds | at most 52 % | 50.92 % | 50.47 % | 51.37 % |
| `vctrl_window_trip_seeds` | Worst trip point of the vctrl comparators against 0.43 and 0.22 V over the mismatch seeds | at most 10 mV | 5.398 mV | 6.076 mV | 6.198 mV |
| `vctrl_window_trip_three_sigma` | Greatest fitted /mean/ + 3 sigma of the trip errors against 0.43 and 0.22 V over the mismatch seeds | at most 10 mV | 8.097 mV | 9.281 mV | 8.666 mV |
| `lock_window` | Worst threshold of each window code against 20, 40, 80 and 160 ps, lagging and leading, rising and falling comparisons | at most 25 % | 5.335 to 7.43 % | 15.18 to 21.53 % | 19.75 to 22.27 % |
| `lock_window_cases` | Fixed cases of each window code (10, 30 and 60 ps lagging and leading on both edges) that read the wrong side of the window | at most 0  | 0 | 0 | 0 |
| `lock_window_search` | Searches of the lock-window bench that failed: a run cut short, a missing edge, or a threshold outside its bracket | at most 0  | 0 | 0 | 0 |
| `vctrl_window_trip` | Worst trip point of the vctrl comparators against 0.43 and 0.22 V; 10 mV keeps them outside the farthest lock points, whose least drift margin is 13.8 mV (osc) | at most 10 mV | 7.786 to 8.409 mV | 8.038 to 8.525 mV | 7.523 to 8.181 mV |
| `vctrl_window_measures` | Measures of the comparator bench that failed: a trip point not found, or an output not at its level | at most 0  | 0 | 0 | 0 |

The settled loop has been run whole only at tt (make loop-full, schematic), where it gave 2.73 ps of static phase error on commit 47c9afc, with the feedback clock port, and 2.82 ps on commit 38bc5fb before it. The settled static phase error and spurs at ss and ff have not been measured.

Three rows came after that run, with the macro's feedback clock port:
`feedback_clock` (`loop`, the port at the logic's clock root over the ten
transistor cycles), and `ip_undriven_inputs` and `ip_wiring_faults` (`assembly`,
the logic joined to the macro by port names), which `make assembly` reads as 0
and 0.

| Figure | tt | ss | ff | Bench |
|---|---|---|---|---|
| Largest jitter source, the ring's bias chain (estimate) | 2.429 ps | 2.421 ps | 2.382 ps | `model` |
| Jitter of the filter resistor (estimate) | 1.001 ps | 0.9106 ps | 1.017 ps | `model` |
| Output phase noise at 1 MHz (estimate) | -104.5 dBc/Hz | -104 dBc/Hz | -105.4 dBc/Hz | `model` |
| Jitter-power figure of merit (estimate) | -230.2 dB | -230.7 dB | -228.9 dB | `model` |
| Supply-induced jitter, 5 mV at 1 MHz (small-signal route) | 3.827 ps pp | 2.837 ps pp | 2.56 ps pp | `supply` |
| Supply-induced jitter, 5 mV at 10 MHz (small-signal route) | 8.044 ps pp | 5.664 ps pp | 6.39 ps pp | `supply` |
| Settling run: lock flag after the pump wakes, from 200 ps | 148.5 ns | 148.5 ns | 152.5 ns | `loop` |
| Floor of the spur record | -102.8 dBc | -98.19 dBc | -98.95 dBc | `loop` |
| Sampler's turn-off level | 0.5723 V | 0.5342 V | 0.5994 V | `match` |
| Falling-edge spacing error, worst seed | 1.62 deg | 1.494 deg | 1.731 deg | `match` |
| Rising-edge spacing error, worst seed | 1.436 deg | 1.561 deg | 1.73 deg | `match` |

The ring's header and mirror are 2048 and 512 fins, and the output buffer's first
stage is 2.5 times larger with 10 fF of coupling (commit 1fb17c2,
`doc/blocks/ring.rst` and `doc/blocks/obuf.rst`). The regulator's reference is
rebuilt for matching: with every device offset, `vreg` spreads 1.95, 1.93 and
1.96 mV (sigma of 20 seeds) at tt, ss and ff, where the earlier reference spread
86, 70 and 98 mV (`doc/blocks/ldo.rst`). The `vctrl` comparators have 256-fin
inputs and 192-fin loads. With the first 128-fin inputs the fitted trip error
read 10.07 mV at ff against 10 mV in the CI of e6294fb (`doc/blocks/vcomp.rst`).
The match bench times every spacing on the rising edges at VDD/2 and on the
falling edges where the sampler's switch turns off, holds the worse, gives the
regulator and the comparators their offsets, judges the header at the upper
comparator's worst trip point, and prints fitted three-sigma figures
(`doc/match.rst`).

The transistor runs start from a settled hand-over. Each plays the reference train
from time zero at the phase of the corrector's settled run, and every net that the
corrector drives starts at its value in that run at the same phase, so the duty of
`ref` held within 0.005% from the pump's wake to the end of the judged cycles at
every corner. The static phase error and the spurs are taken over the judged cycles
whose mean offsets lie within 1 ps of each other (ten of ten at every corner), and
the spurs are held against the estimator's floor on the same record, the same fit
at 375 and 625 MHz. The model is compared with the transistor loop's response to a
40 ps phase step at the same rising and falling comparisons, averaged per cycle in
the same way and scaled to the applied step. The loop counts as locked only when
the ring handed to it was within the trim's 0.02% of 3.0 GHz, open loop, over the
last two reference cycles before the wake (doc/design_review.rst, E3 to E6 and G1).
In the CI of 0cb0d89, before these changes, the corrected reference had started at
51.2% duty at tt and settled through the judged cycles, and the tt drift of -0.98 ps
a cycle and static phase error of 1.7 ps were read off the loop's answer to it
(doc/design_failures.rst, from "Reference started off the corrector's settled
train" on).

The 250 MHz spur at ff reads -66.3 dBc against -72.1 dBc in the CI of 0cb0d89. The
rebuilt corrector leaves its largest residual duty at ff: its settled run in the
loop bench reads 50.14% there against 50.04% at tt and 50.01% at ss
(`dcc_duty_pct`), and its block runs give 0.14% at ff against 0.04% at tt and ss
(`make tb_dcc`). The dual-edge detector turns such a residual into a 250 MHz tone,
but no run has separated the two.

The band bank has no switch and no floating node. The sources and drains of its
MOS capacitors sit on one driven line per bit, which turns an off capacitor fully
off. With junction areas, the switched bank of the CI of 0cb0d89 had fallen from a
band ratio of 1.93 to 1.55 (tt, `vctrl` 0.325 V, ring alone), and its fastest band
at ss would have missed 3.6 GHz (doc/design_failures.rst, "Band ratio lost to
junction areas"). The range with the junction areas halved and doubled was run
once, outside CI, at the tightest point of each figure (`signoff sim` of `osc`,
schematic): fmax at ss, 105 C and 0.665 V reads 4.170, 3.947 and 3.552 GHz for
half, the rule and twice the areas, so the highest band misses 3.6 GHz with
doubled junctions. fmin at ff, 105 C and 0.735 V reads 2.348, 2.295 and 2.193 GHz,
and the least overlap there 13.19, 14.10 and 15.73% (the ring's section of the
datasheet).

The corrector's slow edge is built from about 1.1e5 electrons on a 50 fF ramp. Its
timing noise, estimated from a noise analysis of the held ramp (`make tb_dcc`,
schematic), is at most 1.35 ps rms at any corner against 2 ps, from 12 to 20 ps
before. The ASAP7 cards carry no noise parameters, so the BSIM-CMG defaults set
the flicker. Carried through the loop it gives 0.51 to 0.57 ps of the output's
integrated jitter (`doc/noise.rst`).

The oscillator figures take the ring from a source at the transistor regulator's
DC output for the ring's load. The loop bench's open-loop trim, with the transistor
regulator, set `vctrl` for 3.0 GHz -3.08 mV (tt), -7.31 mV (ss) and -0.57 mV (ff) from that
table (`trim_fit_error_mv`).

`doc/tuning_tt.png` (the ring table of the `model` run at tt) and `doc/lock_tt.png`
(the settling run of the `loop` run at tt) are drawn by `doc/plots.py`, and
`doc/phase_noise_tt.png` (the output phase noise by source, an estimate) by
`doc/phase_noise.py`, from the tt runs of the CI of d942e1f (the lock plot) and of 9e34d70 (the others).

The regulator's rejection and output noise at 1, 10 and 100 MHz at every corner
are in its section of the datasheet (`make tb_ldo`), the sampler load with its
reason in the output buffer's section, and the divider's range (every case from
1.4 to 6.6 GHz at tt, ss and ff, `make tb_div`) in its own section.
`make loop-full CORNER=tt` (every block on transistors, one 400 ns run from the wake, outside CI) locked at tt on commit 47c9afc: the logic's lock detector, clocked by the macro's `fb_clk` at the end of its route, raised lock 152.5 ns after the wake, the edges settled into the window from 14.7 ns, and the static phase error over the settled cycles was 2.73 ps, in 5243 CPU-s (the loop section of the datasheet).

The sign-off report in `build/signoff/sahel/` holds every row at every corner,
and `signoff/pending` lists what is not met or not built yet, each with its reason.
The datasheet is `doc/datasheet.rst`, and the design reviews with the test or run
that covers each finding are in `doc/design_review.rst`.

## Getting started

You need the tools of this machine's image on the PATH: `ngspice` (45, with OSDI
and the `d_cosim` code model with its Icarus interface), Icarus Verilog 13
(`iverilog`, `vvp`), the ASAP7 models under `$PDK_ROOT`, `make`, Python 3 with
numpy, scipy, matplotlib and pytest, and `signoff`, the sign-off command that
judges the project. Only a
verdict of SIGNOFF PASS, on the last line of `signoff run`, is signed off.

```
make loop CORNER=tt     # closed loop at 3.0 GHz: lock, spurs, static phase error, power, step
make test               # unit tests, then signoff run signoff/sahel.toml, then the open items
```

`.ci/run` installs the Python packages into a virtual environment under `build/`
(Debian's Python refuses them in the system), runs `make test` and prints the CPU
time of every bench run. Each command bench runs up to `SAHEL_JOBS` of its independent
simulations side by side (default 4, also in CI). With `SAHEL_SLOTS` set to a count
(CI sets 8), every ngspice run of the command benches first takes one of that many
slots, lock files under `build/slots`, so that signoff's parallel benches do not put
three or four runs on each core, which costs CPU time (`sahel/slots.py`). With
`SAHEL_SHARE_DIR` set to a folder (CI makes a new one under `/tmp`, outside the
project), a deck that several bench runs would run alike runs once, and the others
wait for it and take copies of its output (`sahel/shared_runs.py`).

The last clean-clone run of `.ci/run` with an empty HOME, on commit 5670e3a with
this machine's ngspice 45 on 8 cores and nothing else running, took 62.0 minutes
(3718 s, 3698 s for `make test`), over the 60-minute bound and the 30-minute aim
(`ci-time` in `signoff/pending`). It ended in SIGNOFF OPEN, with the three flow
rows open as listed in `signoff/pending`; 1102 tests passed (182 s, beside
sign-off). The specification rows took 3153 s (39 of 42 passed) and the three
planted faults 544 s (all caught). The command benches took 20,640 CPU-s: `loop`
2766 to 3749 a corner, `match` 1786 to 1788, `model` 379 to 588, `supply` 198 to
291, `osc` 228 to 314 a run (12 runs), `logic` 198 and `assembly` 1. `.ci/run`
prints no CPU time for the two deck benches, `tb_lockwin` and `tb_vcomp`. With
those the specification rows come to about 24,600 CPU-s, so the run is bound by
CPU on 8 cores. In the clean-clone CI of 39c41d6 (54.7 minutes) the command
benches took 16,600 CPU-s: `match` and `osc`, which this change did not touch,
now took about 10% more, and `loop` about 30% more, of which the feedback clock
port's buffer and load make about 3% (30 ns of the ff ten-cycle deck, 347 CPU-s
without them and 359 with them). The clean-clone CI of 140cc24, whose figures fill the
results tables above, took 66.7 minutes with the crossings sweep running beside
it at the lowest priority.

## Other targets

| Target | What it runs |
|---|---|
| `make model CORNER=c` | Ring and pump at the corner, then the phase-domain model over every band |
| `make osc CORNER=c` | Ring, output buffers and divider buffer (the start-up run also the counter) at both ends of supply and temperature: range, overlap, gain flatness, drift, systematic quadrature and duty, start-up |
| `make supply CORNER=c` | Regulator, ring and buffers under a 5 mV, 100 MHz sine on VDD at the 3.0 GHz lock point, through the loop model; 1 and 10 MHz and bands 0 and 7 by a small-signal route (`doc/supply.rst`) |
| `make match CORNER=c` | Ring, buffers and duty corrector with fixed-seed threshold mismatch at the 3.0 GHz lock point, 20 seeds or one with `SEED=n` (`doc/match.rst`) |
| `make loop-full CORNER=c` | The whole settling run with every block on transistors |
| `make ring-noise CORNER=c` | The ring's free-running noise sources at the 3.0 GHz lock point, from charge kicks and device noise |
| `make isf-check CORNER=c` | Known-answer check of the ring's noise method, seeded white currents on `n0` and `vhigh` at the lock point (about two CPU-hours at tt, outside CI) |
| `make slice CORNER=c` | A timed 10 ns slice of the whole transistor deck |
| `make edge-noise CORNER=c` | Timing noise of the duty corrector, detector, divider path and output buffer at the 3.0 GHz lock point, the sources of the loop's noise model (estimates) |
| `make tb_dcc` ... `make tb_vcomp` | One block testbench at `CORNER` |
| `make logic` | The control logic in Icarus around the loop's phase-domain plant at tt, ss and ff, every case, and the reset test (`doc/logic_bench.rst`) |
| `make assembly` | The control logic joined to the macro by port names and the datasheet's Pins table, every net listed, with the inputs that nothing drives and the wiring faults |
| `make plant CORNER=c` | Ring bands, pump currents, regulator start-up and rail sensitivity at the corner, written to `benches/logic/plant_c.json` for the logic bench |
| `make wires2x` | Every bench that a row reads, at tt, ss and ff (`CORNERS=`) with `wire_scale` = 2, each run in a copy of the sources of its own; the table of every row, met or not, goes to `doc/wires2x.rst` (generated, outside CI) |
| `make crossings` | Each block's shortest bench at ss and -20 C, ff and 105 C with 0.665 V, and the passives at -20% with ss transistors and +20% with ff, beside the same bench at its corner; `doc/crossings.rst` (generated, outside CI) |
| `make parameters SOURCE="..."` | The datasheet's parameter table (least, typical and greatest value of each row, with where) from a sign-off run's `values.csv`, into `doc/parameters.rst` |
| `make plots` | Tuning curves from the last `make model` run and lock transient from the last `make loop` run (`doc/plots.py --folder` and `--model-folder` name other runs) |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the macro `sahel.sp` |
| `rtl/` | The control logic in SystemVerilog (`doc/logic.rst`) |
| `benches/` | Block testbenches (`tb_*.sp`) and the command benches `osc.py`, `loop.py`, `supply.py`, `match.py`, `edge_noise.py`, `ring_noise.py`, `isf_check.py`, `plant.py`, `logic.py` and `assembly.py`, and the logic bench's testbench and plant tables under `logic/` |
| `sahel/` | Block characterisation, deck pieces, measurement and judging code, the loop model and the ngspice runner |
| `tests/` | Unit tests of the measurements, the judging code, the model, the regulator and corrector benches and the junction areas |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Datasheet, design review, failure notes and plots |
