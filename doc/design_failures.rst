Design failures in the loop benches
===================================

These notes cover failures met while closing the loop. The failures of each block
are noted in its own section of the datasheet.

Behavioural feedback at mid-rail stops the operating point
-----------------------------------------------------------

Symptom
   The settling deck found no operating point ("Transient op failed, timestep too
   small", trouble at ``xdcc.a1``) whenever the behavioural divider output started
   near mid-rail or low, or when its source read ``v(vdd)``.
Cause
   The behavioural output stage then sits in the high-gain region of its inverters,
   and a source whose value follows a supply node adds a Newton path that gmin and
   source stepping could not walk.
Fix
   The behavioural block takes its level from the corner's ``vdd`` parameter, and its
   phase starts 0.75 output cycles in, so that ``fb`` sits high at the operating
   point. Shown by ``make loop CORNER=tt``, settling run.

Duty-corrector preset on its capacitor alone
--------------------------------------------

Symptom
   With only the integrator node ``vint`` preset, ``vint`` moved 150 mV in the first
   nanosecond of the settling run and the reference stopped toggling.
Cause
   The operating point is taken with a static reference, so the integrator's
   amplifier sits far from its working point and the preset charge on the
   integrating capacitor is not its own.
Fix
   Every inner net of the corrector that holds still to 50 mV in the settled run is
   preset from its mean there. Nets that switch are left free, because presetting
   them at their mean made a false reference edge at the start.

First comparison paired with the wrong edge
-------------------------------------------

Symptom
   The settling run started with offsets of -930 ps and slipped cycles before
   locking, and the step comparison read 125%.
Cause
   The dual-edge detector pairs each feedback edge with the reference edge that
   follows it when a feedback edge arrives before any reference edge. A late first
   edge from the duty corrector, just after the operating point, was enough.
Fix
   The reference starts with its first edge after 100 ps, ahead of the partner of
   the first feedback edge, and the pump wakes only after that first feedback edge
   has cleared the detector. Reference edges before the partner only hold UP.

Operating points that fail for one control voltage in a thousand
----------------------------------------------------------------

Symptom
   The open-loop trim stopped at its third step: no operating point at
   ``vctrl`` = 0.35281 V, where 0.35264 V and 0.35282 V converged.
Cause
   The divider's counter outputs float while its clock is low, so the operating
   point of a deck with the divider rests on the shunt conductance and converges or
   not by chance. Options for gmin, source stepping, tolerances and the shunt did
   not change the outcome.
Fix
   Decks with the divider set a legal counter state by ``.ic`` and the shunt, and a
   failed operating point is tried again with ``vctrl`` moved by 20 uV (at most
   40 uV, about 0.007% of frequency). Each run prints the move it needed.
