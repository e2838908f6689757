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

The figures come from the clean-clone CI run of commit 806e852 (`.ci/run` with
an empty HOME and the stock ngspice 45 on 8 cores), in which `signoff run
signoff/sahel.toml` runs `make osc`, `make model` and `make loop` at every corner.
An `osc` cell spans the four ends of supply and temperature at that corner (12
runs in all); `model` and `loop` run at the corner itself.

| Figure | Limit | tt | ss | ff | Bench |
|---|---|---|---|---|---|
| Lowest frequency, slowest band at 25% of the window | 2.4 GHz | 2.08 to 2.20 GHz | 1.90 to 2.02 GHz | 2.23 to 2.33 GHz | `osc` |
| Highest frequency, fastest band at 75% of the window | 3.6 GHz | 4.92 to 5.22 GHz | 4.41 to 4.67 GHz | 5.36 to 5.75 GHz | `osc` |
| Least band overlap | 8% | 14.62 to 29.16% | 17.22 to 31.71% | 12.01 to 25.79% | `osc` |
| Ring gain, least over greatest at 25 to 75% of the window | 0.7 | 0.860 to 0.898 | 0.849 to 0.891 | 0.843 to 0.914 | `osc` |
| Drift margin of the farthest lock points | 0 mV | 23.8 to 33.4 mV | 33.9 to 37.4 mV | 13.8 to 30.7 mV | `osc` |
| Least systematic duty of the phases, no mismatch | 49.5% | 49.731 to 50.316% | 49.553 to 50.061% | 49.859 to 50.472% | `osc` |
| Greatest systematic duty of the phases, no mismatch | 50.5% | 49.739 to 50.345% | 49.630 to 50.183% | 49.859 to 50.479% | `osc` |
| Systematic quadrature error, no mismatch |  | 0.014 to 0.118 degrees | 0.127 to 0.236 degrees | 0.000 to 0.037 degrees | `osc` |
| Quadrature error, one sampler 5% heavier |  | 0.21 to 0.25 degrees | 0.24 to 0.30 degrees | 0.17 to 0.19 degrees | `osc` |
| Ring start from its equal-pair latch | 1 | 1 | 1 | 1 | `osc` |
| Bandwidth, least over bands | 10 MHz | 15.9 MHz | 18.3 MHz | 12.8 MHz | `model` |
| Bandwidth, greatest over bands | 25 MHz | 19.8 MHz | 21.3 MHz | 16.0 MHz | `model` |
| Peaking, worst over bands | 2 dB | 1.09 dB | 1.20 dB | 1.67 dB | `model` |
| Lock: settling run and every check of the transistor runs | 1 | 1 | 1 | 1 | `loop` |
| Settling run: lock after the pump wakes, from 200 ps |  | 16.6 ns | 16.6 ns | 16.7 ns | `loop` |
| Reference spur at 250 MHz | -35 dBc | -67.6 dBc | -77.0 dBc | -65.2 dBc | `loop` |
| Reference spur at 500 MHz | -35 dBc | -74.1 dBc | -77.1 dBc | -75.0 dBc | `loop` |
| Static phase error, last five judged cycles | 25 ps | 5.4 ps | 2.2 ps | 9.4 ps | `loop` |
| Drift of the judged offsets | 1 ps a cycle | 0.27 ps | 0.12 ps | 0.66 ps | `loop` |
| First correction after a 40 ps step, measured over expected | 0.7 to 1.4 | 1.16 | 1.03 | 1.29 | `loop` |
| Model against the transistor loop, 40 ps phase step | 20% | 9.8% | 5.6% | 23.1% | `loop` |
| Model against the settling run |  | 8.9% | 9.7% | 9.0% | `loop` |
| Frequency error left at hand-over |  | -0.019% | -0.005% | -0.040% | `loop` |
| Power at 3.0 GHz | 12 mW | 1.04 mW | 0.89 mW | 1.31 mW | `loop` |

The ss column of the `osc` rows holds three of its four runs: at ss, -20 C and 0.665 V the slowest band at 0.22 V (1.67 GHz) left two rising edges in a 1.75 ns window, and the frequency read needed three, so that run stopped and every `osc` row lacked its value there. The band runs now take one whole period from two edges (tests in `tests/test_benches.py`; 1.666 GHz from that run's waveform). `signoff sim` of `osc` at ss after the fix met every `osc` row in all four runs (fmin 1.889 GHz at -20 C and 0.665 V); the fix has not been through CI. `model_agreement` misses at ff (23.1%) and stands in `signoff/pending`.

Before that CI, `benches/loop.py` ran alone at ff (`signoff sim` of the `loop`
bench, the code of 806e852, schematic): locked; settling run 9.0% from the model;
ten judged cycles with 12 output cycles per feedback period, drift 0.66 ps a cycle,
static phase error 9.4 ps, spurs -65.2 and -75.0 dBc, 1.31 mW, 0.040% frequency
error left at hand-over; first correction 1.29 of expected; step against the model
23.1%, over the 20% row, which stands in `signoff/pending`; 6174 CPU-s. Every deck
converged on its plain operating point at the first try, after the loop decks
went to KLU and the ring's reset-state seeds (doc/design_failures.rst).

The oscillator figures take the ring from a source at the transistor regulator's
DC output for the ring's load. The loop bench's open-loop trim, with the transistor
regulator, set `vctrl` for 3.0 GHz -2.66 mV (tt), -7.99 mV (ss) and -0.66 mV (ff)
from that table (`trim_fit_error_mv`, clean-clone CI of 806e852).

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

The last clean-clone run of `.ci/run` with an empty HOME, on commit 806e852 with
this machine's ngspice 45 (`/usr/local/bin/ngspice`, the one CI runs) on 8 cores,
took 75.7 minutes of wall time (`signoff run` 4535 s) and ended in
SIGNOFF FAIL. The 12 oscillator runs and 3 model runs were done after about 35
minutes; the rest was the loop bench's chain (ring table, corrector settling, the
trim round, then the transistor runs), in which three trim points ran at once and
the fourth after them. `.ci/run` now runs four at once (`SAHEL_JOBS=4`), which has
not been timed. The open item `ci-time` in `signoff/pending` holds the figure.
The earlier run of bc59f2a took 100.5 minutes; since then the band, quadrature and
trim decks leave the counter out and every deck runs with KLU first, which halved
the oscillator runs (about 900 CPU-s each in that CI, against 1226 to 1612).

## Other targets

| Target | What it runs |
|---|---|
| `make model CORNER=c` | Ring and pump at the corner, then the phase-domain model over every band |
| `make osc CORNER=c` | Ring, output buffers and divider buffer (the start-up run also the counter) at both ends of supply and temperature: range, overlap, gain flatness, drift, systematic quadrature and duty, start-up |
| `make loop-full CORNER=c` | The whole settling run with every block on transistors |
| `make slice CORNER=c` | A timed 10 ns slice of the whole transistor deck |
| `make tb_dcc` ... `make tb_obuf` | One block testbench at `CORNER` |
| `make plots` | Tuning curves and lock transient from the last `make loop` run |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the macro `sahel.sp` |
| `benches/` | Block testbenches (`tb_*.sp`) and the command benches `osc.py` and `loop.py` |
| `sahel/` | Block characterisation, deck pieces, measurement and judging code, the loop model and the ngspice runner |
| `tests/` | Unit tests of the measurements, the judging code, the model and the regulator bench |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Datasheet, design review, failure notes and plots |
