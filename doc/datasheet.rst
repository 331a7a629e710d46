Ellteeay datasheet
==================

Ellteeay multiplies a 250 MHz reference by N = 12 to 20 (even) for a 3.0 to
5.0 GHz core clock. This sheet holds the figures of the first loop. Every
figure is from a schematic simulation in ngspice with the kit's BSIM-CMG
models and single wire loads (0.15 fF on every local net), and names the
bench that made it. Nothing is extracted, and no figure comes from the loop
model, which is not built yet. The corners are typical (TT, 0.70 V, 25 C),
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
     - vdd vss clk q
     - 11
   * - divider
     - vdd vss clk m[3:0] rst_n out s[4:0]
     - 294
   * - sa_flop
     - vdd vss clk d db q
     - 13
   * - tdc_coarse
     - vdd vss start stop cal q[11:0] res_lead res_lag
     - 403 with its 12 flops
   * - tda
     - vdd vss in_lead in_lag g[3:0] out_lead out_lag
     - 124
   * - tdc_fine
     - vdd vss start stop q[9:0]
     - 198 with its 10 flops
   * - tdc
     - vdd vss start stop cal g[3:0] qc[11:0] qf[9:0]
     - 725 (assembly)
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
     - vdd vss ref_in clk_out en, logic codes, logic controls, clk_ref clk_div qc qf s
     - assembly

A high DCO port connects its capacitor, so a high port lowers the
frequency. Every logic output reaches the core through a ``code_inv``
inverter inside ``pll_core``, so the logic's coarse and fine words rise with
frequency. Ratio, gain and control bits pass two inverters and keep their
polarity. The TDA gain code is a thermometer of four one-fin legs on top of
six fixed fins (codes 6 to 10).

``pll_core`` has ports for the logic that the plan's table does not list
(en, sel, lor, the two resets, clk_div and the divider state), because the
logic of this first loop has no lor detector or sequencer yet and the
benches drive those pins. The logic's co-simulation wrapper has one 25-bit
input vector and three output vectors of 24, 24 and 25 bits rather than one
of each, because ngspice's Icarus bridge holds each port in one 32-bit word.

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
draws 46 uW at typical. Phase noise is not simulated yet.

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
     - 23.69
     - 23.67
     - 23.69
   * - counter highest input, GHz
     - 11.72 (sweep end)
     - 8.62 (failure point)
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

Time amplifier
--------------

Bench ``tda``: gain is the slope of output against input difference over 2
to 14 ps, non-linearity is the largest departure up to 17 ps. The figures
are from ``signoff sim`` on the schematic at each corner.

.. list-table::
   :header-rows: 1

   * - code
     - typical
     - slow
     - fast
   * - 6
     - 6.74
     - 6.84
     - 6.98
   * - 7
     - 7.71
     - 7.61
     - 7.78
   * - 8
     - 8.56
     - 8.37
     - 8.39
   * - 9
     - 9.29
     - 9.06
     - 8.88
   * - 10
     - 9.89
     - 9.67
     - 9.29
   * - non-linearity at code 8, %
     - 2.17
     - 1.96
     - -3.43
   * - lag latency, ps
     - 318
     - 509
     - 199

The amplifier has 124 devices. Each chain holds two slope-restoring
inverters, two switched tri-state cells and an output driver, and one
symmetric transmission-gate generator serves both chains. The wide side of
each cell shares one 14-fin input device, above its largest enable sum of 9
fins, so the gain follows the fin count (first-loop finding F7). Codes 6 to
10 bracket 8 at every corner, and a seed 7 % low at the fast corner still
reaches 8.64 at code 10. The step between codes narrows to 0.41 between
codes 9 and 10 at the fast corner.

The bench runs with ``chgtol=1e-17``, trap, a 20 ps maximum step and
``trtol=1``. Against a 1 ps reference run at typical every gain agreed
within 0.006 and every offset within 0.05 ps, at 1.67 against 2.53 CPU
minutes. Six mismatch seeds at typical, run by hand outside the bench, gave
gains at code 8 of 7.96 to 8.90 and output offsets of -14.9 to +17.3 ps,
about one fine LSB, which the guard taps of the fine line must absorb.

Time-to-digital converter
-------------------------

The converter has 700 devices: the coarse line, edge detector, residue
multiplexer, stop and lag paths (238), the fine line (52), 22 sense-amplifier
flops of 13 devices and the amplifier (124). The flop is a double-tail sense
amplifier with a NOR latch on the line nodes directly, and it has no output
latch. Its clock is a NOR of the stop path and tap 18, so a decision holds
until the start line has fallen, 208, 286 and 158 ps past the falling edge of
clk_ref at typical, slow and fast, where the logic samples it. The residue
pair is taken 6 stages after the decided tap. The lag line is 9 line-type
stages from the flop clock, and one weak stage (a 2-fin pull-down into a
14-fin gate) sets the fine zero.

Bench ``tdc --short`` (CI) measures the coarse stage and converts -3, 0 and
+3 ps untrimmed at gain code 8 with nominal devices. The figures below are
from ``signoff sim`` during design, the slow column from a deck of the same
settings outside the bench.

.. list-table::
   :header-rows: 1

   * - figure
     - typical
     - slow
     - fast
   * - coarse stage, ps (plan: at most 14 at slow)
     - 7.56
     - 10.49
     - 5.64
   * - codes at -3, 0, +3 ps, LSB
     - not printed
     - -3, -1, +2
     - -6, -2, +3
   * - largest code error at the three points, LSB (at most 1)
     - 0.83
     - 0.00
     - 1.00
   * - cal readings, zero and one stage, LSB
     - not run
     - 0, 8
     - 0, 8
   * - CPU, minutes a run
     - 3.9
     - 5.9 (deck of 6 conversions)
     - 4.9

The fast corner meets the zero-point row with no margin, because the fine
zero there sits about one LSB low. The zero-stage cal reading is at the
floor of the fine line at slow and fast, where its true value is about 0.3
to 0.5 LSB. The coarse boundary sits close to -3 ps at typical.

The bench runs with trap, ``chgtol=1e-17``, ``trtol=1`` and a 20 ps maximum
step, with 2 ps corners only during a 100 ps supply ramp and no grid source.
Against a 1 ps reference at typical the codes were the same and the stage and
residue times within 0.2 and 7.5 fs. The first conversion of every deck is a
warm-up, because the residue path starts from undefined nodes.

The full bench (``make tdc-full``, 20 seeds at the slow corner) trims each
converter by reading a one-stage minus a zero-stage residue over 4 tap pairs
at the codes that bracket 8 fine steps, then finds nine code edges around
three coarse boundaries by bisection to 1/8 LSB. One converter costs about
61 conversions at 60 to 90 CPU s, about 1.5 CPU hours, against the plan's 20
CPU minutes a corner for nominal and seeds. CI therefore runs the short bench,
and the fine step and boundary DNL after trim are not measured yet. The trim
was run once on the converter before its last centring and read 7.25 and 7.00
steps at codes 8 and 9, because its one-stage residue clipped at the last fine
flop. The present cal path reads 0 and 8.

Logic
-----

``pll_ctrl`` samples the TDC on the falling edge of the reference, decodes
the phase as 8 n + m - 52 fine LSBs, and applies the filter's codes on the
next rising edge, so the loop carries two cycles of delay. The filter is
alpha + rho / (1 - 1/z) with alpha in 1/64 and rho in 1/4096, and a
first-order delta-sigma modulator dithers the word's top four fractional
bits onto the 48-unit thermometer.

The gains come from the measured loop gain K = N df / (f^2 LSB). For the
typical fit (1.69 MHz a unit at 4 GHz, 1.5 ps LSB) K is 1.14, which gives
alpha 10/64 and rho 16/4096. For the nominal K of 0.933 the codes 12/64 and
20/4096 give 11.47 MHz and 0.97 dB in the sampled loop with its delay
(``tb/loop_gains.py``, a calculation, not a model run).

Icarus benches (``make -C tb test``): the decoder over all 143 codes with
bubbles and saturation, the filter's arithmetic, sign, freeze, clamps and
delta-sigma average over all 16 fractions, the reset test with no unknown
output, and a behavioural closed loop at N = 16 from a 20 ps error. Yosys
synthesises ``pll_ctrl`` to 1363 generic cells with 106 flops and no
warning.

Closed loop
-----------

The settling run (bench ``loop``) holds the transistor TDC, bias, clock mux,
driver, reference buffer, code drivers and the co-simulated logic, with the
oscillator and dividers replaced by a phase integrator fitted to the
transistor oscillator at the bench's corner. The fit measures the three
bands around the one the DCO bench's calibration predicts at fine counts 0,
24 and 48, and keeps a quadratic in the fine count. The run starts from the
preset codes with a 20 ps phase error at the TDC inputs.

The full settling run takes about 7 CPU minutes a reference cycle, so 100
cycles (``make loop``) take about 12 CPU hours a corner and have not been
run. The settling run is not in CI. ``make loop-start`` runs the same deck
for the fit, the start and the first loop cycle, and gives no lock figure.
During design the deck ran 5 loop cycles at typical with a stand-in of gain
1 in place of the TDA (not committed). The feedback edges before the start
landed 20.0 ps late at the TDC inputs, the fine count moved up from 33 to 34
and the error fell from 19.8 ps to 16.4 ps over four cycles, so the loop
corrects with the right sign. The
runs with the real TDA were stopped to free the machine for CI, and one at
the fast corner stalled before the rerun at a smaller step was added. Lock
and the static phase error are therefore not shown yet at any corner.

The loop gains come from the fitted fine gain at each corner and the
design LSB of 1.5 ps: K = 1.14 (typical), 1.83 (slow) and 0.69 (fast), giving
alpha and rho codes of 10 and 16, 6 and 10, and 16 and 27. The TDC's real
stage is 9.0, 12.4 and 6.7 ps at the three corners (CI, ``tdc --short``),
so its fine LSB is 1.12, 1.55 and 0.84 ps untrimmed, and the real loop gain
differs from the design one by that ratio until trim and the gain ramp
exist.

The whole transistor loop started in lock (``make agreement``) ran once at
typical during design, 3 start cycles and 5 loop cycles with a 20 ps step
at cycle 2, for 37 minutes of wall time. It did not work: the TDC read saturated (+52 LSB)
from the first cycle while the phase at its inputs was -10.6 ps, and the
fine word ran up to 41 units. That run also moved the reference edge that
loads the preset codes, so the line-up was wrong, which has since been
fixed. The probe of the oscillator clock was missing, so the divider count
check did not run. The supply power over the run was 0.64 mW, for the
whole core without the logic. None of these is a figure of the limits
table, and lock_transistors and power stand on the pending list.

Runs and CPU time
-----------------

The table gives the CPU time of each bench a corner, single-threaded ngspice,
from the CI run of this landing (dco and tda print their own) or, where a
bench prints none, the wall time of that run on 8 shared cores. The DCO and
divider benches run two ngspice processes at once.

.. list-table::
   :header-rows: 1

   * - bench
     - typical
     - slow
     - fast
     - what it runs
   * - dco
     - 31.7 min CPU
     - 52.3 min CPU
     - 21.8 min CPU
     - 256 tuning points and the 4 GHz band
   * - tdc (``--short``)
     - about 47 min wall
     - about 48 min wall
     - about 48 min wall
     - stage and three conversions, nominal devices
   * - tda
     - 5.6 min CPU
     - 5.7 min CPU
     - 5.4 min CPU
     - 5 codes, 9 inputs each
   * - divider
     - about 4 min wall
     - about 7 min wall
     - about 10 min wall
     - counts, reloads, speed sweep
   * - clock_path
     - about 2 min wall
     - about 4 min wall
     - about 4 min wall
     - switches, stopped reference, power
   * - logic
     - under 1 s
     - no corner
     - no corner
     - Icarus reset test

A whole CI run on a fresh clone took 44 minutes of wall time on 8
cores, the TDC bench being the longest, against the 30 minutes the plan
aimed at. The long runs are estimated from the cost per cycle or
conversion: ``make loop-start`` about 40 minutes of wall time a corner,
``make loop`` about 12 CPU hours, ``make agreement`` about 1 hour, ``make loop-full`` over 15 CPU
hours and ``make tdc-full`` about 200 CPU hours a corner.

Not measured yet
----------------

- Phase noise and jitter, the loop model, calibration, lock detection and
  the registers.
- The mux bench with the co-simulated loss-of-reference detector.
- Mismatch on any block but the TDC bench's seeds, which have not run.
- The crossings (slow and cold, fast and hot at 0.665 V, passives against
  transistors) and the margin table with doubled wire loads.
