Logic bench cases across the oscillator's spread
================================================

Row logic_bench is met when every case of the logic bench passes. The bench
runs pll_ctrl in Icarus around the loop model's event-based plant, at the
typical corner table unless a case places its own plant. When the attempts
below were made, three cases ended in cal_fail, each because one ratio's
acquisition missed its 96-cycle limit: start_up_across_plants (the fine unit
0.8 times typical, N = 18), bands_at_range_ends (the plant placed for N = 12
at band 0) and gain_ramp's saturating plant (the fine unit 5.5 times
typical). Since the restart's jump was reworked (attempt records, Start-up
at the fast corner table) start_up_across_plants locks; the other two still
end in cal_fail, bands_at_range_ends at N = 20 for its band-0 plant and at
N = 16 for its band-127 plant, and gain_ramp at N = 20, where the fixed
10-unit kick of the acquisition's zone moves the phase past the converter's
range each way.

Each attempt below was run from reset on the same plants (the corner tables
and the placed plants of the bench's cases), in the logic bench's plant under
Icarus. The design failures note "Start-up across the fine unit's spread"
gives the mechanism in full.

Attempt 1: each corner's own fine unit in the estimate
------------------------------------------------------

Change: the search's last window converted its count change to fine units
with the corner's own fine unit instead of the typical one. Result: the slow
and fast tables still missed the limit, locking at about cycle 95 to 100 of
the ratio, because after the restart the feedback sat a divider start delay
late, outside the converter's range, where the loop had only the phase's side.

Attempt 2: a second count window and the secant through both
------------------------------------------------------------

Change: a second count window at the first estimate and the zero of the line
through both windows. Result: with the limit raised for the trial only, slow
and fast locked, but typical failed at N = 14, because search and check took
65 to 73 of its cycles. An integrator step limit of 4 or 8 units, a zone wait
of 2 cycles, a zone walk halved at each reversal and lower gear or reset
gains were tried on top, and no plant gained while several lost.

Attempt 3: the acquisition now in the design
--------------------------------------------

Change (commit 85aa511): a least-squares slope over the last search window,
the fine unit's scale learned from each settled ratio, a check window until a
scale is known, N = 20 first, no tracking step against the phase while
acquiring, one band up for the first two cycles after each restart, and a
fixed 10-unit kick where the phase gives only its side. Result: typical
start-up in 667 cycles, the slow and fast tables in 700 and 728, the fine
unit 1.25 times typical in 684, relock at most 62 cycles over all 20 changes
of N, 11 of 14 cases passing (CI run of 981f28f). The three cases above fail.

Attempt 4: further changes on top of attempt 3
----------------------------------------------

Tried, each on seven plants in scratch copies, none kept: a check window also
for moves over 64 units once a scale is known, tracking while acquiring only
with the converter saturated, a divider restart at each tracking step while
acquiring, a zone wait of 2 cycles, and a band jump sized from the stored
alpha. Each moved which plant fails (the fast table or the 0.8 plant in turn)
without fixing the band-0 plant, and the alpha-sized jump alone left the
saturating case failing because the kick and walk stay sized in fine units.

Best figure and what is left
----------------------------

Best: 11 of 14 cases, from attempt 3. Every acquisition action (band jump,
kick and walk) is sized in fine units, so its effect on the phase scales
with the loop gain. Sizing all three from alpha, whose product with the
loop gain is fixed by design, is the general fix, and the band-0 plant wants
a check window whenever the search's last trial lies several codes from the
estimate. The row stays in the pending list with this figure.
