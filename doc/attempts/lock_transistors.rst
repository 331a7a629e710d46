Whole transistor loop at the slow corner
========================================

Row lock_transistors takes correction_ok from bench agreement, which runs the
whole transistor loop at N = 16 for 12 reference cycles, started in lock from
initial conditions, with a 20 ps reference step at cycle 2. Before the loop run
a line-up run of the same deck measures the ring and sets the preset fine
count. In the last CI run the row was met at typical and fast and missed at
slow. The line-up read 4.014355 GHz at 14 units over 1.2 to 2.6 ns, so the
preset was 9 units. The phase then ran away by about 10 ps a cycle (5.2, 18.4,
12.7, 24.9, 34.6 up to 64 ps), the step read +12 LSB with the wrong sign, and
the TDC saturated from cycle 7 on.

Cause
-----

The failure note blamed the bank plates, which relax after the codes load. We
checked this before changing the bench.

- From the CI run's own waveforms, the loop run's ring frequency referred to 14
  fine units (2.881 MHz a unit) fell from 4.0071 GHz over 2 to 4 ns to 4.0005
  GHz over 8 to 10 ns and 3.9977 GHz at 50 ns, against the line-up's 4.0144
  GHz. The ring was therefore about 15 MHz slower over the loop than the
  line-up said, which is the 10 ps a cycle seen.
- The same referral gives a fall of about 3 MHz at typical (25 C) and about
  1 MHz at fast (-40 C), where the row passed.
- Bias and ring alone at slow (plain ngspice, the CI run's slow netlist, codes
  117 and 14 units loaded at 0.2 ns, 2 ps step, 20 ns): 4.0231 GHz over 1.2 to
  2.6 ns, 4.0063 GHz over 4 to 6 ns, 4.0005 GHz over 18 to 20 ns. With vbn and
  vbp held by ideal sources every window moved by the same 0.45 MHz and the
  fall was unchanged, so the bias is not the cause. The plates of the coarse
  bits whose ring node was high at the load started about 0.35 V low and were still rising at 20 ns (mean of the
  bit-6 plate on ring3 0.085 V at 2 ns, 0.19 V at 20 ns), while the plates on
  the node that was low settled within 3 ns. With the bias held and every
  bank capacitor connected, the ring held 1.0981 GHz to 0.004 % over the 20 ns. About 30 CPU
  seconds a run.
- With the code drivers in that deck, driven through 1k with the bridge's 20 ps
  edge at the line-up's load time (0.182 ns), the ring alone followed the whole
  deck within 0.6 MHz from the first feedback edge on (4.00621 against 4.00566
  GHz over 1.66 to 5.65 ns, 4.00275 against 4.00249 GHz over 4 to 6 ns). With
  ideal code sources instead, it relaxed up to 5 MHz more, because the ring's
  phase at the load decides which plates start low.

The hypothesis holds. The relaxation lasts far beyond the line-up, so the
line-up must give the frequency that the ring will have over the loop's
cycles, not over its own first nanoseconds. This is a property of the bench's
start. In the chip the codes hold for microseconds before lock, but each fine
unit that the loop switches off also starts its plate low.

Attempt 1
---------

Change: the line-up runs on to 6 ns and takes the frequency from the 16
oscillator periods between its first two feedback edges, which is the interval
that the loop's first reading integrates, and checks that the oscillator count
there is 16 and the fine count is held.

Run: ``signoff sim signoff/ellteeay.toml agreement --corner slow`` at commit
34c6e23. The line-up gave 4.006147 GHz at 14 units (preset 11.87 units), and
then the bench stopped with "the fine count moved during the line-up run",
because its new check also covered the 20 ps bridge edge at the code load. No
loop run, so no cycle table, correction_ok, power_mw or CPU time.

We did not rerun it. From the CI waveforms the ring at 14 units still loses
about 7 MHz from that interval to the mean over the loop's cycles. At typical
a deficit of about 3.6 MHz already left +12.6 ps at the end against -13.2 ps
at the step, because 12 cycles are shorter than the loop's slow mode. We
expected a 7 MHz deficit at slow to fail the shrink check, an estimate that
was not run.

Attempt 2
---------

Change: the held-count check covers only the interval between the feedback
edges. After the line-up, a ring deck (agreement_start.sp: bias, ring and code
drivers alone from the same initial state, the line-up's codes loaded at its
load time with the bridge's edge) runs on to the last loop edge. Its frequency
change from the line-up's interval to the loop's cycles is added to the
line-up's frequency, and the preset gives 4 GHz over the loop's cycles. The
ring then runs fast during the warm-up interval, so the first loop edge is
placed where the feedback edge of the preset oscillator will come (16 periods
at the line-up frequency moved by the preset's change), with the warm-up edge
one period earlier on the same grid. The vbp start search uses the same deck
with every code low.

Trial on the CI run's slow line-up before the full run: -6.95 MHz from 1.66 to
5.65 ns to the loop's cycles, 3.999194 GHz at 14 units over the loop, preset
14.28 units. The trial (bias point, vbp search and ring deck) took 2.75 CPU
minutes at slow.

Run: ``signoff sim signoff/ellteeay.toml agreement --corner slow`` at commit
7eb9197. The line-up gave 4.006100 GHz at 14 units between its first two
feedback edges, the ring deck -6.954 MHz to the loop's cycles, so 3.999146 GHz
at 14 units and a preset of 14.3125 units. The row is met.

Over the line-up's windows the ring deck agreed with the whole deck within
0.06 to 0.54 MHz (4.01453 against 4.01427 GHz over 1.2 to 2.6 ns, 4.00568
against 4.00562 GHz between the feedback edges, 4.00294 against 4.00249 GHz
over 4 to 6 ns).

Results
-------

Each run is ``signoff sim signoff/ellteeay.toml agreement`` at the corner named,
bench at commit 7eb9197. Phases are the feedback edge minus the reference edge
at the TDC inputs, in ps, for cycles 0 to 11. The step comes at cycle 2.

.. list-table::
   :header-rows: 1

   * - Corner
     - Line-up (GHz at units)
     - Ring deck shift (MHz)
     - Preset (units)
     - Phase by cycle (ps)
     - Step reading (LSB)
     - correction_ok
     - power_mw
     - cpu_minutes
   * - slow
     - 4.006100 at 14
     - -6.954
     - 14.3125
     - -1.28, -2.20, -24.64, -23.85, -19.88, -12.90, -8.40, -3.87, -2.00,
       -0.14, 1.81, 3.78
     - -17
     - 1
     - 0.4567
     - 29.519
   * - typical
     - 4.005797 at 33
     - -1.950
     - 30.8125
     - -2.37, -3.43, -24.26, -23.27, -17.16, -10.89, -6.27, -3.28, -2.10,
       -0.79, 0.44, 0.05
     - -25
     - 1
     - 0.6539
     - 30.792
   * - fast
     - 4.008474 at 38
     - -1.742
     - 31.8125
     - -1.89, -3.61, -24.15, -24.63, -18.23, -11.59, -5.91, -3.27, -1.67,
       -1.06, -1.39, -1.81
     - -32
     - 1
     - 0.9608
     - 42.719

Before the change the last CI run gave 28.130 CPU minutes at slow (row
missed), 29.399 at typical (preset 28.5 units, +12.61 ps at the end against
-13.16 ps at the step) and 38.123 at fast (-20.13 and +3.25 ps).

Cost
----

The line-up now runs to 6 ns instead of 2.6 ns, and the ring deck runs to the
last loop edge. On the shared machine they took about 2.5 and 2.3 minutes of
wall time at slow and typical, and 4.2 and 3.9 minutes at fast, where every
deck steps at 1.5 ps. The bench's total rose by 1.4 CPU minutes at slow and at
typical and by 4.6 at fast, so the fast corner now runs 42.7 minutes against
its 40-minute budget.

A cheaper line-up is open and has not been run. The ring deck followed the
whole deck within 0.26 MHz over 1.2 to 2.6 ns at slow, so the line-up could
stop at 2.6 ns again and take the ring deck's change from that window. That
saves about 3 CPU minutes at fast.
