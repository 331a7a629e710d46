TDC fine step and boundary DNL after trim
=========================================

Rows tdc_fine_step (at most 2 ps) and tdc_boundary_dnl (at most 1 fine step)
hold at the slow corner, after gain trim, worst over the TDC bench's mismatch
seeds. The bench trims each converter by reading a one-stage minus a
zero-stage cal residue over 4 tap pairs at the gain codes that bracket 8 fine
steps, keeps the nearer, and then finds nine code edges around three coarse
boundaries (the two either side of zero and one mid-range) by bisection to
1/8 LSB. Both rows need that whole run, and neither has been measured in CI.

Attempt 1: the full bench in CI
-------------------------------

The bench was built with trim and transfer as above. One converter costs
about 61 conversions at 60 to 90 CPU s, about 1.5 CPU hours at typical,
against the plan's 20 CPU minutes a corner for nominal and seeds. Nominal and
one seed at three corners would add about 6 CPU hours to a CI run of about
7, past the 120-minute limit of a CI run on this machine. CI runs the short
bench (stage, zero points and, from attempt 3 on, the cal readings), and the
rows stay unmeasured there.

Attempt 2: make tdc-full, nominal and 9 seeds at slow
-----------------------------------------------------

Run: ``make tdc-full TDC_SEEDS=9 TDC_JOBS=5`` at commit aea574a, the
converter of 700 devices. The bench was stopped after the first trim deck of
each converter, because no converter could be trimmed. At gain code 8 the
nominal read 6.25 steps a stage and seeds 1 to 4 read 5.75, 4.25, 5.25 and
6.25, against about 8.2 codes a stage in normal mode, and gain codes up to 10
raise the gain by only 18 %. The nominal's cal codes showed the cause: the
zero stage read 2 and the one stage 8, and the first tap pair read 8 in the
warm-up and 10 in the counted conversion at the same input. The cal branch
nodes floated and kept charge from the conversion before, so each reading
depended on the previous one. The circuit fix precharges every cal branch
node each cycle (commit f1373dc). The short bench then read 8.0, 7.5 and 7.5
at typical, slow and fast with nominal devices, history-free.

Attempt 3: make tdc-full, nominal and 5 seeds at slow, rebuilt cal branches
---------------------------------------------------------------------------

Run: ``make tdc-full TDC_SEEDS=5 TDC_JOBS=6`` at commit 870e799, the
converter of 696 devices. At gain code 8 the nominal read 7.50 steps a stage
and seeds 1 to 5 read 6.25, 7.00, 5.50, 8.50 and 5.75.
Gain codes 9 and 10 added 0.75 to 1.0 step at best, so seeds 1, 3 and 5 read
7.75, 6.50 and 7.00 at code 10 and could not be trimmed. Each stopped after
33 conversions in 3 decks, about 33 CPU minutes. The nominal trimmed to code
8 (7.50 and 8.50 at codes 8 and 9), seed 2 to code 10 (8.00) and seed 4 to
code 8 (7.25 and 8.50 at codes 7 and 8). The nominal's transfer search
stopped after 68 conversions in 8 decks (85.4 CPU minutes) with "no input
from 0.51 ps up reads below the edge", because the transfer is not monotonic
at the boundary 6|7: 5.964 ps read code 4, 6.129 ps read -4 (coarse 6, fine
0) and 6.294 ps read 4. A code a whole stage low in a window of about 0.3 ps
is a boundary error of 8 LSB, far past the row's limit of 1. The search of
seeds 2 and 4 was still running when the run was stopped at the end of the session.

The cal readings move with mismatch by 3 steps a stage between seeds, far
more than the gain codes can take up, while the normal-mode conversions of
the same converters give about 8 codes a stage. The likely source is the cal
path, whose three-device stack and small precharge device differ from the
lead path and whose zero does not track the corners (failure notes, TDC).
This was not checked seed by seed. The rows stay open with no worst-seed
figure. The next step is a cal lag with the lead's own two-device stack, which
tracked within 0.005 of a stage in probe decks, and a trim that reads the
nearer code even when two codes do not bracket 8.

Attempt 4: regenerating flops, a cal path for mismatch, crossing times in CI
-----------------------------------------------------------------------------

Change (commit b3f21c0): the coarse flops regenerate from full rail once
their clock has passed (design review G1), the amplifier's unit devices are
3 fins with binary gain legs, the fine line has a top tap and the cal zero
sits at code 1 (G2), the lead taps are 4 fins (G3), and the trim rejects a
pair at the fine line's floor or top. The bench now runs in CI: every
conversion records its crossing times, the fine step comes from the trim's
own cal conversions, and each boundary's DNL from three conversions around
its threshold, which single conversions locate first. Nominal devices and
seed 1 at each corner.

Run: ``signoff sim signoff/ellteeay.toml tdc`` at typical, slow and fast at
commit fd61c90 (the circuits of b3f21c0), stopped before the boundary
figures to leave the machine to the CI run. Every converter trimmed except
seed 1 at slow: the nominal read 8.00 steps a stage at gain code 8 at
typical and slow and 7.75 at fast (8.50 at code 9, so 8 is kept), seed 1
read 8.00 at typical, 8.00 from 3 pairs at fast, and 7.75 at slow, where at
code 9 all four one-stage readings reached the fine line's top (code 11) and
were rejected. Seed 1's fine step at typical is 0.988 ps. The zero-stage
readings no longer sit at the floor for the nominal converter at any corner,
but the slow seed shows the fine line still one code short at its top.

The rows stay open: neither has a figure at slow. The next step is room at
the fine line's top (a twelfth tap, or the one-stage reading of a pair taken
half a stage earlier), and the CI run's boundary figures decide whether the
DNL itself is within 1 LSB.

Attempt 5: even taps, a cal lag on the lead's stack, saved settled states (not landed)
-----------------------------------------------------------------------------------------

Change, in scratch copies only: gate-only dummies so that every tap of the
start line carries the same load (design review H1), then dummies that are
the cal device itself biased as in normal mode; the cal lag built from the
lead's own two-device stack footed on calb (H3); and a bench that starts
each conversion from saved settled node voltages (H5).

Runs, schematic, nominal devices, one deck of zero-point conversions and one
of cal conversions at gain codes 8 and 9 a corner:

- The stage spread reached +2.7 / -2.4 %, +2.4 / -1.9 % and +3.0 / -3.1 % at
  typical, slow and fast with gate-only dummies, and +1.7 / -2.5 %,
  +1.5 / -2.4 % and +2.0 / -3.2 % with cal-device dummies, against 3 %.
- The zero points missed by 1.19, 2.03 and 2.24 LSB with gate-only dummies and
  by 4.06, 2.88 and 5.0 LSB with cal-device dummies, because the stop path
  and the residue zero were not re-centred for the changed line.
- The cal zero read fine code 2 and the one stage 9 to 10 at every corner
  with the new cal lag.
- With cal-device dummies the lead through codes 5, 6 and 7 left within
  0.11 ps of each other at typical, against 1.1 ps on the landed converter.
- One conversion from a saved settled state took 33.0 CPU s at typical, and
  its crossing times were within 27 fs of the same conversion run after a
  warm conversion in one deck.
- The converters had 727 and 736 devices.

Neither converter was merged, because their zero points are outside 1 LSB,
and the saved-state bench was not built into the tdc bench. The rows
tdc_fine_step and tdc_boundary_dnl keep their figures from the CI run of
b3f21c0 (1.027 ps and 2.0 LSB at typical, none at slow).

Attempt 6: even taps, cal-device dummies, the cal lag on its own node, saved states
-----------------------------------------------------------------------------------

Change: every tap of the start line loaded alike, with copies of the cal
branch's tap device as dummies (design review H1, H2); the cal branches as
the lead's stack footed on calb, pulling their own node, merged with the
lag by a NAND (H3); the stop path and the lag line re-centred; the tdc
bench from saved settled states with thresholds from the latch imbalance
(H5).

Runs: the bench's CI command at typical, slow and fast on the schematic,
outside CI, before the commit of this converter (Time-to-digital converter
in the datasheet):

- fine step 1.225, 1.725 and 0.833 ps, worst of the nominal and seed 1,
  against 2 ps;
- boundary DNL 1.000 LSB at every corner, against 1;
- code jump 1 LSB at every corner, and stage spread 1.32 to 1.50 %;
- seed 1's one-stage cal readings reach the fine line's top in one pair of
  four at typical and three at slow at gain code 8;
- 730 devices against 700.

The three rows are met on nominal devices and seed 1. The cal window and
the device count stay open, and ``make tdc-full`` has not been run on this
converter.

Attempt 7: the cal zero at one code, and make tdc-full on this converter
------------------------------------------------------------------------

Change (commit be475dc): the cal branches' foot widened from 9 to 12 fins,
which puts the nominal's zero-stage readings at fine code 1 and its
one-stage readings at 9 in every pair at every corner (design review H3);
the bench finds each boundary's jump by single conversions from the latch
imbalance estimate and converts no input twice.

Runs, schematic, on the circuits and bench of be475dc:

- The bench's CI command at typical, slow and fast, outside CI: fine step
  1.135, 1.633 and 0.776 ps and boundary DNL 1.000 LSB at every corner,
  worst of the nominal and seed 1; seed 1's one-stage readings at the top
  in two pairs of four at slow (kept by the top rule), none at fast, and at
  typical one at gain code 8 before its trim moved to code 7; 13.7, 10.2
  and 13.7 CPU minutes.
- ``make tdc-full`` (20 seeds at slow, ``TDC_JOBS=6``, 21 minutes on 8
  cores beside the settling run, 120.9 CPU minutes): 15 of 20 seeds
  trimmed, 13 of them at code 8, one at 7 and one at 10. Five could not be
  trimmed: every pair of seeds 7 and 14 read the fine line's top at gain
  code 8, seed 2 three pairs at codes 8 and 9 and all four at 10, and every
  pair of seeds 18 and 20 read the floor at code 8.
  Over the nominal and the 15 trimmed seeds the worst fine step is 1.740 ps
  (seed 16) and the worst boundary DNL 3.0 LSB (seed 8, at gain code 10,
  whose code falls from -2 to -3 across the boundary 5|6), with 2.0 LSB for
  seeds 5 and 15 at 6|7 and 1.0 or less for the other 13 converters.

The failure notes (Trim readings at the fine line's top under mismatch)
split the pair spans of seeds 1 and 2 at slow: the lead branches and cal
selects of a pair differ by up to 2 ps, and the same branches set each
seed's zero-stage reading, which here moves the whole seed by one to two
codes, to the floor or to the top. The rows stay open: both are met on the
nominal and seed 1 in CI, but not over 20 seeds. The next step is lead
branches and cal selects wide enough to match (about four times the fins
to halve the spread), with the stop path and lag re-centred, or a fine line
of about 14 codes.
