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

The figures come from the clean-clone CI run of commit 352bf1b (see below),
with `signoff run signoff/sahel.toml`, which runs `make osc`, `make model` and
`make loop` at every corner. The `osc` rows hold at every corner and at both ends
of supply and temperature (12 runs). After that run, stage 2 of the output buffer
went from 34 to 36 PMOS fins, which lowers the duty by 0.15 to 0.25% (two of its
decks, run again: 50.48% at ff, -20 C, 0.665 V and 49.58% at ss, 105 C, 0.735 V).

| Figure | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency, slowest band at 25% of the window | 2.4 GHz | 2.13 to 2.24 GHz | 1.94 to 2.06 GHz | 2.27 to 2.36 GHz | `make osc` |
| Highest frequency, fastest band at 75% of the window | 3.6 GHz | 4.84 to 5.09 GHz | 4.36 to 4.55 GHz | 5.27 to 5.59 GHz | `make osc` |
| Least band overlap | 8% | 9.3% | 12.3% | 6.9% at 105 C (not met) | `make osc` |
| Ring gain, least over greatest at 25 to 75% of the window | 0.7 | 0.87 | 0.86 | 0.88 | `make osc` |
| Drift margin of the farthest lock points | 0 mV | 4.95 mV | 8.76 mV | -5.18 mV at -20 C (not met) | `make osc` |
| Systematic duty of the phases, no mismatch | 49.5 to 50.5% | 49.93 to 50.49% | 49.82 to 50.32% | 50.05 to 50.62% (34 fins) | `make osc` |
| Systematic quadrature error, no mismatch | | under 0.006 degrees | under 0.007 degrees | under 0.003 degrees | `make osc` |
| Quadrature error, one sampler 5% heavier | | 0.22 degrees | 0.29 degrees | 0.18 degrees | `make osc` |
| Ring start from its equal-pair latch | 1 | 1 | 1 | 1 | `make osc` |
| Bandwidth, least over bands | 10 MHz | 16.3 MHz | 18.6 MHz | 13.1 MHz | `make model` |
| Bandwidth, greatest over bands | 25 MHz | 19.3 MHz | 21.9 MHz | 15.7 MHz | `make model` |
| Peaking, worst over bands | 2 dB | 1.07 dB | 1.27 dB | 1.65 dB | `make model` |
| Lock: settling run (behavioural ring and divider) and every check of the transistor runs | 1 | 1 | 1 | see below | `make loop` |
| Settling run: lock after the pump wakes, from 200 ps | | 16.6 ns | 14.7 ns | 16.6 ns | `make loop`, settling run |
| Reference spur at 250 MHz | -35 dBc | -67.8 dBc | -76.8 dBc | see below | `make loop`, ten judged cycles on transistors |
| Reference spur at 500 MHz | -35 dBc | -74.1 dBc | -77.4 dBc | see below | `make loop`, ten judged cycles on transistors |
| Static phase error | 25 ps | 5.9 ps (fb leads) | 2.1 ps (fb leads) | see below | `make loop`, last five judged cycles |
| Drift of the judged offsets | 1 ps a cycle | 0.11 ps | 0.20 ps | see below | `make loop`, ten judged cycles |
| First correction after a 40 ps step, measured over expected | 0.7 to 1.4 | 1.13 | 1.07 | see below | `make loop`, step run on transistors |
| Model against the transistor loop, 40 ps phase step | 20% | 6.1% | 7.5% | see below | `make loop`, step run on transistors |
| Model against the settling run | | 8.4% | 8.7% | 8.6% | `make loop`, settling run |
| Power at 3.0 GHz | 12 mW | 1.04 mW | | | `make loop`, ten judged cycles |

The loop rows above are those of that run at tt and ss. There, the fast corner's
transistor runs stopped at the reference plan, which did not allow a feedback that
leads at the hand-over (the settled offset is -2.0 ps at ff). The plan was mended
and tested on that run's waveform. On the final commit (`make loop` at tt and ff),
the plain operating point of the transistor runs did not converge with any nudge,
the runs started from a transient operating point, and from that start the tt
judged cycles were not in lock (offsets drifting 6.0 ps a cycle to 54.5 ps, static
phase error 56.3 ps, step against the model 104%, spurs -48.2 and -54.4 dBc,
power 1.02 mW). The lock, static phase error and model agreement rows therefore
stand in `signoff/pending`.

Later changes, run one bench at a time (schematic): the loop decks now seed the
corrector's inverters and the detector's `ref` delay line, and the whole transistor
deck at tt then converged on its plain operating point and locked
(`benches/loop.py` run outside signoff at tt, earlier ring: static phase error
5.7 ps, drift 0.08 ps a cycle, correction ratio 1.13, step against the model 6.5%,
spurs -68.2 and -74.9 dBc, 1.04 mW, 6343 s of CPU). The same run at `--reltol 1e-3`
read 5.8 ps, 0.08 ps, 1.12, 6.3%, -67.9 and -74.4 dBc in 6155 s of CPU, so the bench
keeps 1e-4. The ring's V-I share was then raised (`Rvi` 1.0 kOhm, `Nfix` 22 fins),
which the `osc` bench at ff puts at 12.1 to 12.2% overlap (105 C) and 13.8 to
16.8 mV drift margin (-20 C); see doc/blocks/ring.rst. The loop has not been run
on that ring in this run.

The clean-clone CI of commit bc59f2a ran the present ring at every corner and both
ends of supply and temperature (schematic, `signoff run`). It met every oscillator
and model row: fmin 1.89 to 2.33 GHz, fmax 4.42 to 5.74 GHz, least overlap 12.07%
(ff, 105 C, 0.735 V), least drift margin 13.8 mV (ff, -20 C, 0.735 V), systematic
duty 49.555 to 50.474%, gain ratio at least 0.838, ring start 1, bandwidth 12.8 to
21.9 MHz, peaking at most 1.67 dB. The loop locked at tt (static phase error
5.6 ps, drift 0.27 ps a cycle, correction ratio 1.16, step against the model 9.6%,
spurs -67.5 and -74.2 dBc, 1.04 mW). At ff the transistor runs started from a
transient operating point and did not lock, and ss gave no loop figures (see
`signoff/pending`).

The oscillator figures take the ring from a source at the transistor regulator's
DC output for the ring's load. The loop bench's open-loop trim, with the transistor
regulator, needs 1.6 to 7.4 mV less `vctrl` for 3.0 GHz than that table
(`trim_fit_error_mv`), about 0.3 to 1.3% of frequency.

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

The last clean-clone run of `.ci/run` with an empty HOME, on commit bc59f2a with
this machine's ngspice 45 (`/usr/local/bin/ngspice`, the one CI runs) on 8 cores
and nothing else running, took 100.5 minutes of wall time (`signoff run` 6024 s).
That is over the 60-minute limit, and the open item `ci-time` in
`signoff/pending` says so. The benches took about 580 CPU-minutes: 1226 to 1612
CPU-s for each of the 12 oscillator runs, 658 to 866 CPU-s for each model run,
and 7014 CPU-s for the loop at tt and 8878 CPU-s at ff, where 24 operating points
failed before the transient start. The run ended in SIGNOFF FAIL: the ss loop bench
stopped on the corrector's settling check, whose 300 ns run was then put back
to 500 ns. That later commit has not been through CI.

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
