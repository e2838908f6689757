Duty-cycle corrector (``dcc``)
==============================

The duty-cycle corrector sits between the reference input and the dual-edge
phase detector. The detector compares falling edges as well as rising ones, so
any duty error on ``ref`` turns into a phase error every half cycle. The
corrector measures the duty of its own output and moves one edge of the
reference until the duty is 50%. It is an integrating loop built from a
current-starved inverter with a loaded ramp node, an output buffer, an RC duty
detector and a two-stage Gm-C integrator.

.. table:: Ports

   ========== ========= ========================================================
   Port       Direction Description
   ========== ========= ========================================================
   ``ref_in`` input     250 MHz reference from outside the macro, VDD level,
                        duty 42 to 58%
   ``en``     input     High runs the corrector. Low holds ``vint`` at the
                        neutral value, and the input duty passes through
   ``ref``    output    Corrected reference, in phase with ``ref_in``, to the
                        phase detector
   ``vint``   output    Integrator output (the control voltage). Brought out
                        only so that a bench can preset it with ``.ic``
   ``vdd``    supply    0.7 V
   ``vss``    supply    Ground
   ========== ========= ========================================================

Operation
---------

``ref_in`` drives a current-starved inverter whose output ``a1`` carries a
50 fF capacitor (``Ca1``). Its pull-down current sets the delay of the ``ref``
rising edge and its pull-up current sets the delay of the falling edge. Three
inverters of 4 fins restore the ramp on ``a1`` to edges of about 5 ps. The path
has four inversions, so ``ref`` has the polarity of ``ref_in``.

The two starve currents come from a differential pair that splits a 12 uA tail
according to ``vint`` minus ``vref``. One half feeds a PMOS diode (``vsp``) and
the other half feeds an NMOS diode (``vsn``) through a PMOS mirror. Each diode
drives its starve device at 32 times its own current through an RC filter
(20 kOhm and 500 fF, nets ``gp`` and ``gn``). When ``vint`` equals ``vref``
both starve devices carry about 0.15 mA at tt and the stage delays both edges by the
same amount. Raising ``vint`` speeds the falling edge of ``a1`` and slows its
rising edge, which lengthens the high time of ``ref``. Because both currents
are mirrored from diodes referred to their own rail, and the PMOS gate filter
returns to VDD, a step on VDD does not change them directly.

The detector low-pass filters ``ref`` and its complement ``a3`` (the input of
the last inverter) through identical two-pole RC networks. A 400 kOhm
resistor to ground in each network scales the mean to 0.8 of duty times VDD,
which keeps the integrator inputs near 0.28 V. The two means are equal at 50%
duty, so the detected error is 11.2 mV per 1% of duty at 0.7 V. Comparing the
two outputs doubles the signal, removes VDD from the balance point and cancels
most of the 250 MHz ripple. A matched divider of VDD in place of the
complement was tried and rejected (see the design failures below).

The integrator is an NMOS pair with a PMOS mirror, followed by a PMOS common
source stage with an NMOS current sink. ``Cint`` (1 pF) is connected from
``vint`` to the first-stage output through ``Rz`` (25 kOhm, about the inverse
of the second-stage transconductance), which removes the right-half-plane
zero. The second stage lets ``vint`` swing from about 0.15 V to VDD minus
0.1 V, and the two-stage gain keeps the residual error under 0.3% at the ends
of that swing.

While ``en`` is low, a transmission gate ties ``vint`` to ``vref``, the first
stage output is parked at its working level (the mirror gate), and the second
stage is switched off. When ``en`` rises, the integrator therefore starts from
the neutral point with no step on ``vint``. ``vref`` is 0.56 of VDD
(0.39 V at 0.7 V), which centres the range of ``vint`` inside the output swing
of the integrator.

Sizing
------

The ramp on ``a1`` is sized for its timing noise. When a ramp of N electrons
is built in a time T, shot noise spreads its crossing by about T / sqrt(N).
The corrected edge of a 45% input takes about 285 ps from ``ref_in`` to the
mid-rail crossing of ``a1`` at tt. ``Ca1`` and the devices on ``a1`` hold about
18 fC there (1.1e5 electrons), which keeps the starve device's own share
under 1 ps. The fast edge then needs a large current (0.23 mA for the 45% case
at tt), so each starve device has 64 fins and each switch 16.

The starve devices run at 32 times the current of their diodes, so the pair,
the diodes and the mirror carry only the 12 uA tail. Unfiltered, the noise of
each diode would reach the ramp 32 times as strong as that of the starve
device itself. The RC filter on each starve gate passes it only below about
12 MHz, and 500 fF keeps the filter's own kT/C noise at about 90 uV on the
gate. The diodes have 2 fins so that one of them can take the whole tail at
ss without pushing the pair into triode.

Full correction of 42% and 58% needs ``vint`` to move by about 0.07 V either
side of ``vref`` at tt.

The integrator input pair (LVT) and its mirror (RVT) use 64 fins each, so
that the input offset stays small against the detector gain. They carry only
23 nA a fin, so the higher thresholds are used to keep them clear of leakage
at ff and 105 C. At 15 mV sigma for one fin, each
pair contributes about 2.7 mV sigma, and the total of about 3.8 mV sigma is
0.33% of duty (1.0% at three sigma). This is an estimate. The mismatch run of
the corrector has not been made. The second stage carries twice the current
of one mirror side (128 fins), so its input sits at the mirror gate level.

The detector poles are at about 2 ns and 1.3 ns. They settle within the 20 ns
before ``en`` rises in the testbench and stay well above the loop crossover.

Results
-------

All figures are from schematic simulation of ``tb_dcc`` with
``signoff sim signoff/sahel.toml tb_dcc --corner CORNER``. The testbench
drives five correctors at once from 250 MHz pulses with 20 ps edges through
200 Ohm, at 45, 50, 55, 42 and 58% duty. ``en`` rises at 20 ns and the run
ends at 600 ns. Each output is loaded by an inverter of 4+4 fins with 0.5 fF,
which is a heavier load than the first stage of the phase detector. The
output duty is the mean high time over the last ten periods, taken at VDD/2
crossings. The settling time is counted from the rising edge of ``en`` until
the duty of the 45% case stays within 0.5% of 50%, period by period. The
delay is taken from ``ref_in`` at the block pin to ``ref``, rising edges, in
the 50% case. The supply current is the mean over the last ten periods of the
45% case and includes the output load.

The edge noise is estimated from a noise analysis of a sixth corrector
(``Xnoise``). Its ``vint`` is held at the mean of the 45% or 55% case over the
last ten periods and its ``a1`` at VDD/2 by a source, and ``ref_in`` sits at
VDD for the rising edge of ``ref`` or at 0 for the falling edge. The current
noise in the holding source is weighted by the ramp window
abs(sin(pi f T) / (pi f))^2 and integrated from 100 kHz, the low end of the
jitter band, to 100 GHz. T is the ramp time from the VDD/2 crossing of
``ref_in`` to that of ``a1`` in the last period (``ramp_*_ps``). The root of
the integral is the charge spread at the crossing, and dividing it by the held
current (``ramp_current_*_ua``) gives the spread of the edge. The estimate
covers the starve devices, their diodes and filters, the pair, the tail, the
bias and ``vref``. The integrator, whose output is held, and the output
inverters are left out. The figures are estimates from simulated device
noise. The ASAP7 cards carry no noise parameters, so BSIM-CMG defaults set the
flicker noise. The testbench prints no noise figure for a ramp it could not
read or a held current that flows the wrong way, and then fails the run.
The same analysis of the 45% falling edge at tt, run in ngspice alone with
finer steps up to 1 THz, gave 1.158 ps against 1.157 ps. Split by frequency, 0.91 ps of
it comes from below 20 MHz, where the loop passes reference noise, and
0.48 ps from below 1 MHz. Starting the integral at 10 kHz gives 1.172 ps.

.. table:: ``tb_dcc`` results, schematic

   ============================= ======= ======= ======= ==============================
   Figure                        tt      ss      ff      Note
   ============================= ======= ======= ======= ==============================
   ``duty_out_45_pct``           50.04   50.01   50.14
   ``duty_out_50_pct``           50.03   50.00   50.14
   ``duty_out_55_pct``           50.02   49.99   50.14
   ``duty_out_42_pct``           50.04   50.00   50.14
   ``duty_out_58_pct``           50.02   49.96   50.14
   ``duty_err_max_pct``          0.039   0.043   0.142   target 0.5
   ``settle_ns``                 137     185     125     target 500, 45% case
   ``delay_ps``                  148.2   216.2   92.2    50% case
   ``delay_45_ps``               104.4   158.5   64.0    45% case
   ``rise_ps``                   3.9     5.8     3.4     20 to 80%, 45% case
   ``fall_ps``                   4.2     5.5     3.6     80 to 20%, 45% case
   ``ivdd_ua``                   38.6    33.4    48.0    45% case
   ``vint_42_mv``                462     450     485
   ``vint_58_mv``                316     299     330
   ``ramp_rise_45_ps``           80      126     47      ``ref_in`` to ``a1``
   ``ramp_fall_45_ps``           285     326     257
   ``ramp_rise_55_ps``           266     324     224
   ``ramp_fall_55_ps``           90      143     52
   ``ramp_current_rise_45_ua``   228     161     338     held at VDD/2
   ``ramp_current_fall_45_ua``   61      61      55
   ``ramp_current_rise_55_ua``   66      61      64
   ``ramp_current_fall_55_ua``   200     137     299
   ``edge_noise_rise_45_ps``     0.21    0.32    0.13    target 2, estimate
   ``edge_noise_fall_45_ps``     1.16    1.06    1.35    target 2, estimate
   ``edge_noise_rise_55_ps``     1.18    1.22    1.24    target 2, estimate
   ``edge_noise_fall_55_ps``     0.19    0.27    0.12    target 2, estimate
   ============================= ======= ======= ======= ==============================

Each corner runs at the supply and temperature that ``signoff`` gives it:
0.7 V and 25 C at tt, 0.665 V and 105 C at ss, 0.735 V and -20 C at ff. The
testbench took 906, 833 and 891 s of CPU at tt, ss and ff. The input
capacitance of ``ref_in`` is about 4 fF (two 16-fin gates, scaled from an AC
measurement of a 4+4-fin inverter). The corrector draws 27 uW at tt, well
inside the 0.5 mW shared with the detector and the pump.

At ff every operating point of the deck, those of the noise analysis
included, is found only by ngspice's transient operating point, after gmin
and source stepping have failed.

At ff and 105 C (``--corner ff --at temp=105``, 874 s of CPU),
``duty_err_max_pct`` is 0.38 (the 50% case reads 50.35%), ``settle_ns`` is
105, and the edge noise is at most 1.25 ps (45% falling edge). Before the
ramp was rebuilt, ``duty_err_max_pct`` was 0.27 there. The cause of the
larger offset has not been traced.

Timing noise
------------

The loop's noise model takes the corrected edges from the edge noise bench
(``make edge-noise CORNER=c``, schematic), which drives the corrector as the
loop bench does: the 45% reference with 20 ps edges through 100 Ohm, with the
detector's first two input stages as the load. The integrator is held by a
source at the level that gives 50% duty, interpolated from three runs of
three reference cycles with ``vint`` held 20, 45 and 70 mV above ``vref``
(scaled with the supply). It stands for the loop bench's settled mean, from
which it differs by the integrator's residual duty error (0.04% at tt, well
under 1 mV of ``vint``). The ramp of each edge is held at VDD/2 as in
``tb_dcc`` above. The three inverters behind the ramp are added as switching
stages, each the integrated output noise at its switching point over the
square of its output slope (the method is given in the detector's section),
and the parts add in root-sum-square.

.. table:: Corrected edges, edge noise bench, schematic (estimates)

   ===================================== ======= ======= =======
   Figure                                tt      ss      ff
   ===================================== ======= ======= =======
   ``edge_corrector_vint_v``             0.448   0.427   0.478
   ``edge_corrector_ramp_rise_fs``       214     320     129
   ``edge_corrector_ramp_fall_fs``       1138    1062    1285
   ``edge_corrector_inverters_rise_fs``  294     480     178
   ``edge_corrector_inverters_fall_fs``  615     857     467
   ``edge_corrector_rise_fs``            364     577     220
   ``edge_corrector_fall_fs``            1294    1364    1367
   ``edge_corrector_fs``                 950     1047    979
   ``edge_corrector_flicker_pct``        1.1     1.2     0.8
   ===================================== ======= ======= =======

The ramp figures agree with ``edge_noise_rise_45_ps`` and
``edge_noise_fall_45_ps`` of ``tb_dcc`` within 5% at every corner. Thermal
noise dominates, and flicker is about 1% of the variance. Most of the slow
edge's noise still lies below 20 MHz, because the starve gate filters pass the
thermal noise of the diodes only below about 12 MHz. The source ``corrector``
(place REFERENCE) keeps that shape. The part of each ramp's noise that comes
from the tail reference (``Rbias``, ``Nbias`` and ``Natail``) moves both edges
the same way, because the tail feeds both starve mirrors, so it is folded once
at 500 MHz for both edges (``edge_corrector_bias_rise_fs``,
``edge_corrector_bias_fall_fs`` and their common part
``edge_corrector_common_fs``). The rest of each edge's excess-time density is
folded at 250 MHz, and the two edges take turns at 500 MHz as independent
errors (doc/noise.rst, "Edges at both comparisons"). For white edges this is
the level of white edges at 500 MHz with the mean square of the two sigmas
(``edge_corrector_fs``). The figures are estimates from
simulated device noise and sensitivities. The ASAP7 cards carry no noise
parameters, so the BSIM-CMG defaults set the flicker noise. The estimate took
107, 103 and 91 s of CPU at tt, ss and ff (ngspice 45 through ``signoff
sim``), and the whole bench with its lock point 209, 201 and 214 s.

Open problems
-------------

- The edge noise estimate leaves out the integrator and the output inverters,
  and the ramp's sensitivity to supply noise has not been simulated.
- The mismatch run (``make match``, 20 seeds) leaves up to 1.08% (tt), 0.84%
  (ss) and 1.76% (ff) of reference duty error, against the 1% stretch row, and
  its corrector rings for hundreds of nanoseconds after a large error
  (``doc/match.rst``).
- The testbench loads ``ref`` with a stand-in, not with ``pfd``. With the
  real detector on one of the five cases, the operating point failed at ss
  and the run took 4.5 minutes at tt (both with the corrector before its
  ramp was rebuilt).
- The operating point of the five-corrector deck at ff and -20 C converges
  only with ``vntol`` relaxed to 10 uV. A single corrector converges with the
  defaults. The cause has not been found, and a larger deck that holds the
  corrector may meet the same problem.
- At ss and -20 C the operating point of the five-corrector deck failed, even
  with the relaxed ``vntol``, before the ramp was rebuilt. A single corrector
  converged there. Neither has been run on the current netlist.
- The point at ff, 105 C and 0.665 V has not been run (``--at vdd=0.665``
  stopped with a signoff error), nor have passives of one extreme against
  transistors of the other.

Design failures
---------------

Edge made from a thousand electrons
   The corrected edge was made by 1-fin starve devices on a bare ``a1`` and
   carried 12 to 20 ps rms of shot noise. ``Ca1``, the 32:1 filtered starve
   mirrors and the larger switches were added (doc/design_failures.rst,
   "Corrector edge made from a thousand electrons").

Diodes too small for the tail
   With 1-fin diodes, the 42% case stopped at 49.1% with ``vint`` at 0.63 V
   on the SS models at 0.7 V and 25 C (exploration run of the 42% and 58%
   cases, 400 ns). The diodes have
   2 fins (doc/design_failures.rst, "Corrector diodes too small for the tail").

Slow output edges
   With only one inverter after the starved stage, the falling edge of
   ``ref`` took 146 ps (20 to 80%) when the stage corrected 8% (open-loop
   sweep of ``vint`` at tt). An inverter cannot restore a ramp of several
   hundred picoseconds in one stage. Two more inverters were added, which
   also makes the output non-inverting.

Control range outside the integrator swing
   With ``vint`` driving the starve gates directly, the duty hardly moved
   between 0.30 and 0.40 V and full correction needed 0.2 to 0.5 V (same
   sweep). The starve currents were moved to a differential pair driven by
   ``vint`` against ``vref``.

Detector not settled when ``en`` rises
   With 100 fF detector capacitors, the detector outputs were still 0.3 V
   apart at 19 ns at ss, and the integrator first ran the wrong way for every
   case. The capacitors were reduced to 25 fF.

Finite integrator gain
   With a single-stage integrator (a five-transistor OTA into ``Cint``), the
   58% case stopped at 50.58% at ss with ``vint`` at 0.215 V, where the input
   pair had little drain voltage left. With ``vref`` raised from VDD/2 to
   0.56 VDD, the 42% case stopped at 49.55% with ``vint`` at 0.52 V (both
   ``tb_dcc`` at ss). The residual grows with the distance of ``vint`` from
   the mirror level, because the single stage has a gain of only about 40.
   The integrator became two stages.

Second stage fighting the hold switch
   In the first two-stage version, the floating first-stage output turned the
   second stage fully on while ``en`` was low, and ``vint`` sat at 0.66 V
   instead of ``vref`` (exploration run at ss). The first-stage output is now
   parked at the mirror gate and the second stage is switched off while
   ``en`` is low.

Right-half-plane zero
   With ``Cint`` straight from ``vint`` to the first-stage output, ``vint``
   rang for several hundred nanoseconds at ss, because the zero at the
   second-stage transconductance over ``Cint`` (about 7 MHz) sat near the
   loop crossover. ``Rz`` was added in series with ``Cint``.

Divider reference
   A matched divider of VDD in place of the complement halved the detector
   gain and left the 250 MHz ripple uncancelled. At ss, the 45% case was
   still at 49.77% after 575 ns (exploration run at ss). The complement was
   kept.

Operating point at ff and -20 C
   The five-corrector deck failed its operating point at ff (``tb_dcc`` at
   ff). Relaxing ``vntol`` to 10 uV in the testbench made it converge. With
   the real phase detector on the 45% case, the operating point failed at ss
   and the ff run stopped on a time step too small at the ``en`` node, so the
   detector was replaced by a stand-in.

Leakage at ff and 105 C
   With an SLVT input pair and an LVT mirror, every case stopped 0.75 to 1.0%
   above 50% at ff and 105 C (``tb_dcc`` at ff with ``--at temp=105``). At
   23 nA a fin these devices ran close to their leakage, and the pair was
   left with about 12 mV of gate-source voltage. The pair became LVT and the
   mirror and second stage RVT, which brought the worst error there to 0.27%.
