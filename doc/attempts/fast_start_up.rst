Start-up at the fast corner table
=================================

The specification asks for lock from reset, band search for all five ratios
included, within 3 us at every corner. The row lock_time waits for the model
bench, and until then the logic bench stands in. Its cases
start_up_across_plants and start_up_ring_phases run start-up from reset with
each corner table. Before these attempts the fast table ended in cal_fail
at N = 18 at all eight ring phases.

Every restart in calibration lets the ring, div2 and counter go on one
reference edge, and the first feedback edge comes a fixed lag later. At fast
the divider bench's line is 149.1 ps + 1.019 T, 353 to 489 ps over the five
ratios. The sequencer took the lag out by running one band up until the
converter no longer read saturated late. At fast one band moves the phase
24 to 39 ps a cycle (the corner table's frequency law at the five ratios'
codes), so that jump took 9 to 20 cycles of the ratio's 96 with the right
starting word and 23 at N = 14, whose starting word was 12 units low. The
jump also stops on a reading one cycle old, so its last cycle could carry
the phase past the converter's early end. At N = 18 the first reading in
range was -15 LSB, the next was saturated early, and the walk from there
took the rest of the ratio's cycles. The failure note "Restart lag at the
fast corner" gives the mechanism.

We ran each attempt from reset on copies of the tree, with the logic bench's
own cases (``python3 benches/logic.py``, or its case start_up_across_plants
alone). Figures are start-up cycles from enable to lock, logic in Icarus
around the loop model's plant, not a transistor run.

Attempt 1: a mirror cycle at the end of a one-band jump
-------------------------------------------------------

Change: when the one-band jump stops, one cycle one band below the band
undoes the jump's last cycle. Undone on every stop, the fast table still
ended in cal_fail at N = 14 and the fine unit 0.8 times typical at N = 18,
because with the acquisition's starting word some 12 units off the mirror
overshoots by twice that word error. Undone only when the stopping reading
lies past the middle, which is when the last cycle certainly took the phase
out of range, every plant locked. Typical took 695 cycles, slow 723 and fast
750, at the limit, with N = 18 in 95 of its 96 cycles and N = 14 in 94. The
jump at fast and low N still took up to 23 cycles. Not kept alone, because
it leaves no margin.

Attempt 2: two bands, and a one-band approach after a pass over the range
-------------------------------------------------------------------------

Change: the jump runs two bands up and always ends with its mirror. A jump
that passes the whole range in one cycle is followed by one band down from
the early side. A variant mirrored a one-band approach when its last reading
lay within 26 LSB of its far end instead of past the middle. Typical took
687 cycles, slow 711 and fast 713, but the fine unit 0.8 times typical ended
in cal_fail at N = 18, and reference_loss and gain_trim_clipped failed as
well (six failing cases, against three with attempt 1). Neither the 26-LSB
variant nor the earlier capture of attempt 3 changed these, and the 26-LSB
rule put typical in cal_fail when used with one band. Not kept.

Attempt 3: three bands, and the frequency capture one cycle earlier
-------------------------------------------------------------------

Change (this landing): as attempt 2 with three bands (fewer above code 124),
a one-band approach mirrored only past the middle, and the frequency
capture taking the first pair of readings after the jump, while jump_age is
1 instead of 2. That pair already spans no jump cycle, and at a large word
error the pair one cycle later had already left the range. The whole bench
gave these results:

- typical 673, slow 699 and fast 690 cycles at all eight ring phases
- the fine unit 0.8 and 1.25 times typical 730 and 687 cycles
- relock in at most 62 cycles
- three failing cases (bands_at_range_ends, gain_ramp on its saturating
  plant, gain_trim), as before the change less the two fast-table cases
- the logic fault still printing ``tracking_steps_late = 42``

Kept. Near the ends of the coarse range the jump is narrower. Within two
codes of code 0 a three-band jump has no room for its mirror and simply
stops, and at code 127 the jump is the word a band up.

Margin on the lag
-----------------

We also ran start_up_across_plants on copies of the tree with its plant
list replaced, at each corner table, by six restart lines. One is the line
154.5 ps + 0.972 T that a schematic run of the restart with pll_core's own
loads gave at fast, which was not run in this project. The others are
100, 200 and 250 ps + 1.0 T, and 150 ps + 1.5 T and + 0.5 T. The table
gives start-up cycles, or cal_fail.

.. list-table::
   :header-rows: 1

   * - table, restart line
     - before (commit df0facb)
     - attempt 3
   * - fast, 154.5 + 0.972 T / 100 + T / 200 + T
     - cal_fail / 724 / cal_fail
     - 686 / 693 / 704
   * - fast, 250 + T / 150 + 1.5 T / 150 + 0.5 T
     - cal_fail / cal_fail / cal_fail
     - cal_fail / cal_fail / 705
   * - typical, 154.5 + 0.972 T / 100 + T / 200 + T
     - 698 / cal_fail / 707
     - 685 / cal_fail / 683
   * - typical, 250 + T / 150 + 1.5 T / 150 + 0.5 T
     - 738 / 743 / 699
     - 702 / 711 / 697
   * - slow, 154.5 + 0.972 T / 100 + T / 200 + T
     - 720 / 710 / 706
     - 712 / 702 / 694
   * - slow, 250 + T / 150 + 1.5 T / 150 + 0.5 T
     - cal_fail / cal_fail / 727
     - cal_fail / cal_fail / 697

Attempt 3 locks every plant that the tree before it locked. At fast it
locks lines from about 170 ps shorter (150 ps + 0.5 T at N = 12) to 50 ps
longer than the divider bench's. A line about 100 ps longer still fails at
fast, at N = 20, the first ratio, whose starting word carries the largest
error, and at slow, at N = 12 or 14. The typical table with a line 65 ps
shorter fails at N = 14, where the search's estimate lies more than a band
from the target. These failures come from the starting word's error after
the jump, not from the jump's length. The plant carries a fixed lag. The
slower ring for a few cycles after the third feedback rise while the bias
line recovers (5.0 to 7.4 ps more over 16 ns at typical, coarse 91, in the
same outside run) is not in it.

Start-up with the lag of a settled ring
---------------------------------------

The divider bench now lets the ring run 20 ns before it stops it, so the
bias line has settled as it has in the chip before every restart. At fast
the restart lag then lies 70 to 80 ps above the line that attempt 3 was
tuned on (Dividers, Restart in the datasheet). With it, attempt 3 ended in
cal_fail with the fast table at all eight ring phases. The jump took the
lag out as before, but where it stopped depended on the lag within one
jump cycle, and with the starting word 20 units off the phase left the
range again one or two cycles after the mirror. The walk by the phase's
sign then used up the ratio's 96 cycles.

We compared each attempt on copies of the tree over one sweep of start-ups
from reset, logic in Icarus around the loop model's plant, with restart
lines from a schematic run outside this project (fast 237.5 ps + 0.974 T,
typical 215.6 ps + 0.957 T, slow 215.9 ps + 0.958 T). The sweep holds 124
start-ups: at fast the line's fixed part from 187.5 to 285.5 ps in 7 ps
steps, at typical and slow from 50 ps below to 50 ps above the line in
10 ps steps, 25 seeds of each corner's phase noise on the line, and the
fine unit 0.8, 0.9, 1.1 and 1.25 times each corner's. Attempt 3 locked 89
of them, 16 of 44 at fast, 39 of 40 at typical and 34 of 40 at slow.

Attempt 4: a longer ratio limit, narrower jumps, a longer gear
---------------------------------------------------------------

Change: each alone, on attempt 3: two-band jumps, a ratio limit of 112
cycles in place of 96, and that limit with the acquisition gear restarted
at the jump's end. On 13 start-ups of the sweep (each table's line and
lines 50 ps either side, at fast 20 ps either side as well, and the fine
unit 0.8 and 1.25 times typical) they locked 8, 9 and 9, against 8 for attempt 3,
and none locked the fast line itself. The longer limit also brought a
fast start-up to 729 cycles of the 750. Not kept.

Attempt 5: captures from the jump's stop and a retried landing
--------------------------------------------------------------

Change: the reading that stopped the jump and the first reading after the
jump set the integrator before the first pair of neighbouring readings
can. Across a mirror half their difference is one cycle's drift, after a
one-band stop without a mirror their difference is the drift on the
jump's band, a pair step from the band. A landing still saturated is
tried once more, by a late mirror after an unmirrored stop and by a
one-band jump after a mirror. The sweep locked 113 of 124, 35 of 44 at
fast (13 of the 15 lines, 18 of the 25 noise seeds, all four fine units),
40 of 40 at typical and 38 of 40 at slow, with start-up at most 741
cycles. Kept.

Attempt 6: the measured gain in the capture, a learned first step, a kick
-------------------------------------------------------------------------

Change: each on attempt 5: the capture's gain scaled by the loop gain that
the ramp at N = 20 measures, since at fast the nominal gain leaves 24 % of
the drift; a first jump cycle of 0.6 times the lag learned at the ratio
before, scaled to the ratio; and a one-cycle word kick after the capture
that also takes out the phase. The sweep locked 109 (measured gain), 108
(learned step) and 106 (both) of 124, and with the kick a shorter sweep
of 27 start-ups locked 21 where attempt 5 locked 25. Each moves where the
jump ends as much as it shortens it. Not kept.
