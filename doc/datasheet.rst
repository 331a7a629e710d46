Ellteeay datasheet
==================

Ellteeay multiplies a 250 MHz reference by N = 12 to 20 (even) for a 3.0 to
5.0 GHz core clock. This sheet holds the figures of the first loop. Every
figure is from a schematic simulation in ngspice with the kit's BSIM-CMG
models and single wire loads (0.15 fF on every local net), and names the
bench that made it. Nothing is extracted. The logic's figures come from its
own bench, which runs the RTL in Icarus around the loop model's plant
(``model/``) and says so, and no row of the model itself is measured yet.
The corners are typical (TT, 0.70 V, 25 C),
slow (SS, 0.665 V, 125 C, R and C +15 %) and fast (FF, 0.735 V, -40 C, R and
C -15 %).

Unless a line says otherwise, the block figures below were taken while the
blocks were designed, with ``signoff sim`` on the bench named, at the state
of the circuits that is committed. The CI run gives the same benches again
at every landing. Where CI runs a shortened bench, the section says so.

Blocks and ports
----------------

.. list-table::
   :header-rows: 1

   * - block
     - ports
     - devices
   * - bias
     - vdd vss en vbn vbp
     - 19
   * - dco
     - vdd vss en vbn vbp c[6:0] f[47:0] out
     - 97
   * - div2
     - vdd vss clk rst q
     - 12
   * - divider
     - vdd vss clk m[3:0] rst_n out s[4:0]
     - 294
   * - sa_flop
     - vdd vss clk d db q
     - 13
   * - sa_flop_regen
     - vdd vss clk ckd d db q
     - 15
   * - tdc_coarse
     - vdd vss start stop cal q[11:0] res_lead res_lag
     - 438 with its 12 flops
   * - tda
     - vdd vss in_lead in_lag g[3:0] out_lead out_lag
     - 86
   * - tdc_fine
     - vdd vss start stop q[10:0]
     - 206 with its 11 flops
   * - tdc
     - vdd vss start stop cal g[3:0] qc[11:0] qf[10:0]
     - 730 (assembly)
   * - clk_mux
     - vdd vss clk_dco clk_ref sel lor rst_n out
     - 148
   * - clk_driver
     - vdd vss in out
     - 8
   * - ref_buf
     - vdd vss in out
     - 4
   * - code_inv
     - vdd vss in out
     - 2
   * - pll_core
     - vdd vss ref_in clk_out bias_en dco_en, logic codes, logic controls, clk_ref clk_div qc qf s
     - assembly

A high DCO port connects its capacitor, so a high port lowers the
frequency. Every logic output reaches the core through a ``code_inv``
inverter inside ``pll_core``, so the logic's coarse and fine words rise with
frequency. Ratio, gain and control bits pass two inverters and keep their
polarity. The TDA gain word is binary (g2..g0 = code - 6, g3 unused), with
legs of 3, 6 and 12 fins.

``pll_core`` has ports for the logic that the plan's table does not list
(bias_en, dco_en, sel, lor, the two resets, clk_div and the divider state).
The logic drives each of them, but the agreement deck keeps its own sources
on the enables, sel, lor and the two resets, because the logic holds them low
until its preset loads while the ring starts from initial conditions at t = 0
(Logic, Co-simulation).

The logic's enables connect to ``pll_core`` as follows:

.. list-table::
   :header-rows: 1

   * - logic output
     - ``pll_core``
   * - bias_en
     - port bias_en, two ``code_inv`` to the bias's en
   * - dco_en
     - port dco_en, two ``code_inv`` of its own to the DCO's en
   * - div_rst_n
     - port div_rst_n, two ``code_inv`` to the counter's rst_n; div2's rst
       is taken from the node between them, so div2 and the counter are held
       and released together
   * - bias_byp
     - not connected, because the bias has no filter to bypass yet

Every restart in calibration stops the ring with the divider (dco_en and
div_rst_n low together) and lets both go on one reference edge while the
bias keeps running, so the first feedback edge comes a fixed delay after
that edge (Dividers, Restart).

Oscillator and bias
-------------------

Bench ``dco``. Both fine ends of all 128 coarse bands, with the bias, from
``signoff sim`` at each corner with the decks' present step settings.

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - typical
     - slow
     - fast
   * - lowest frequency, GHz
     - at most 3.0
     - 1.777
     - 1.097
     - 2.885
   * - highest frequency, GHz
     - at least 5.0
     - 7.614
     - 5.185
     - 10.74
   * - least band overlap, %
     - at least 25
     - 30.32
     - 30.22
     - 29.38
   * - band holding 4 GHz
     -
     - 91
     - 117
     - 47
   * - fine unit at 4 GHz, MHz
     - plan 1.4
     - 1.688
     - 2.782
     - 1.027
   * - DCO and bias power at 4 GHz, mW
     - plan 1.5
     - 0.549
     - 0.364
     - 0.838

The largest coarse step is 2.3, 2.6 and 1.9 % at the three corners (first
loop, 1 ps decks). The least overlap falls on a boundary between two sweep
decks at typical and fast (bands 95 and 96, 15 and 16), where the band below
runs at 70 points a period and the band above at about 100, and it is 1.7 to
3 points lower than with the 1 ps decks of the first loop. The power line is
from the first loop's decks.

The corner spread of the ring is -32 % to +61 % of its typical frequency, so
the range at typical is wider than the plan's and the coarse step is over
the plan's 1.8 %. The overlap holds because the fine range is 1.5 coarse
steps at every code. The fine gain at 4 GHz varies 2.7 to 1 over the
corners, which the gain ramp must absorb. The bias starts on a 1 us supply
ramp at all three corners, carries 22.4, 25.6 and 20.9 uA in its core and
draws 46 uW at typical.

The bench also measures the band nearest 4 GHz in four drift decks (supply
1 % up and down, temperature 20 C up and down, at fine count 24), and the
fine range of every band over the step to the next band's fine-count-0 end.
At typical (``signoff sim`` at commit 1707b98, schematic) the ring moves
+1.85 and +1.87 % for 1 % of supply up and down and -524 and -601 ppm/C for
20 C up and down, so its whole fine bank spans 7.6 mV or 34 C. Its least
fine range is 1.44 coarse steps (band 95), and 1.36 and 1.42 at slow and
fast, below the 1.5 the plan asks for,
and its range has 3.7 % to spare at the slow top and 3.8 % at the fast
bottom against the plan's 10 %. Both stay open. A ring starved from the
bias with larger banks met all three at every corner, with doubled wires
and at the crossings, but it is not in use (failure notes, Ring that
followed its supply).

Phase noise
~~~~~~~~~~~

Bench ``dco_noise`` estimates the free-running phase noise at 4 GHz from
simulated sensitivities and device noise, since ngspice has no periodic
noise analysis. The impulse sensitivity function comes from 32 kicks of
1 fC into one ring node, spread over a cycle, in two transients of opposite
sign. The device noise comes from .noise of the whole oscillator at 16 bias
points of one cycle, and the bias's noise reaches the ring through the
measured gains of vbn and vbp. Stage 1 stands for all three by symmetry.
The row is set at typical. The slow and fast columns are from runs of the
same bench on the same circuits before it landed, outside CI.

.. list-table::
   :header-rows: 1

   * - part at 1 MHz, dBc/Hz
     - typical
     - slow
     - fast
   * - total (plan: at most -90)
     - -79.5
     - -83.3
     - -76.3
   * - ring thermal
     - -91.0
     - -88.5
     - -91.8
   * - ring flicker
     - -98.6
     - -97.6
     - -100.3
   * - bias (thermal, flicker)
     - -79.9 (-82.4, -83.4)
     - -85.2 (-88.5, -87.9)
     - -76.4 (-78.2, -81.0)
   * - 1/f^3 corner, kHz
     - 712
     - 640
     - 507
   * - vbn and vbp gain, MHz/mV
     - 1.55, -1.94
     - 0.83, -1.19
     - 2.98, -3.65

.. image:: img/dco_phase_noise.png

Phase noise by source at typical, free running (an estimate from the
schematic, bench ``dco_noise`` at this landing's commit; ``make dco-plots``
writes it). The bias curve lies under the total.

The bias's noise on vbn and vbp sets the figure, and the ring alone is near
the budget. Doubling the kick moved the impulse sensitivity by 0.6 % of its
rms, and doubling the bias points or halving the step moved the ring's parts
by under 0.05 dB. The bench costs 6.5 CPU minutes at
typical.

Dividers, mux and driver
------------------------

Benches ``divider`` and ``clock_path``.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - divider count errors, M = 6 to 10
     - 0
     - 0
     - 0
   * - reload errors, m changed at every phase
     - 0
     - 0
     - 0
   * - div2 highest input tried, GHz
     - 23.72
     - 23.67
     - 23.67
   * - counter highest input, GHz
     - 11.72 (sweep end)
     - 8.42 (failure point; 8.62 before div2 took the reset)
     - 11.71 (sweep end)
   * - DCO edge to divider output, ps
     - 41.4
     - 60.9
     - 29.2
   * - div2 and divider power at 4 GHz, mW
     - 0.0092
     - 0.0082
     - 0.0107
   * - shortest output phase through switches, ps
     - 94.94
     - 94.43
     - 95.14
   * - duty-cycle distortion at 5 GHz, %
     - 1.17
     - 1.34
     - 0.75
   * - mux and driver power at 4 GHz, mW
     - 0.062
     - 0.060
     - 0.064

The divider is a 5-bit Johnson counter. For odd M the step from the last
state back to the first changes two bits, which the phase extender must
decode (second review case S6). The oscillator reaches 10.74 GHz at the
fast corner, so div2 must toggle at 12.9 GHz and the counter at 6.45 GHz,
and both do. The shortest phase is set by the 5 GHz clock itself. No sel
switch and no stopped reference, low or high, gave a shorter one.

Restart
~~~~~~~

Every restart in calibration (each ratio's search, the start of its
acquisition, a re-anchor and a relock after holdover) stops the ring with
the divider and lets both go on one reference edge, with the bias left
running. div2 is held in reset with the counter, and the parked ring holds
its clock high, so the counter's first clock is the ring's first rising
edge. The figures are from bench ``divider`` (``signoff sim`` at each
corner, schematic, one corner at a time outside CI at this landing), at the
coarse codes nearest 3, 4 and 5 GHz at each corner with M = 6, 8 and 10.
Before each stop the ring runs long enough for the bias line and its decap
to settle, and the bench fails unless the DCO period over the last count
before the stop is within 0.02 % of the count before. The lag is taken
behind counts of that period from the release, for the third clk_div rise
less two counts and for the fourth less three, and the line is fitted to
their mean. The ring runs slow for several counts after a restart (2.3 %
over the first count at fast, 0.6 % at slow), so the fourth rise lags 2.7
to 5.2 ps more than the third. A ring run 30 ns moved the lags by under
0.4 ps at typical and fast, and shortened them by 0.6 to 1.0 ps at slow.
The restart decks run at a 2 ps step, which put the lags within 0.4 ps of a
0.5 ps run at fast. The spread comes from two shorter runs of one ring,
stopped half a DCO period apart 1.25 ns after its start.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - coarse codes, M = 6 / 8 / 10
     - 66 / 91 / 106
     - 101 / 117 / 126
     - 5 / 47 / 72
   * - ring run before the stop, ns
     - 14
     - 20
     - 12
   * - DCO period before the stop, ps
     - 335.0 / 250.7 / 200.6
     - 335.6 / 248.3 / 201.5
     - 334.6 / 250.5 / 200.6
   * - release to first clk_div rise, ps
     - 462.6 / 381.4 / 332.5
     - 499.9 / 416.5 / 370.9
     - 444.8 / 361.1 / 311.0
   * - lag of the third rise, ps
     - 527.9 / 447.3 / 399.0
     - 534.0 / 450.6 / 405.0
     - 553.5 / 471.5 / 422.8
   * - lag of the fourth rise, ps
     - 532.7 / 452.4 / 404.1
     - 538.0 / 454.9 / 409.2
     - 556.2 / 474.5 / 426.0
   * - lag as fixed part plus periods, fitted to the mean of both rises
     - 209.5 ps + 0.958 T
     - 213.7 ps + 0.961 T
     - 229.1 ps + 0.974 T
   * - spread over two stops half a period apart, ps
     - 0.09
     - 0.12
     - 0.20
   * - CPU, whole bench, minutes (one corner at a time / CI run of 7dda373)
     - 8.5 / 12.7
     - 9.0 / 12.1
     - 9.3 / 15.6

The loop model's corner tables hold the fitted line, so the plant's first
feedback edge after a restart moves with the band as the ring's does. The
lag is longer than the converter's range, so after each restart the ring
jumps up to three bands up until the converter reads in range, and the
jump's last cycle is then undone (Sequences). The bench's ``--releases``
option also releases the divider alone on the running ring at eight phases
(least delay 105.5, 155.6 and 74.2 ps, spread 450, 733 and 305 ps, run at
coarse code 91 on commit 5953721, before the option took them out of the
default run), and
``--ring-start`` restarts the bias with the ring. The logic never does
either in calibration. The tables take the ring's start with the bias
(12.68, 8.77 and 11.42 ns) from a run on the circuits of commit 1f7ec4c,
whose bias is unchanged.

Time amplifier
--------------

Bench ``tda``: gain is the slope of output against input difference over 2
to 14 ps, non-linearity is the largest departure up to 17 ps. The figures
are from ``signoff sim`` on the schematic at each corner, at commit 7611948.

.. list-table::
   :header-rows: 1

   * - code
     - typical
     - slow
     - fast
   * - 6
     - 6.65
     - 6.69
     - 6.95
   * - 7
     - 7.40
     - 7.27
     - 7.57
   * - 8
     - 8.09
     - 7.84
     - 8.06
   * - 9
     - 8.71
     - 8.39
     - 8.45
   * - 10
     - 9.25
     - 8.88
     - 8.75
   * - non-linearity at code 8, %
     - 2.57
     - 2.39
     - -4.24
   * - lag latency, ps
     - 254
     - 408
     - 159
   * - CPU, minutes a run
     - 1.17
     - 0.74
     - 1.03

The amplifier has 86 devices. Each chain holds two slope-restoring
inverters and two switched tri-state cells, whose outputs drive the fine
line's 3-fin input inverters directly, and one symmetric transmission-gate
generator serves both chains. The unit device of each cell is 3 fins, in
place of the first amplifier's 1-fin unit and 2-fin held-on stack, to lower
its offset under mismatch (design review G2). The gain code is
binary: legs of 3, 6 and 12 fins on g0, g1 and g2, each enabled through its
own pass devices, give gain codes 6 to 13 as g2..g0 = code - 6, and the
logic uses 6 to 10 (g3 is not connected). Codes 6 to 10 bracket 8 at every
corner. The step between codes narrows to 0.30 between codes 9 and 10 at the
fast corner.

The bench runs with ``chgtol=1e-17``, trap, a 20 ps maximum step and
``trtol=1``. Against a 1 ps reference run at typical, on the first
amplifier, every gain agreed within 0.006 and every offset within 0.05 ps.

Time-to-digital converter
-------------------------

The converter has 730 devices: the coarse line, edge detector, residue
multiplexer, stop and lag paths (258), the fine line (63), 12 coarse flops
of 15 devices, 11 fine flops of 13 and the amplifier (86). The plan allows
700, so the count stands on the pending list, and the failure notes give
what was paid and what was not. The flop is a double-tail sense amplifier
with a NOR latch on the line nodes directly, and it has no output latch.
The coarse flops (``sa_flop_regen``) also pull both input nodes low two
inverters after their clock, so a decision near threshold regenerates from
full rail and settles before the tap that times the lead fires, 6 stages
after the decided tap (design review G1). Their clock is a NOR of the stop
path and tap 18, so a decision holds until the start line has fallen. The
lag line is 8 line-type stages from the flop clock, its last two narrowed
to set the residue zero.

Every tap of the start line carries the same gate load (design review H1):
a flop input pair, a 4-fin lead branch, and a cal branch's tap device or a
copy of it. The copies are the cal device itself with drain and source on
calb, so with cal low they load their tap exactly as the cal branches do
(H2). Taps 1 to 5 carry 9-fin stand-ins for both branches, taps 13 to 18
2-fin stand-ins for the flop inputs, and tap 18 drives a line-stage
inverter as the next stage would. In cal mode the lag takes the same tap as
the lead for even codes and the next tap for odd codes. The cal branches
are the lead branch's stack, a 3-fin select over the 4-fin tap device,
footed on calb and pulling their own node, which a NAND merges with the lag
into the residue's lag edge (H3). The fine line has 11 taps (codes 0 to
11), and its tap loads mirror the coarse line's.

Bench ``tdc`` (CI, ``--short --jobs 2``) converts -3, 0 and +3 ps untrimmed at
gain code 8 with nominal devices, then runs the nominal converter and
mismatch seed 1 side by side. Each conversion runs in a deck of its own. It
starts from node voltages saved at the end of a settle deck, which ramps the
supply, converts one chosen input, lets the lines and flops reset, and stops
80 ps before the next start edge would come in a run of conversions one
period apart. A short deck from that state then sets the logic word for the
conversions that follow. The conversion deck holds the saved voltages as
``.ic`` lines without ``uic`` and stops 1.3 ns after its later edge, so it
pays no supply ramp, idle time or falling edge. The chosen input is the
lock point (0 ps, cal low) at gain code 8, so every conversion sees the
history of a conversion through branch 6, as in lock. Every conversion
records its crossing times (start-line taps, coarse taps and clock, residue
pair, amplifier outputs, fine taps and clock), so each gives a continuous
fine position besides its code. For each converter the bench:

- trims as the logic does, reading the four cal tap pairs at gain code 8 and
  then toward 8 fine steps a stage, a pair that reads the fine line's floor
  or top being rejected unless its one-stage reading is at the top over a
  zero-stage reading in range with top minus zero above 8, and takes the
  fine step from the continuous positions of the kept code's pairs over the
  stages those pairs span;
- places the thresholds of the two coarse boundaries beside zero, first from
  the crossing times, then from the coarse flop's latch imbalance (q against
  its other half) in two conversions half an LSB either side, taken where
  the larger imbalance first reaches 0.2 of the supply; a seed starts from
  the nominal's thresholds and takes up to three such pairs until one
  straddles the boundary, and the DNL comes from the conversions around it;
- for the nominal only, converts single inputs around each threshold until
  two conversions at most 0.05 ps apart read the two coarse codes: the
  estimate first, then the input 0.05 ps from it towards the other side,
  then a new estimate from the latch imbalance of those two, and so on,
  halving the bracket where an estimate falls outside it; the code step
  between the last two is ``boundary_jump_lsb``, and their midpoint is the
  threshold that the DNL uses and that the seeds start from. A conversion
  already made from the same state is not simulated again.

It also prints every stage of the start line and their largest distance
from the mean (``tap_stage_spread_pct``). ``--bisect`` runs the earlier
search by bisection. The check mode below also converts its cal input
after its own branch as well as after the lock point's and prints the
difference (review G5); the CI bench no longer does.

The saved-state method was checked, outside CI, by ``benches/tdc.py
--check`` (what ``make tdc-check`` runs) at typical on the schematic netlist
that signoff writes for the circuits of commit be475dc, nominal devices:
three conversions (-3 and +3 ps, and +20 ps in cal mode), each started from
the state after the one before it, against the same conversions in one
running deck from a supply ramp. The three codes were the same, and the
residue differed by at most 14.0 fs, the tap and residue edges by 28.0 fs
(the cal conversion; 1.5 fs for the other two) and the amplified residue by
89 fs (11 fs referred to the input). No saved node moved more than 0.57 mV
over the last 50 ps of its settle deck. The same run converted the cal
input again after its own branch: its residue read -0.350 ps against
-0.504 ps after the lock point's branch, 154 fs apart, about 0.15 of a fine
step (review G5). In runs of this bench outside CI on
the converter before commit 8567ff2 (schematic, nominal, typical and slow),
the latch imbalance of two conversions half an LSB apart placed a
threshold 0.02 to 0.24 ps from where the four conversions 0.05 ps apart
found it, and estimates from those four at two levels agreed within 41 fs
(failure notes, Thresholds from the latch imbalance of a wide pair).

The figures below are from the bench's CI command (``--short --jobs 2``)
run outside CI at typical, slow and fast on the circuits and bench of
commit be475dc (schematic, nominal and seed 1, three corners side by side
with the settling run of ``make loop-full`` beside them). The CI run of
commit 23a7b94 printed the same figures at 16.9, 12.6 and 16.7 CPU minutes.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - converter devices (plan: at most 700)
     - 730
     - 730
     - 730
   * - coarse stage over t1 to t13, ps (plan: at most 14 at slow)
     - 8.303
     - 11.494
     - 6.199
   * - stage spread over t1 to t18, nominal, % (at most 3)
     - 1.38
     - 1.33
     - 1.54
   * - largest code error at -3, 0, +3 ps, LSB (at most 1)
     - 0.000
     - 0.088
     - 0.128
   * - nominal cal zero and one-stage codes at gain code 8
     - 1.0 and 9.0
     - 1.0 and 9.0
     - 1.0 and 9.0
   * - trim code, nominal and seed 1
     - 8 and 7
     - 8 and 8
     - 8 and 8
   * - fine step, ps, worst converter (at most 2)
     - 1.135
     - 1.633
     - 0.776
   * - boundary DNL, LSB, worst converter (at most 1)
     - 1.000
     - 1.000
     - 1.000
   * - code jump within 0.05 ps, LSB, nominal (at most 1)
     - 0
     - 1
     - 1
   * - conversions and settle decks, nominal and seed 1
     - 19 + 2, 21 + 4
     - 24 + 2, 13 + 2
     - 23 + 2, 13 + 2
   * - CPU, minutes a run (budget 20)
     - 13.7
     - 10.2
     - 13.7

The worst fine step and DNL are seed 1's at every corner; the nominal gives
1.048, 1.453 and 0.776 ps and 0.767, 0.511 and 0.884 LSB. With the cal foot
at 12 fins the nominal's zero-stage readings are fine code 1 and its
one-stage readings 9 in every pair at every corner, so its first reading at
gain code 8 is 8.000 steps a stage and the trim ends there; this and the
jump search took the bench from 20.0, 16.2 and 27.2 CPU minutes (CI run of
commit 8567ff2) to the figures above. Seed 1's one-stage readings still
reach the fine line's top: at slow in pairs 3/4 and 9/10 at its trim code
8, kept by the top rule, so its fine step rests on two pairs; at typical in
pair 3/4 at gain code 8, read before the trim moved to code 7, where no
reading is clipped; at fast in none. The failure notes (Trim readings at
the fine line's top under mismatch) give the cause: the lead branches and
cal selects of a pair differ by up to 2 ps under mismatch, and the fine
line's 12 codes leave no room for it. Seed 1's stage spread, with its
mismatch, is 3.50, 3.63 and 3.15 %.

The bench runs with trap, ``chgtol=1e-17``, ``trtol=1`` and a 20 ps maximum
step, with 2 ps corners only during the settle deck's 100 ps supply ramp
and no grid source. A conversion from a saved state costs about 1,500 time
points and 17 to 23 CPU seconds, against about 2,300 points and 60 to 70 s
for a conversion in a running deck with its falling edge. Looser steps were
tried on copies of three conversion decks of the CI run of 8567ff2 (fast
and slow, nominal): ``trtol=2`` or ``reltol=2e-3`` saved about 20 % and
``trtol=3`` 30 % of the CPU time, but moved the fine clock against the fine
taps by up to 68, 90 and 168 fs, past the 30 fs that the saved-state
method is held to, so the settings stay.

``make tdc-full`` runs the same method with 20 seeds at the slow corner.
Run once on the circuits and bench of commit be475dc (``TDC_JOBS=6``, 21
minutes on 8 cores beside the settling run, 120.9 CPU minutes, schematic),
it trimmed the nominal and 15 of the 20 seeds (13 at gain code 8, one at 7,
one at 10). Seeds 7 and 14 read the fine line's top in every pair at code
8, seed 2 in three pairs at codes 8 and 9 and in all four at 10, and seeds
18 and 20 the floor in every pair at code 8, so those five have no trim,
fine step or DNL, and the bench printed neither row. Over the nominal and
the 15 trimmed seeds the worst fine step is 1.740 ps (seed 16) and the worst
boundary DNL 3.0 LSB (seed 8 at gain code 10, whose code falls from -2 to
-3 across the boundary 5|6); seeds 5 and 15 give 2.0 LSB at 6|7 and the
other 13 converters 1.0 or less. A seed's lead branches and cal selects
move its zero-stage readings by one to two codes (failure notes, Trim
readings at the fine line's top under mismatch). Both rows are therefore met
on the nominal and seed 1 in CI but not over 20 seeds (attempt records, TDC
fine step and boundary DNL after trim, attempt 7).

Logic
-----

``pll_ctrl`` runs on the reference clock, with a loss-of-reference detector
and two Gray counters on ``clk_div``. It samples the TDC on the falling edge
of the reference, decodes the phase as 8 n + m - 52 fine LSBs, and applies
the filter's codes on the next rising edge, so the loop carries two cycles
of delay. The filter is alpha + rho / (1 - 1/z) with alpha in 1/64 and rho
in 1/4096 for each ratio, and a first-order delta-sigma modulator dithers
the word's top four fractional bits onto the 48-unit thermometer. Every
clock-domain crossing passes a two-flop synchroniser, and reset asserts
asynchronously and releases on each domain's own clock.

.. list-table::
   :header-rows: 1

   * - module
     - clock
     - function
   * - ``tdc_decode``
     - clk_ref, falling edge
     - thermometers to signed phase, saturation at +-52 LSB, raw fine count
       for the trim
   * - ``phase_ext``
     - clk_ref, clk_div
     - unwrapped count error since the last divider restart from the
       sampled divider state and the clk_div cycle counters; phase over the
       whole period for acquisition
   * - ``loop_filter``
     - clk_ref
     - PI filter, integrator load and hold, proportional path off for the
       gain ramp, gear, delta-sigma and thermometer
   * - ``sequencer``
     - clk_ref
     - bias step, band search, trim, gain ramps, hand-over, tracking,
       write of N, holdover, cal_fail, preset
   * - ``lock_detect``
     - clk_ref
     - 16-reading window, cleared on every exit from lock
   * - ``lor_detect``
     - clk_div
     - three-bit Gray count of reference edges sampled on clk_div's falling
       edge
   * - ``regs``
     - clk_ref
     - register port
   * - ``synchroniser``
     - any
     - two flops

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - function
   * - clk_ref, clk_div, rst_n
     - in
     - reference, divider output, asynchronous reset
   * - qc[11:0], qf[10:0]
     - in
     - coarse and fine thermometers of the TDC
   * - s[4:0]
     - in
     - divider state, asynchronous to clk_ref
   * - addr[3:0], wdata[15:0], we, rdata[15:0]
     - in, out
     - register port on clk_ref, combinational read
   * - coarse[6:0], fine[47:0]
     - out
     - DCO codes, frequency rising with each
   * - m[3:0], g[3:0], cal
     - out
     - divider modulus M = N/2, TDA gain word (code 6 = 0000 to 10 = 0100), TDC
       cal mode
   * - bias_en, bias_byp, dco_en, div_rst_n
     - out
     - bias enable and filter bypass, DCO enable, divider reset
   * - sel, lor, mux_rst_n
     - out
     - mux select (1 is the DCO), loss of reference straight from the
       clk_div domain, mux reset (low holds the output low)
   * - locked, cal_done, cal_fail
     - out
     - status

Registers
~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - address
     - name
     - fields
     - reset
   * - 0
     - CTRL
     - [0] enable, [3:1] ratio 0 to 4 (N = 12 to 20), [4] force bypass, [5]
       recalibrate (reads 0), [6] preset, [7] hold
     - 0
   * - 1
     - STATUS (read only)
     - [0] locked, [1] lor, [2] cal_done, [3] cal_fail, [4] on_bypass, [8:5]
       sequencer state, [11:9] ratio in work
     - 0
   * - 2 to 6
     - BAND0 to BAND4
     - [15:9] coarse code, [8:0] integrator in 1/8 fine unit
     - coarse 64, 24 units
   * - 7 to 11
     - GAIN0 to GAIN4
     - [15:8] alpha in 1/64, [7:0] rho in 1/4096
     - 16/27, 14/23, 12/20, 11/18, 10/16 for N = 12 to 20
   * - 12
     - TRIM
     - [3:0] TDA gain word
     - 0010 (code 8)
   * - 13
     - PHASE (read only)
     - [11:0] last phase at the filter input, sign-extended
     - 0
   * - 14, 15
     - none
     - read 0, a write changes nothing
     -

A write of a new ratio while the loop runs starts the write of N. Preset
mode closes the loop at once from BANDr, GAINr and TRIM of the selected
ratio, with the output on the DCO and no calibration. The co-simulated
benches start this way.

Sequences
~~~~~~~~~

Start-up runs at the reference rate with the output on bypass. Band search
takes the ratios from N = 20 down and the selected one last, so the first
ratio is the one whose count says the most in fine units. The cycle counts
are those of the logic bench's start-up at typical (``python3
benches/logic.py`` at this landing's commit, logic in Icarus around the
plant model, not a transistor run).

.. list-table::
   :header-rows: 1

   * - state (STATUS code)
     - what happens
     - cycles
   * - BIAS (1)
     - bias, DCO and divider enabled, bias filter bypass closed until
       hand-over
     - 84
   * - SEARCH (2)
     - one restart of the ring, div2 and counter on a reference edge, then
       successive approximation on the coarse code, each bit decided from
       the change of the count error across a window of 2, 2, 2, 3, 3 and 4
       cycles and the last from a least-squares slope over 12 to 20 cycles;
       the slope, scaled by the fine unit learned from the ratios already
       settled, sets the starting codes, folded into 8 to 40 units; until a
       ratio has settled, a move over 40 units is checked by a second window
       of 10 cycles at its codes, and the line through both slopes sets them
     - 43 to 51 a ratio
   * - ACQUIRE (3)
     - The ring and divider restart together on a reference edge, which
       leaves the feedback 0.40 to 0.56 ns late. The cycles from the restart
       run three bands up (fewer above code 124, the word a band up at code
       127) until the converter no longer reads saturated late. That
       reading is one cycle old, so one cycle as many bands below the band
       (the mirror) undoes the jump's last cycle, and the loop starts from
       that reading. A jump that passed the whole range in one cycle is
       taken in by one band down from the early side. The reading that
       stopped the jump and the first one after it set the integrator
       (half their difference across a mirror). A landing still saturated
       is tried once more, by one cycle a band the other way after a
       one-band stop and by a one-band jump after a mirror. Then the geared PI
       loop runs on the wide-range phase until lock_detect locks. Where the
       phase gives only its side, the proportional path gives a fixed 10
       units and the integrator holds for 6 cycles and then walks 4 units a
       cycle. Otherwise the first two readings in range after the jump set
       the integrator from the phase change. Coarse tracking acts at the fine
       ends, never against the phase. cal_fail comes at 96 cycles from the
       ratio's start, or after 16 clamped cycles with the phase slipping
       one way at code 0 or 127
     - 25 to 34 a ratio
   * - TRIM (4)
     - first ratio only, loop locked: the phase target is moved across the
       stages of the cal tap pairs (codes 3 to 10), and each pass takes one
       cal conversion at each gain code 6 to 10; each reading is classed as
       one stage or zero stage by its own coarse code and paired within its
       tap pair, a reading at the fine line's floor or top is dropped, and
       the code nearest 8 steps a stage is kept and applied; the ratio then
       acquires again
     - 80, then 24
   * - RAMP (5)
     - integrator word held, delta-sigma running, proportional path off;
       +D then -D (D = 2 fine units) for 6 cycles each, slopes by least
       squares over 7 readings a half, K from the slope difference over the
       word difference applied after clamping, alpha and rho by a serial
       divider; a saturated ramp is repeated with D/2; a second serial
       divider takes the fine unit's scale from the move between the last
       window's trial point and the settled codes
     - 25 a ratio
   * - HANDOVER (6)
     - bias bypass opened, cal_done, output to the DCO
     - 2
   * - total
     -
     - 689 (2.76 us)

In LOCKED (7) the integrator is watched, and when it stays within 4 units
of an end for 8 cycles the coarse code steps by one toward the middle and
the integrator moves by that code pair's step on the same edge. The step is
re-learned from the settled integrator after each tracking step, starting
from 33 units. While locked, every other ratio's stored word follows the
integrator's drift in 2-unit steps, scaled by the ratio of the two N.

A write of a new ratio clears locked, moves the output to bypass, launches
the new M on a falling edge of clk_ref and applies the stored codes on the
next rising edge (RELOCK, 8). Relock runs the geared loop on the wide-range
phase, tracks while its word is clamped, and falls back to a search of that
ratio alone after 125 cycles. On loss of reference (HOLDOVER, 9) the filter
freezes and the DCO keeps its codes. The mux is held in reset, so the output
is low, while lor is high and the selected ratio has no settled codes. When
the reference has been back for 16 cycles, the ring and divider restart on
a reference edge, below code 127 the ring jumps as in acquisition until the
converter reads in range, and the loop relocks from the held codes. FAIL (10) holds the
output on bypass until a recalibration or a reset. PRESET (11) is the
co-simulation's start.

Logic bench
~~~~~~~~~~~

Bench ``logic`` runs the reset test (``tb/tb_reset.sv``, Icarus, any
unknown output bit after reset from idle, from calibration at six depths,
from preset mode and from holdover) and sixteen cocotb cases. The cases drive
``pll_ctrl`` in Icarus and close its loops around ``model/plant.py`` at the
typical corner table (other tables where a case says so), cycle by cycle: the plant integrates the oscillator's
phase in DCO/2 periods from the codes, puts out clk_div edges and the
divider state, and converts each reference edge with the converter's
transfer and cal mode. The plant is noiseless, except in lock_in_noise. The
results below are from ``python3 benches/logic.py`` at this landing's
commit (Icarus, not a transistor run), 1.1 CPU minutes in that run.

.. list-table::
   :header-rows: 1

   * - case
     - checks
     - result
   * - lock_from_reset
     - start-up with band search for all five ratios within 750 cycles, no
       cal_fail, each stored band holding its target, settled after
       hand-over
     - pass, 689 cycles, stored words within 0.25 units
   * - relock_all_ratio_changes
     - all 20 changes of N: bypass first, M on a falling edge, codes on the
       next rising edge, locked dropped at the write, lock within 125 cycles
     - pass, 18 to 62 cycles
   * - unreachable_band
     - a ratio that no code reaches ends in cal_fail within its limit
     - pass, cal_fail 96 cycles after N20 came into work
   * - bands_at_range_ends
     - N20 at band 127 and N12 at band 0 do not end in cal_fail
     - fails for both (N20 at band 127 locked in 736 cycles before the
       restart stopped the ring)
   * - reference_loss
     - lor within 3 periods in lock, on bypass and during a recalibration;
       codes held in lock, output low without settled codes, relock after
       the reference returns
     - pass, lor after 1.5 to 2.4 periods
   * - slow_feedback_clock
     - clk_div at 167, 143, 125, 111, 100 and 55 MHz raises no lor
     - pass
   * - gain_ramp
     - measured loop gain within 10 % at every ratio with N16's word 9.5
       units from an end, and a ramp that saturates the converter
     - fails on the saturating start-up; gains within 4.6 % with the word
       9.2 units from an end
   * - half_changed_divider_states
     - 10010 and 00000 (M = 7), 10001 and 00000 (M = 9) decode as a
       neighbouring count
     - pass
   * - drift_ramps
     - supply over +-5 % and -40 to 125 C in lock, compressed to about
       2.5 % of frequency a microsecond, with lock held and code and
       integrator moving on one edge
     - pass, 28 and 14 tracking steps
   * - ratio_change_after_drift
     - a write of N after a 40 C ramp relocks within 125 cycles
     - pass, the other ratios' stored words 5.6 to 6.7 units off after the
       ramp, relock in 34 and 36 cycles
   * - register_port
     - every register written and read back, unmapped 14 and 15 read 0 and
       change nothing
     - pass
   * - lock_in_noise
     - start-up at the typical table, one seed, locks with the plant's
       phase noise at -79.5 dBc/Hz at 1 MHz
     - pass, 697 cycles; with the fast corner's phase noise 7 of 25 seeds
       end in cal_fail (attempt records)
   * - start_up_across_plants
     - start-up from reset with the slow and fast corner tables and with
       the fine unit 0.8 and 1.25 times typical
     - fails on the fine unit 0.8 times typical, whose N = 14 acquisition
       misses its 96 cycles; the slow table locks in 712 cycles, the fast
       table in 717 and the fine unit 1.25 times typical in 702
   * - gain_trim
     - amplifier gains at code 8 of 8.19, 7.2 and 9.0 fine steps a stage
       with mid-bin cal readings: the trim must keep the code whose gain
       lies nearest 8, and the converter must run at the kept code
     - passed with the first amplifier; in the CI run of b3f21c0, with the
       binary-leg amplifier's gain shape, gain 7.2 gives 7.75 at code 9 and
       8.23 at code 10, the case expects 10 and the trim keeps 9
   * - gain_trim_clipped
     - a plant at gain 7.72 whose last cal pair spans a long stage, so its
       one-stage reading sits at the fine line's top from code 8 up, with
       the zero stage at code 1: the trim must keep code 8
     - fails with this landing's restart lines, keeping code 7; with the
       sequencer before this landing and the same lines it keeps code 10,
       and with the earlier lines it passed
   * - start_up_ring_phases
     - start-up from reset at each corner table, with the ring at eight
       phases over a div2 cycle when a divider is released on it
     - pass: typical 689, slow 712 and fast 717 cycles at all eight phases
   * - start_up_restart_lag
     - start-up from reset with the fast corner table's restart lag 50 ps
       shorter and 50 ps longer than its line
     - pass, 712 and 720 cycles; the line 20 ps longer ends in cal_fail at
       N = 12 (attempt records)

The five misses stand on the pending list. A one-stage cal reading at the
fine line's top counts as top minus zero when its zero-stage partner is
inside the range and that bound is above 8, so a code whose pairs clip
still reads as above 8 steps (design review H3). Three end in cal_fail because
one ratio's acquisition does not lock within its 96 cycles (attempt records,
Logic bench cases across the oscillator's spread, and Start-up at the fast
corner table). Why gain_trim_clipped keeps another code with the new restart
lines was not traced. In gain_trim the two
codes nearest 8 lie 0.23 and 0.25 step from it, and the trim, which reads
whole fine codes, keeps the other one. The corner tables still hold the
first converter's cal readings, whose zero stage sits at the fine line's
floor, so with them the trim finds no usable pair and keeps the reset code 8. The bench prints
``start_up_cycles``, ``relock_cycles_max`` and ``tracking_steps_late`` for
the project rows logic_start_up (at most 750), logic_relock (at most 125)
and logic_tracking (none). The last counts the tracking steps of
drift_ramps whose integrator move does not land on the coarse code's edge.
The logic fault, ``tests/faults/logic_tracking_late.patch``, moves the
integrator one edge after the coarse code at a tracking step. With it the
bench printed ``tracking_steps_late = 42`` on a patched copy of this
landing's tree (whole bench) and failed 7 cases, against 0 and 5 on the
clean tree.

The Icarus benches (``make -C tb test``) cover the decoder over all 156
codes, the filter's arithmetic, gear, clamps and delta-sigma average over
all 16 fractions, the reset test, and a behavioural closed loop in preset
mode at N = 16 from a 20 ps error. The start-up bench ``tb_sequence`` with
behavioural models still ends in cal_fail at N = 18 and is a listed miss.
Yosys synthesises ``pll_ctrl`` to 27,438 generic cells with 1,448 flops and
no warning. The growth since the first sequencer (16,175 cells) is the
search's least-squares slope, the check window's secant and the two serial
dividers.

Co-simulation
~~~~~~~~~~~~~

The transistor benches co-simulate the whole ``pll_ctrl`` through d_cosim
and Icarus. The wrapper (``tb/pll_ctrl_cosim.sv``) has one 31-bit input
vector and output vectors of 24, 24, 25 and 10 bits, because the Icarus
bridge holds each port in one 32-bit word. A register writer in the wrapper
writes BAND, GAIN, TRIM and then CTRL with preset set, so the codes come
out on the seventh clk_ref edge after reset. The settling deck carries the
writes on four short reference pulses before its first edge and the
agreement deck on a burst of seven, so the codes still load on the same
reference edge as with the first loop's preset ports. BAND holds the
integrator in eighths of a fine unit, where the first preset had
sixteenths. The settling bench rounds its planned preset down to the
eighth, which the sampled loop puts at up to +0.33 ps (typical), +0.55 ps
(slow) and +0.21 ps (fast) on the window mean. clk_div and the divider state
stay off the logic in both decks, because preset mode reads neither and a
pin load on the stop net moves the feedback edge.

Closed loop
-----------

Settling run
~~~~~~~~~~~~

Bench ``loop`` holds the loop's own blocks: the reference buffer, the
transistor TDC, the bias and the co-simulated logic. The oscillator and
dividers are a behavioural subcircuit (``benches/loop_oscillator.sp``) that
reads the logic's fine and coarse words, integrates phase on 1 pF and brings
out only the divider edge through a reference buffer, so no 4 GHz clock runs
in the deck. Its frequency law is fitted at the bench's corner to the
transistor DCO in the band holding 4 GHz. The fine LSB is measured at the same
corner from the transistor TDC (stage over taps 1 to 13, amplifier gain from a
line through four residues), and the loop gains come from it. The run starts
from the exact preset codes about 16 ps late at the TDC inputs, with the
preset integrator offset against the coming correction so that only the
loop's fast mode is excited, and lasts 40 cycles. ``locked`` and the static
phase error come from the last 16.

Figures from the CI run of commit 8567ff2, on the converter with even tap
loads, with the whole ``pll_ctrl`` co-simulated in preset mode (the CI run
of commit 981f28f, on the earlier converter, gave 3.02, 3.67 and 2.23 ps of
static phase error in 45.8, 41.3 and 44.7 CPU minutes):

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - coarse stage, ps
     - 8.3100
     - 11.5068
     - 6.2033
   * - amplifier gain at code 8
     - 8.0582
     - 8.3381
     - 7.9674
   * - fine LSB, ps
     - 1.0312
     - 1.3800
     - 0.7786
   * - fine gain, MHz a unit
     - 1.7365
     - 2.8812
     - 1.0874
   * - loop gain, LSB a unit a cycle
     - 1.6839
     - 2.0878
     - 1.3967
   * - alpha code (1/64)
     - 7
     - 5
     - 8
   * - rho code (1/4096)
     - 11
     - 9
     - 13
   * - bandwidth in the sampled loop, MHz
     - 12.234
     - 10.553
     - 11.401
   * - peaking in the sampled loop, dB
     - 0.888
     - 1.090
     - 0.950
   * - skew between the input paths, ps
     - -2.2780
     - -3.6399
     - -1.4808
   * - start error at the TDC inputs, ps
     - 13.7516
     - 13.4443
     - 14.0446
   * - preset integrator offset, fine units
     - -0.2247
     - -0.1595
     - -0.3895
   * - window mean the sampled loop predicts, ps
     - 0.0186
     - 0.0732
     - 0.0355
   * - locked
     - 1
     - 1
     - 1
   * - static phase error, ps (at most 5)
     - 2.1402
     - 1.5814
     - 1.8092
   * - CPU, minutes
     - 23.735
     - 20.946
     - 26.697

The preset is rounded down to an eighth of a fine unit, the resolution of
the BAND register. In the CI run of commit e0ae37a, with sixteenths and the
first converter, the static phase error was 2.69, 3.67 and 2.02 ps.

The loop settles to where the TDC reads zero, and that point sits 2.1 ps
(typical), 1.6 ps (slow) and 1.8 ps (fast) late at the TDC inputs, so the
static phase error is the converter's zero offset as the loop sees it,
untrimmed. The tdc bench puts the same converter's zero within one LSB of
0 ps with its own drivers, and the settling run's LSB deck measures a skew of
-2.3, -3.6 and -1.5 ps between the two input paths, which is the likely
difference. The
offset also slows the settling, so the window still holds part of the slow
mode. The settling run cost 20.9 to 26.7 CPU minutes a corner in the CI
run of commit 8567ff2, against 41 to 46 in that of commit 981f28f.

Whole transistor loop
~~~~~~~~~~~~~~~~~~~~~

Bench ``agreement`` runs every block as transistors (``pll_core``, with the
mux and driver into 20 fF) and the co-simulated logic for 12 reference cycles
at N = 16, started in lock. The ring, dividers, bias and control buffers start
from initial conditions with the supply on. A line-up run of the same deck
measures the oscillator between its first two feedback edges. The coarse
plates on ring nodes that were high when the codes loaded start low and keep
rising for tens of nanoseconds, which slows the ring by about 15 MHz over the
loop at slow, 3 MHz at typical and 1 MHz at fast. A ring deck (bias, ring and
code drivers alone, from the same initial state) carries the line-up's
frequency on to the loop's cycles, and the preset and the first loop edge are
set from it. One warm-up edge with the filter frozen comes before cycle 0, and
the reference steps 20 ps late at cycle 2. The loop gains still come from the
design LSB of 1.5 ps. Figures from the CI run of commit e0ae37a:

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - line-up, GHz at fine units
     - 4.005799 at 33
     - 4.006100 at 14
     - 4.008474 at 38
   * - ring deck shift to the loop's cycles, MHz
     - -1.950
     - -6.954
     - -1.742
   * - oscillator and output edges a feedback period
     - 16 in all 11
     - 16 in all 11
     - 16 in all 11
   * - step read, LSB (phase, ps)
     - -24 (-24.27)
     - -17 (-24.65)
     - -33 (-25.16)
   * - phase at cycle 11, ps
     - +0.02
     - +3.79
     - -1.83
   * - correction_ok
     - 1
     - 1
     - 1
   * - power, mW
     - 0.656
     - 0.459
     - 0.963
   * - CPU, minutes
     - 32.4
     - 30.6
     - 49.8

In the CI runs of commits 0929ebe and 981f28f, with the whole ``pll_ctrl``
co-simulated in preset mode, every corner again counted 16 edges in every
cycle and corrected the step with the right sign (correction_ok 1), with
0.656, 0.458 and 0.963 mW, and 30.0, 29.1 and 33.2 CPU minutes at typical,
slow and fast in the later run (41.3, 39.9 and 51.3 in the earlier). The
other rows of the table are from the first run.

The power covers the reference buffer, bias, DCO, dividers, TDC, mux, the
driver into 20 fF and the code drivers, and not the logic. The fast corner
ran over its 40-minute budget in earlier runs, by 2.7 minutes when run
alone (42.7) and by 11.3 in the CI run of commit 0929ebe, and took 33.2 in
the CI run of commit 981f28f. The step settings are a fixed 2 ps cap with the default chgtol, and
1.5 ps at the fast process, where 2 ps stalled. Against a 1 ps reference at
typical (5 cycles, the first converter) the oscillator differed by 0.014 %,
the first feedback edge by 0.2 ps and the power by 0.1 %.

The whole transistor settling run (``make loop-full``, 40 cycles at typical
from 16.9 ps, at commit 11cfb77 with the line-up of that time) counted 16
oscillator and output edges in every cycle and used 79.7 CPU minutes. It had
not settled: the phase fell from 20.9 ps at cycle 1 to 4.8 ps at cycle 39,
about 0.35 ps a cycle at the end, so the window of the last 16 cycles gave a
mean of 6.19 ps and locked 0. Its fine count rose from the preset of 28.25
units to 31, the plate relaxation that the line-up now carries. Run again
at commit 94bd2f7, with the ring deck and the rebuilt cal branches, it
started 12.5 ps late, crossed zero at cycle 5, counted right in every cycle
and locked, with a window mean of -2.31 ps (static phase error 2.31 ps),
0.656 mW and 94.6 CPU minutes, most of it taken while CI ran beside it at
the lowest priority.

Run at slow (``make loop-full``, ``LOOP_CORNER=slow``, 40 cycles, on the
circuits of commit 8770c38, whose normal-mode converter is that of be475dc:
the wider cal foot conducts only in cal mode), it started 13.6 ps late,
crossed zero at cycle 5, counted 16 oscillator and output edges in every
cycle and locked, with a window mean of -2.37 ps (static phase error
2.37 ps), 0.477 mW and 41.6 CPU minutes. Over its last 16 cycles the phase
ran in a sawtooth from -3.69 to -1.05 ps and the decoded codes from 1 to 3;
every code lies within 0.41 LSB of the least-squares line of code against
phase over those cycles (1.40 ps a code), so none sits more than 1 LSB off
its neighbours' trend. That figure was computed from the run's
``cycles.csv`` with ``codes_off_trend`` of ``benches/agreement.py``, which
the settling mode now prints and which was added after the run. The run of
37a039b at slow, on the converter before the regenerating flops, read -4,
-2 and 0 among readings of 2 and 4 (design review G1).

Runs and CPU time
-----------------

The table gives each bench's CPU time a corner, single-threaded ngspice, as
the bench printed it in the CI run of commit 23a7b94 (``signoff run -j 8`` on
8 cores with nothing else running), against the plan's budget. Earlier CI
runs moved by about a third from run to run, and a bench run beside seven
others costs more CPU than alone: the tdc bench's 16.9, 12.6 and 16.7
minutes here were 13.7, 10.2 and 13.7 outside CI with three corners side by
side, and 20.8, 15.4 and 20.7 in the CI run of commit 673522b, which ran
the same decks (same codes and figures) and took 2,992 s. There the dco,
dco_noise, tdc, loop and agreement benches cost 9 to 24 % more than in the
table and the short divider, clock_path and tda benches from 16 % less to
55 % more, and the tdc bench passed its 20 minutes at typical and fast by
0.8 and 0.7. In the CI run of 8567ff2 it took 20.0, 16.2 and 27.2 minutes, over
its budget at typical and fast, where the nominal's jump needed a second
round of four conversions at each boundary and both converters read two
gain codes. The logic bench was not timed on its own in this run; a run of
``benches/logic.py`` alone took 3.1 minutes against 3 on an earlier
landing.

.. list-table::
   :header-rows: 1

   * - bench
     - budget
     - typical
     - slow
     - fast
     - what it runs
   * - dco
     - 18
     - 7.5
     - 6.4
     - 8.1
     - 256 tuning points and the 4 GHz band
   * - dco_noise
     - 7
     - 3.7
     - no corner
     - no corner
     - noise decks, typical only
   * - tdc (``--short``)
     - 20
     - 16.9
     - 12.6
     - 16.7
     - zero points, trim, boundaries and jumps, nominal and seed 1, each conversion from a saved state; 21.5, 15.8 and 21.6 in the CI run of 7dda373, over the budget at typical and fast
   * - tda
     - 10
     - 0.8
     - 0.5
     - 0.7
     - 5 codes
   * - divider
     - 10
     - 8.5
     - 9.0
     - 9.3
     - counts, reloads, speed sweep, the ring and divider restarted at three codes on a settled ring, and two short restarts for the spread (outside CI at this landing, one corner at a time); 12.7, 12.1 and 15.6 in the CI run of 7dda373, over the budget
   * - clock_path
     - 10
     - 2.3
     - 2.4
     - 3.0
     - switches, stopped reference, power
   * - loop
     - 50
     - 26.4
     - 23.3
     - 30.8
     - fit, LSB deck, 40 settling cycles
   * - agreement
     - 45
     - 17.9
     - 17.6
     - 22.8
     - fit, bias, line-up, ring deck, 12 whole transistor cycles

Each deck's step settings were chosen against a reference run at a much
smaller step:

.. list-table::
   :header-rows: 1

   * - deck
     - settings
     - reference
     - difference
   * - dco tuning
     - trap, chgtol 1e-17, 70 points a period
     - 0.5 ps
     - -0.03 to -0.04 % in frequency, 19 against 82 CPU s
   * - dco calibration
     - trap, chgtol 1e-17, 2 ps
     - 0.5 ps
     - -0.06 % at the top
   * - divider
     - trap, chgtol 1e-17, 3 ps (counts), 2 ps (restarts)
     - 0.5 ps (at 5 ps: counts the same, delay +0.02 ps)
     - restart lag of the third and fourth rises +0.31 and +0.39 ps at fast,
       mid code (+0.98 and +1.15 ps at 3 ps)
   * - clock path
     - trap, chgtol 1e-17, 3 ps
     - 0.5 ps
     - phases within 0.23 ps, 115 against 479 CPU s
   * - tda
     - trap, chgtol 1e-17, trtol 1, 20 ps
     - 1 ps
     - gains within 0.006, offsets within 0.05 ps
   * - tdc
     - trap, chgtol 1e-17, trtol 1, 20 ps
     - 1 ps
     - same codes, residues within 7.5 fs
   * - settling run
     - trap, chgtol 1e-17, trtol 1, reltol 2e-3, 50 ps
     - 2 ps (chgtol 1e-16, 3 cycles, first converter); reltol 1e-3, 40 cycles
     - same codes, phase within 0.011 ps; chgtol 1e-17 against 3e-17 at typical within 0.02 ps;
       reltol 2e-3 against 1e-3 at typical and fast within 0.03 ps a cycle, static phase
       error within 0.03 ps, 31 % less CPU, one boundary conversion read differently
   * - whole transistor loop
     - trap, default chgtol, 2 ps (1.5 ps at fast)
     - 1 ps
     - oscillator 0.014 %, first feedback edge 0.2 ps

The CI run of commit 23a7b94 took 2,668 s (44 minutes) on 8 cores with
nothing else running, a fresh clone and an empty HOME, inside the 80 minutes
the plan aims at; that of commit 8567ff2 took 2,466 s (41 minutes) the same
way. The CI runs of commits 981f28f and 0929ebe took 4,285 s
(71 minutes) and 5,185 s (86 minutes) the same way, with the tdc bench at
86 to 105 CPU minutes a corner. The earlier CI run of commit e0ae37a took 4,570 s
(76 minutes) on 8 cores, with ``make tdc-full``
and ``make loop-full`` running beside it at the lowest priority. ``make
loop-full`` locked at typical in 94.6 CPU minutes (Whole transistor loop,
above).
``make tdc-full`` was run once with 20 seeds at the slow corner on the
circuits of commit be475dc; five seeds could not be trimmed
(Time-to-digital converter, above).

Not measured yet
----------------

- Jitter, bandwidth, peaking, lock and relock time from the model bench at
  every corner. The model exists as the logic bench's plant and as the
  sampled loop, and the logic's start-up and relock are measured only in
  the logic bench at the typical corner table. The oscillator's
  free-running phase noise is estimated (Oscillator and bias), the loop's
  jitter is not.
- The mux bench with the co-simulated loss-of-reference detector.
- Mismatch on any block but the TDC, whose seeds run in the tdc bench and
  in ``make tdc-full``.
- The crossings (slow and cold, fast and hot at 0.665 V, passives against
  transistors) and the margin table with doubled wire loads.
