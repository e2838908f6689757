# SAHEL

SAHEL is a quadrature clock generator for the four-way time-interleaved ADC of an
ASAP7 system on chip. It multiplies a 250 MHz reference by 10, 12 or 14 and drives
four phases, 90 degrees apart, into the samplers. It is a type-II charge-pump PLL
whose detector compares both edges of the reference and the feedback, after
Ahmed and Mason's dual-edge detector. An integrating duty-cycle corrector keeps
the reference duty error from becoming a phase error every half cycle. The ring
oscillator runs on its own regulated rail and is tuned coarsely by eight capacitor
bands and finely by the loop's control voltage. Every analog block is transistors
on the ASAP7 0.7 V models, and the design is pre-layout.

```
ref_in --> dcc --ref--> pfd --up/dn--> cp --vctrl--+--> ring (vreg) --> obuf x4 --> clk0 clk90 clk180 clk270
                         ^                    lf --+     ^    |
                         |                              ldo   |
                         +--fb-- div2 <-- div57 <-- divbuf <--+
```

## Results

Every figure below is from a schematic simulation (nothing is drawn on ASAP7),
and each names the run that made it. The rows are those of the specification.

| Figure | Limit | tt | Run |
|---|---|---|---|
| Lock, closed loop | 1 | 1 | `make loop CORNER=tt`: settling run (behavioural ring and divider) and ten cycles on transistors |
| Reference spur at 250 MHz | -35 dBc | -53.7 dBc | `make loop CORNER=tt`, ten-cycle transistor run, clk0 edges |
| Reference spur at 500 MHz | -35 dBc | -60.2 dBc | `make loop CORNER=tt`, ten-cycle transistor run, clk0 edges |
| Static phase error | 25 ps | 7.2 ps (fb leads) | `make loop CORNER=tt`, ten-cycle transistor run, last five cycles |
| Power at 3.0 GHz | 12 mW | 0.72 mW | `make loop CORNER=tt`, ten-cycle transistor run |
| Model against settling run, phase step | 20% | 5.5% | `make loop CORNER=tt`, settling run against the model |
| Bandwidth, least over bands | 10 MHz | 9.4 MHz (not met) | `make model CORNER=tt`, model fitted to the ring and pump runs |
| Bandwidth, greatest over bands | 25 MHz | 17.0 MHz | `make model CORNER=tt` |
| Peaking, worst over bands | 2 dB | 1.32 dB | `make model CORNER=tt` |
| Lowest frequency, slowest band at 25% of the window | 2.4 GHz | 1.87 to 1.97 GHz | `make osc CORNER=tt`, both ends of supply and temperature |
| Highest frequency, fastest band at 75% of the window | 3.6 GHz | 4.78 to 5.65 GHz | `make osc CORNER=tt` |
| Least band overlap | 8% | 13.4% | `make osc CORNER=tt` |
| Systematic quadrature error, no mismatch | | 0.002 to 0.017 degrees | `make osc CORNER=tt` |
| Systematic duty of the phases, no mismatch | 48 to 52% | 51.0 to 51.2% | `make osc CORNER=tt` |
| Whole loop on transistors, settling from 246 ps | | locked 134.5 ns after the pump woke, frequency within 0.015%, static phase error 1.3 ps; the 640 ns run took 1250 s with the session's ngspice build on a loaded machine | `make loop-full CORNER=tt` |

The loop figures are those of the `loop` bench in `make test` on a clean clone,
which runs `make loop` at every corner. At the slow corner the loop also locks on
transistors, with -65.2 dBc, -70.9 dBc, 3.9 ps and 0.57 mW, and the settling run
agrees with the model within 8.7%. At the fast corner the ten-cycle run does not
start yet (see `signoff/pending`). The whole-loop run below was made before the
ring runs of the bench were lengthened from 2.5 to 3 ns a step.

The settling run locks 20 ns after the pump wakes and ends 1 ps from zero error.
In the ten-cycle run every reference cycle holds 12 output cycles and the first
correction has the right sign.

The sign-off report in `build/signoff/sahel/` holds every row at every corner,
and `signoff/pending` lists what is not met or not built yet, each with its reason.
The datasheet is `doc/datasheet.rst`.

## Getting started

You need the tools of this machine's image on the PATH: `ngspice` (45, with OSDI),
the ASAP7 models under `$PDK_ROOT`, `make`, Python 3 with numpy, scipy, matplotlib
and pytest, and `signoff`, the sign-off command that judges the project. Only a
verdict of SIGNOFF PASS, on the last line of `signoff run`, is signed off.

```
make loop CORNER=tt     # closed loop at 3.0 GHz, prints lock, spurs, static phase error, power
make test               # unit tests, then signoff run signoff/sahel.toml, then the open items
```

`.ci/run` installs the Python packages and runs `make test`.

## Other targets

| Target | What it runs |
|---|---|
| `make model CORNER=c` | Ring and pump at the corner, then the phase-domain model over every band |
| `make osc CORNER=c` | Regulator, ring, buffers and divider: range, overlap, drift, quadrature, start-up |
| `make loop-full CORNER=c` | The whole settling run with every block on transistors |
| `make review-f2 CORNER=c` | A timed 10 ns slice of the whole deck and the ten cycles at 1 ps steps |
| `make tb_dcc` ... `make tb_obuf` | One block testbench at `CORNER` |
| `make plots` | Tuning curves and lock transient from the last `make loop` run |

## Layout of the repository

| Path | Contents |
|---|---|
| `circuits/` | One SPICE subcircuit per block, and the macro `sahel.sp` |
| `benches/` | Block testbenches (`tb_*.sp`) and the command benches `osc.py` and `loop.py` |
| `sahel/` | Measurement code, the loop model and the ngspice runner |
| `tests/` | Unit tests of the measurements and the model |
| `signoff/` | The sign-off configuration, the locked limits and the open items |
| `doc/` | Datasheet, design review, failure notes and plots |
