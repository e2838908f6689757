Duty-cycle corrector (``dcc``)
==============================

The duty-cycle corrector sits between the reference input and the dual-edge
phase detector. The detector compares falling edges as well as rising ones, so
any duty error on ``ref`` turns into a phase error every half cycle. The
corrector measures the duty of its own output and moves one edge of the
reference until the duty is 50%. It is an integrating loop built from a
current-starved inverter, an output buffer, an RC duty detector and a two-stage
Gm-C integrator.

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

``ref_in`` drives a current-starved inverter (node ``a1``). Its pull-down
current sets the delay of the ``ref`` rising edge and its pull-up current sets
the delay of the falling edge. Three inverters of 1, 2 and 4 fins restore the
slow ramp on ``a1`` to edges of about 5 ps. The path has four inversions, so
``ref`` has the polarity of ``ref_in``.

The two starve currents come from a differential pair that splits a 6 uA tail
according to ``vint`` minus ``vref``. One half feeds the PMOS starve device
through a diode and the other half feeds the NMOS starve device through a
PMOS mirror and an NMOS diode. When ``vint`` equals ``vref`` both currents are
3 uA and the stage delays both edges by the same amount. Raising ``vint``
speeds the falling edge of ``a1`` and slows its rising edge, which lengthens
the high time of ``ref``. Because both currents are mirrored from diodes
referred to their own rail, a step on VDD does not change them directly.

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

The starve devices carry 3 uA at balance, so the ramp on ``a1`` reaches
mid-rail in about 50 ps. A smaller current would give more duty per volt of
``vint`` but a slower ramp and more supply sensitivity at 50% input. Full
correction of 42% and 58% needs ``vint`` to move by about +0.12 V and -0.10 V
from ``vref``.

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
``signoff sim signoff/wip_dcc.toml tb_dcc --corner CORNER``. The testbench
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

.. table:: ``tb_dcc`` results, schematic

   ======================== ======= ======= ======= ==============================
   Figure                   tt      ss      ff      Note
   ======================== ======= ======= ======= ==============================
   ``duty_out_45_pct``      49.92   49.85   50.05
   ``duty_out_50_pct``      49.92   49.86   50.07
   ``duty_out_55_pct``      49.88   49.79   50.03
   ``duty_out_42_pct``      49.93   49.86   50.05
   ``duty_out_58_pct``      49.87   49.77   50.03
   ``duty_err_max_pct``     0.13    0.23    0.07    target 0.5
   ``settle_ns``            137     225     97      target 500, 45% case
   ``delay_ps``             69.4    88.4    52.5    50% case
   ``delay_45_ps``          50.1    60.8    41.5    45% case
   ``rise_ps``              4.3     5.7     3.5     20 to 80%, 45% case
   ``fall_ps``              5.3     6.9     4.4     80 to 20%, 45% case
   ``ivdd_ua``              21.4    16.8    28.7    45% case
   ``vint_42_mv``           502     504     516
   ``vint_58_mv``           285     254     304
   ======================== ======= ======= ======= ==============================

The testbench takes about 2.6 minutes of CPU at tt and 2.8 at ss. The input capacitance of
``ref_in`` is about 0.5 fF (two 2-fin gates, estimated from an AC
measurement of a 4+4-fin inverter). The corrector draws 15 uW at tt, well
inside the 0.5 mW shared with the detector and the pump.

At ff and 105 C (``--corner ff --at temp=105``), ``duty_err_max_pct`` is
0.27 and ``settle_ns`` is 125.

Open problems
-------------

- When the corrector moves an edge, that edge is made on a slow ramp (about
  250 ps on ``a1`` for a 45% input). Its sensitivity to supply noise and
  device noise has not been simulated, so the corrector's share of the
  jitter budget is not confirmed.
- The mismatch run has not been made. The offset figure above is an estimate.
- The testbench loads ``ref`` with a stand-in, not with ``pfd``. With the
  real detector on one of the five cases, the operating point failed at ss
  and the run took 4.5 minutes at tt.
- The operating point of the five-corrector deck at ff and -20 C converges
  only with ``vntol`` relaxed to 10 uV. A single corrector converges with the
  defaults. The cause has not been found, and a larger deck that holds the
  corrector may meet the same problem.
- At ss and -20 C the operating point of the five-corrector deck fails, even
  with the relaxed ``vntol``. A single corrector converges there.
- The point at ff, 105 C and 0.665 V has not been run (``--at vdd=0.665``
  stopped with a signoff error), nor have passives of one extreme against
  transistors of the other.

Design failures
---------------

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
