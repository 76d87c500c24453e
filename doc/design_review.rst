Design review: cases from the second reading of the plan
=========================================================

Cases that a simulation showed to hold for the plan, in the project's words. The first review
(R1 to R10) and the test that covers each finding are in ``docs/review.md``.

Case 1: the plain ramp hides the worst settling step
-----------------------------------------------------

The next stage's sampling network keeps the previous residue through our p1, so each amplify
phase starts from the charge shared with it. Along the plain ramp the residue moves by about
25 mV a step, except at the two code changes, so the ramp never asks the amplifier for the
largest step: a residue of one sign straight after the extreme of the other sign (for example
Vs = +0.4 V after Vs = -0.4 V).

*Shown by*: ``benches/stage.sp`` runs the plain ramp (pass A) and a second pass (pass B) that
precedes each level with an unscored conversion at the opposite residue extreme;
``benches/stage_post.py`` prints both (``residue_err_passa_mv``, ``residue_err_passb_mv``).
Pass B's error is the larger at typical (figures in the README), so the case holds, though with
this core's settling margin the difference is small.

*Rule kept*: ``residue_error_mv`` is the larger error of the two passes, per code region.

Case 2: each p2 rise first applies the previous code to the DAC
----------------------------------------------------------------

With the selects gated by p2 itself, real gates enable the old select at p2's rise and change it
only after the latch and decode delay, so Cs is first driven to the wrong references and
vrefp can meet vrefn through the DAC switches. The co-simulation can't show it, since the latch
and the gating update in one evaluation.

*Shown by*: ``benches/select_timing.sp`` builds the latch and decode of kit cells on
transistors: gated by p2, the old select stays on for about 0.2 ns after p2 rises
(``old_select_pulse_ps``).

*Rule kept*: the selects are gated by p2d, p2 delayed past the latch and decode by kit delay
cells and ANDed with p2 (``p2delay`` in ``cells/stage.spice``); the row
``select_break_before_make`` holds p2d's rise after the decode's settling at every corner. The
co-simulated select follows p2d through the last AND's slow-corner delay, and the code bits
follow p2 through the latch and decode's slow-corner delay. The 0.5 ns select latency of the
plan is not met (row ``select_latency``, pending): waiting out the latch and decode costs
0.32 ns at typical and 0.51 ns at slow before the AND and the drivers.
