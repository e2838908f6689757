Feedback clock buffer (fbbuf)
=============================

``fbbuf`` brings the feedback clock out of the macro as ``fb_clk``, the clock
of the control logic's feedback domain (band search and gain calibration
counts, lock detector, reference watchdog). It is three static inverters from
``div2``'s complementary output ``fbb``, so ``fb_clk`` has the polarity of
``fb`` and follows it by one buffer delay. Taking ``fbb`` leaves the detector's
``fb`` net exactly as it was, and the route to the logic and the logic's input
load only the buffer.

Ports
-----

========= ========= ==================================================
Port      Direction Meaning
========= ========= ==================================================
``in``    input     ``fbb`` of ``div2``, 250 MHz in lock, up to 660 MHz
                    in the band search
``out``   output    ``fb_clk``, 0 V to VDD, the polarity of ``fb``
``vdd``   supply    0.665 to 0.735 V
``vss``   supply    Ground
========= ========= ==================================================

Sizing
------

===== ======= ======= =====================================================
Stage NMOS    PMOS    Reason
===== ======= ======= =====================================================
1     1 fin   1 fin   The one gate that ``tb_div`` already hangs on ``fbb``
2     4 fins  4 fins  Fan-out of four
3     16 fins 16 fins Drives the route to the logic and its clock root
===== ======= ======= =====================================================

The load that the benches give ``fb_clk`` is 100 um of clock route to the
logic, in five sections of the ASAP7 flow platform's clock wire (51.4 Ohm and
0.145 fF a um, 5.14 kOhm and 14.5 fF in all, the capacitance times
``wire_scale``), and at its far end the logic's clock-tree root, a buffer of
the kit's cells whose input is a 2-fin ``nmos_rvt`` and a 2-fin ``pmos_rvt``
gate (``benches/fb_clk_load.sp``). The route's resistance, not the buffer, sets
the edge that the logic receives. The logic counts rising edges only, and its
feedback domain is asynchronous to the reference, so the delay enters no timing
path. Give the logic's flow an input transition on ``fb_clk`` of at least the
edge below, scaled to your route (about 200 ps covers the doubled wires).

Results
-------

``tb_fbbuf`` (schematic, 9 to 12 CPU-s a run) drives ``div2`` through 500 Ohm
from a 500 MHz or 1.32 GHz source, gives ``fbb`` the buffer and its load, and
runs a second ``div2`` with ``fbb`` bare beside it, each ``fb`` loaded by the
detector's first two stages. The delays are from ``fb`` at VDD/2 to the port
and to the clock root, the edges are 20 to 80% at the clock root, the shift is
the largest difference between an edge of ``fb`` and the same edge of the bare
copy, and the swing (peak to peak, with its overshoot) is at the clock root over
four ``fb`` periods. Both rates gave the same figures within 0.1 ps, so the
250 MHz ones are given.

====================== ========== ========== ========== ======= ======
Run                    Port delay Root delay Root edges Shift   Swing
                       rise, fall rise, fall rise, fall of fb   (% VDD)
                       (ps)       (ps)       (ps)       (ps)
====================== ========== ========== ========== ======= ======
tt, 25 C, 0.700 V      31.4, 31.5 70.5, 69.3 61.4, 59.2 0       100.2
ss, 105 C, 0.665 V     43.2, 43.0 84.3, 81.9 66.3, 61.6 0       100.2
ff, -20 C, 0.735 V     24.1, 24.3 62.2, 61.5 59.5, 58.1 0       100.1
ss, ``wire_scale`` = 2 54.8, 54.4 137, 132   130, 121   0       100.1
====================== ========== ========== ========== ======= ======

Every period at the clock root matched its ``fb`` period within 0.0003%. At the
crossed corners (``python3 -m sahel.crossings --benches tb_fbbuf``, 60 CPU-s in
all) every case worked: ss at -20 C gave 77.9 ps of root delay and 63.1 ps
edges, ff at 105 C and 0.665 V 69.1 ps and 61.4 ps, and the passive cases
matched their corners.

In the closed loop the ten transistor cycles check the same load at the clock
root (``feedback_clock`` row, ``loop`` bench): one rising edge
after each rising edge of ``fb`` within a quarter of the reference period, at
90% of the supply or more.

Design failures
---------------

Symptom
   ``tb_fbbuf`` at ss and -20 C stopped on a too-small time step at its input
   node, first 2.6 ns into the run and, once the input carried its 0.15 fF of
   wire, 6.6 ns in.
Cause
   The wire capacitors, not the device charges, hold the truncation error in
   check, and the default charge tolerance let the step collapse at an input
   edge, as ``tb_div`` had met before.
Fix
   The deck sets ``chgtol=3e-17`` as ``tb_div`` does. Every case of the crossed
   corners then works, and the figures at tt, ss and ff moved by up to 2.2 ps.
