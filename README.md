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

Every figure below is from a schematic simulation (nothing is drawn on ASAP7, and
every run uses `wire_scale` = 1), with source and drain junction areas on every
FinFET under one per-fin rule (`circuits/junctions.inc`, stated in the datasheet).
Each figure names the run that made it. The rows are those of the specification
and the project's own rows.

The figures come from the clean-clone CI run of commit d942e1f (`.ci/run` with
an empty HOME and the stock ngspice 45 on 8 cores), in which `signoff run
signoff/sahel.toml` runs `make osc`, `make model`, `make loop`, `make supply`,
`make match` and `make logic`, and the block benches `tb_lockwin` and `tb_vcomp`,
at every corner. An `osc` or `tb_vcomp` cell spans the four ends of supply and
temperature at that corner (12 runs each), a `tb_lockwin` cell the four window
codes; the other benches run at the corner itself. The `osc`, `model`, `match`
and `supply` rows read the same as in the CI of 9e34d70. Jitter and phase noise are estimates from simulated sensitivities and
device noise (`doc/noise.rst`), with flicker from the BSIM-CMG defaults, because
the ASAP7 cards carry no noise parameters.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, slowest band at 25% of the window | 2.4 GHz | 2.05 to 2.17 GHz | 1.87 to 2.00 GHz | 2.18 to 2.28 GHz | `osc` |
| Highest frequency, fastest band at 75% of the window | 3.6 GHz | 4.39 to 4.55 GHz | 3.88 to 3.98 GHz | 4.85 to 5.09 GHz | `osc` |
| Least band overlap | 8% | 17.39 to 33.34% | 20.44 to 37.10% | 14.48 to 29.47% | `osc` |
| Ring gain, least over greatest at 25 to 75% of the window | 0.7 | 0.876 to 0.905 | 0.834 to 0.901 | 0.856 to 0.920 | `osc` |
| Drift margin of the farthest lock points | 0 mV | 26.7 to 31.9 mV | 22.9 to 34.2 mV | 16.2 to 27.1 mV | `osc` |
| Least systematic duty of the phases, no mismatch | 49.5% | 49.71 to 50.33% | 49.61 to 50.12% | 49.77 to 50.45% | `osc` |
| Greatest systematic duty of the phases, no mismatch | 50.5% | 49.72 to 50.36% | 49.69 to 50.29% | 49.77 to 50.45% | `osc` |
| Systematic quadrature error, no mismatch |  | 0.011 to 0.049 degrees | 0.126 to 0.268 degrees | 0.001 to 0.013 degrees | `osc` |
| Quadrature error, one sampler 5% heavier |  | 0.18 to 0.23 degrees | 0.23 to 0.29 degrees | 0.14 to 0.17 degrees | `osc` |
| Ring start from its equal-pair latch | 1 | 1 | 1 | 1 | `osc` |
| Quadrature spacing error, worst of 20 mismatch seeds | 2.5 degrees | 1.83 degrees | 1.68 degrees | 2.07 degrees | `match` |
| Least duty of any phase, 20 seeds | 48% | 49.55% | 49.17% | 49.75% | `match` |
| Greatest duty of any phase, 20 seeds | 52% | 50.78% | 50.49% | 51.18% | `match` |
| Corrector's residual reference duty error, 20 seeds (stretch) | 1% | 1.08% | 0.84% | 1.76% | `match` |
| Header headroom less its saturation voltage, top of the window, 20 seeds | 0 mV | -1.7 mV | -47.6 mV | 29.5 mV | `match` |
| Bandwidth, least over bands | 10 MHz | 15.9 MHz | 18.8 MHz | 12.8 MHz | `model` |
| Bandwidth, greatest over bands | 25 MHz | 19.9 MHz | 21.6 MHz | 16.1 MHz | `model` |
| Peaking, worst over bands | 2 dB | 1.09 dB | 1.23 dB | 1.67 dB | `model` |
| Integrated jitter, 100 kHz to 125 MHz at 3.0 GHz (estimate) | 5 ps (stretch 4) | 2.53 ps | 2.46 ps | 2.52 ps | `model` |
| Largest jitter source, the ring's bias chain (estimate) |  | 2.00 ps | 1.82 ps | 2.00 ps | `model` |
| Output phase noise at 1 MHz (estimate) |  | -104.3 dBc/Hz | -104.4 dBc/Hz | -105.2 dBc/Hz | `model` |
| Jitter-power figure of merit (regulator, ring and buffers) |  | -231.9 dB | -232.9 dB | -230.8 dB | `model` |
| Supply-induced jitter, 5 mV at 100 MHz on the VDD pin | 5 ps pp | 0.97 ps | 1.12 ps | 0.75 ps | `supply` |
| The same at 1 MHz and 10 MHz (small-signal route) |  | 1.57, 3.33 ps | 1.11, 1.03 ps | 1.22, 3.11 ps | `supply` |
| Lock: the lock detector's flag in the settling run, and every check of the transistor runs | 1 | 1 | 1 | 1 | `loop` |
| Settling run: lock detector's flag after the pump wakes, from 200 ps |  | 152.5 ns | 148.5 ns | 152.5 ns | `loop` |
| Settling run: start of the 32 in-window cycles, judged from the edges |  | 14.7 ns | 14.7 ns | 14.7 ns | `loop` |
| Open-loop frequency error handed to the loop | 0.02% | -0.0004% | 0.0012% | -0.0010% | `loop` |
| Duty change of `ref`, wake to the end of the judged cycles | 0.05% | 0.0016% | -0.0031% | -0.0015% | `loop` |
| Offsets at the wake, rising and falling |  | -0.2, -3.0 ps | -0.4, -1.6 ps | 0.1, -6.9 ps | `loop` |
| Settled judged cycles | 4 | 10 | 10 | 10 | `loop` |
| Reference spur at 250 MHz, and the record's floor | -35 dBc | -79.0 (floor -103.1) dBc | -87.6 (floor -100.5) dBc | -67.3 (floor -94.3) dBc | `loop` |
| Reference spur at 500 MHz, and the record's floor | -35 dBc | under the floor, -103.1 dBc | under the floor, -100.5 dBc | -92.5 (floor -94.3) dBc | `loop` |
| Static phase error, settled judged cycles | 25 ps | 1.26 ps | 0.70 ps | 1.50 ps | `loop` |
| Drift of the judged offsets | 1 ps a cycle | -0.007 ps | -0.004 ps | 0.016 ps | `loop` |
| First correction after a 40 ps step, measured over expected | 0.7 to 1.4 | 1.01 | 1.00 | 1.00 | `loop` |
| Model against the transistor loop, 40 ps phase step | 20% | 2.7% | 3.5% | 3.0% | `loop` |
| Model against the settling run |  | 5.3% | 5.3% | 5.6% | `loop` |
| Power at 3.0 GHz | 12 mW | 1.13 mW | 0.99 mW | 1.46 mW | `loop` |
| Cold start from reset to lock at 3.0 GHz (model, with the sequencer's timing) |  | 14.23 us | 14.24 us | 14.27 us | `model` |
| Failed checks of the logic bench, 19 cases at each corner's plant, one run | 0 | 0 | 0 | 0 | `logic` |
| Logic outputs unknown after reset (Icarus, no corner) | 0 | 0 | no corner | no corner | `logic` |
| Lock-window thresholds against 20, 40, 80 and 160 ps, worst code | 25% | 7.43% | 21.53% | 22.27% | `tb_lockwin` |
| Lock-window fixed cases on the wrong side, and failed searches | 0 | 0, 0 | 0, 0 | 0, 0 | `tb_lockwin` |
| Trip points of the `vctrl` comparators against 0.43 and 0.22 V, over `vreg`'s range | 10 mV | 6.21 to 6.29 mV | 6.27 to 6.35 mV | 6.16 to 6.25 mV | `tb_vcomp` |

The output buffer's first stage was doubled in commit 9e34d70 against threshold
mismatch (doc/design_failures.rst, "Spacing error on the worst mismatch seed").
Before it, the first `match` runs read 2.59, 2.51 and 2.76 degrees on seed 12 at
tt, ss and ff. The header headroom row is the project's own. At ss the ring's
header leaves saturation at the top of the `vctrl` window even without mismatch
(-39.6 mV), so that row stood in `signoff/pending`.

The table above predates four changes, each with its own runs:

- The ring's header and mirror are 2048 and 512 fins, and the output buffer's
  first stage is 2.5 times larger with 10 fF of coupling (commit 1fb17c2,
  `doc/blocks/ring.rst` and `doc/blocks/obuf.rst`). Its `osc` runs at tt, ss and
  ff meet every oscillator row: fmax 4.469 to 4.496, 3.903 to 3.968 and 4.968 to
  5.034 GHz, least overlap 21.4, 24.6 and 18.2%, drift margin at least 16.3,
  10.2 and 23.8 mV. A `model` run at tt estimates 2.87 ps of integrated jitter.
- The `vctrl` comparators have 256-fin inputs and 192-fin loads, about 2 mV of
  trip sigma (`doc/blocks/vcomp.rst`). `tb_vcomp` reads 7.52 to 8.53 mV over the
  twelve runs (`signoff sim signoff/sahel.toml tb_vcomp` on commit 6f20a5c,
  schematic).
- The regulator's reference is rebuilt for matching: with every device offset,
  `vreg` spreads 1.95, 1.93 and 1.96 mV (sigma of 20 seeds) at tt, ss and ff,
  where the earlier reference spread 86, 70 and 98 mV (`doc/blocks/ldo.rst`).
  Its rejection at 100 MHz is 31.0 to 36.0 dB, up to 8 dB under the earlier one,
  and the supply bench at tt reads 1.29 ps pp at 100 MHz, 3.83 ps at 1 MHz and
  8.04 ps at 10 MHz (small-signal route, no limit).
- The match bench times every spacing on the rising edges at VDD/2 and on the
  falling edges where the sampler's switch turns off (0.572, 0.534 and 0.599 V),
  holds the worse, gives the regulator and the comparators their offsets, judges
  the header at the upper comparator's worst trip point, and prints fitted
  three-sigma figures (`doc/match.rst`). On the tree of commit acd79f9, 20 seeds
  at each corner read:

| Figure | Limit | tt | ss | ff |
|---|---|---|---|---|
| Spacing error on the worse edge, worst seed | 2.5 degrees | 1.62 | 1.56 | 1.73 |
| Fitted mean + 3 sigma of the spacings, both edges | 2.5 degrees | 2.14 | 2.41 | 2.32 |
| Least and greatest duty, worst seed | 48, 52% | 49.64, 50.71 | 49.39, 50.29 | 49.81, 51.12 |
| Fitted duty, mean - 3 sigma and mean + 3 sigma | 48, 52% | 49.31, 50.92 | 49.10, 50.47 | 49.42, 51.37 |
| Comparator trip error, worst seed (128-fin inputs) | 10 mV | 6.37 | 6.82 | 7.60 |
| Fitted trip error, mean + 3 sigma (128-fin inputs) | 10 mV | 9.63 | 9.50 | 10.07 |
| Comparator trip error, worst seed (256-fin inputs) | 10 mV | 5.40 | 6.08 | 6.20 |
| Fitted trip error, mean + 3 sigma (256-fin inputs) | 10 mV | 8.10 | 9.28 | 8.67 |
| Header margin at the worst trip point, worst seed | 0 mV | 49.0 | 13.0 | 70.4 |

  These figures were read from the ring and comparator runs of those `match`
  runs, whose corrector decks were stopped before the end. The fitted trip error
  of the first comparators missed at ff, so their inputs and loads were doubled.
  The rows for the doubled comparators come from the regulator and comparator
  runs of the match bench alone (`match.regulator_and_comparators` at each
  corner's lock point, seeds 1 to 20, on commit 6f20a5c, schematic).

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
`doc/phase_noise.py`, from the tt runs of that CI.

The regulator's rejection and output noise at 1, 10 and 100 MHz at every corner
are in its section of the datasheet (`make tb_ldo`), the sampler load with its
reason in the output buffer's section, and the divider's range (every case from
1.4 to 6.6 GHz at tt, ss and ff, `make tb_div`) in its own section.
`make loop-full` now gets past its placing run into its 415 ns transient, but its one run at tt (commit 52d1322) was stopped after about 136 CPU-minutes of that transient, before its end, so it has no figures yet (the loop section of the datasheet).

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
three or four runs on each core, which costs CPU time (`sahel/slots.py`).

The last clean-clone run of `.ci/run` with an empty HOME, on commit d942e1f with
this machine's ngspice 45 (`/usr/local/bin/ngspice`, the one CI runs) on 8 cores,
took 58.2 minutes of wall time (`make test` 3481 s, of which the specification
check of `signoff run` took 3384 s) and ended in SIGNOFF OPEN; 866 tests passed.
The whole run took 433 CPU-minutes. The command benches took: `loop` 3241 (tt),
3246 (ss) and 3576 s (ff), `match` 1525, 1701 and 1508 s, `model` 543, 505 and
602 s, `osc` 277 to 313 s a run, `supply` 263, 241 and 312 s and `logic` 202 s;
the twelve `tb_lockwin` and twelve `tb_vcomp` runs ran last. The CI of 577f113
(and the landing CI of e938410) took about 65 minutes, when up to four ngspice
runs shared each core, which cost CPU time (doc/design_failures.rst, "Transistor
loop too slow for CI"), and its settling run was 600 ns long. The CI's 30-minute
aim is not met, and the 60-minute bound is met with 1.8 minutes to spare.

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
| `make plant CORNER=c` | Ring bands, pump currents, regulator start-up and rail sensitivity at the corner, written to `benches/logic/plant_c.json` for the logic bench |
| `make plots` | Tuning curves from the last `make model` run and lock transient from the last `make loop` run (`doc/plots.py --folder` and `--model-folder` name other runs) |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the macro `sahel.sp` |
| `rtl/` | The control logic in SystemVerilog (`doc/logic.rst`) |
| `benches/` | Block testbenches (`tb_*.sp`) and the command benches `osc.py`, `loop.py`, `supply.py`, `match.py`, `edge_noise.py`, `ring_noise.py`, `isf_check.py`, `plant.py` and `logic.py`, and the logic bench's testbench and plant tables under `logic/` |
| `sahel/` | Block characterisation, deck pieces, measurement and judging code, the loop model and the ngspice runner |
| `tests/` | Unit tests of the measurements, the judging code, the model, the regulator and corrector benches and the junction areas |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Datasheet, design review, failure notes and plots |
