Design failures
===============

Each entry is a failure met while building the first loop, with its cause and
the fix. Figures are from schematic simulations at the corner named.

Simulator
---------

Operating point does not converge
   Decks holding the divider, the TDC or the whole core found no operating
   point with the supply on, whatever the gmin, source stepping or rshunt
   setting. Latches and sense amplifiers have no unique DC state. Fix: every
   bench ramps the supply from 0 V and starts the transient without an
   operating point (``uic``).

Timestep too small at large steps
   With BSIM-CMG through OSDI, a run whose maximum step was 6 ps or more
   stopped with "timestep too small" as soon as an edge ran down an inverter
   chain, and the whole loop stopped at 4 ps. ngspice's default chgtol is
   about 50 times the charge on a whole node of this kit, so the truncation
   error control never acted and the steps ran at the maximum straight
   through the edges. Fix: each deck sets its own chgtol, maximum step and,
   where needed, trtol, measured against a reference run at a much smaller
   step (datasheet, Runs and CPU time). The reruns of a stalled deck at a
   smaller step are gone, so a stall fails its bench.

Simulation cost
   One BSIM-CMG evaluation costs about 12 us, and the first converter held
   about 1,400 devices, so one of its conversions cost about 5 CPU minutes
   at a 1 ps grid and a settling cycle with it about 7 CPU minutes. Fix:
   step control, no grid sources, a converter of 725 devices, and a
   settling deck of the loop's own blocks with no 4 GHz clock in it.

Icarus bridge port width
   A d_cosim port wider than 32 bits came through scrambled and stalled the
   run, because the Icarus shim holds each port in one 32-bit word. Fix: the
   wrapper has one 25-bit input vector and three output vectors of 24, 24
   and 25 bits.

Code bridges with large steps
   A co-simulation deck with dac_bridge outputs stopped with "timestep too
   small" when the print step was larger than the maximum step. Fix: the
   decks give the same value for both.

Oscillator and bias
-------------------

Range at the corners
   Sized for 2.1 to 6.8 GHz at typical, the ring reached only 4.58 GHz at
   the slow top and started at 3.36 GHz at the fast bottom. The corner spread
   is -32 % to +61 %, not the +-25 % the plan assumed (supply alone moves the
   frequency by +-8.6 %). Fix: 1.78 to 7.62 GHz at typical, which raises the
   largest coarse step to 2.3 % and the fine unit at 4 GHz to 1.7 MHz.

Slow start
   The ring did not start within 3 ns of en, because one small pmos charged
   0.2 pF of bias decoupling. Fix: a wider transmission gate and 0.1 pF.

False overlap minimum
   The first point of each deck ran 0.27 % fast while the bias settled, which
   read as a 27.9 % overlap. Fix: 4 ns of settling at the start of each deck.

Creep after a coarse change
   A just-disconnected capacitor plate finds its resting voltage over about
   10 periods, so the frequency creeps by 0.1 to 0.15 %. The bench waits
   longer after changes of the high coarse bits. The loop will see this creep
   after band changes.

Ring that followed its supply (open)
   The ring, starved lightly (384-fin starving devices on 96-fin stacked
   inverters), moves 1.87 % for 1 % of supply and -600 ppm/C at typical, so
   its whole fine bank spans 7.6 mV or 34 C (bench ``dco``). Starving harder
   lowers the supply sensitivity, but the bias current then sets the edge
   rate, so the temperature coefficient turns positive and the spread over
   the crossings widens. We tried these levels with larger banks (a 0.5 fF
   fine unit and a 2.15 fF coarse LSB), with the supply and temperature
   steps at the band nearest 4 GHz at typical:

   .. list-table::
      :header-rows: 1

      * - inverter / starving fins
        - % for +1 / -1 % of supply
        - ppm/C for +20 / -20 C
        - what ended it
      * - 96 / 384 (the ring in use)
        - +1.85 / -1.87
        - -524 / -601
        - fine bank 7.6 mV wide
      * - 281 / 680
        - +1.72 / -1.70
        - -82 / -96
        - fast top 12.3 GHz, above the dividers' 10.75 GHz
      * - 281 / 340
        - +1.41 / -1.47
        - +795 / +1037
        - met every case, so we starved further
      * - 300 / 265
        - +1.20 / -1.25
        - +1317 / +1616
        - slow and cold top 5.59 GHz
      * - 330 / 200
        - +0.99 / -0.97
        - +1942 / +2235
        - slow and cold top 4.72 GHz, fast devices with slow passives top
          4.12 GHz

   The 300 / 265 ring met every oscillator figure in bench ``dco`` at the
   three corners, with doubled wires and at the four crossings: at least
   10 % of range to spare at both ends (18.8 % at the slow top with doubled
   wires), a least fine range of 2.03 to 2.60 coarse steps (1.75 to 1.85
   with doubled wires) and a fine bank of 23 mV or 25 C at typical. It is
   not in use, for two reasons. Its phase noise is -64.9 dBc/Hz at 1 MHz
   (bench ``dco_noise``), 15 dB worse than this ring, because the gain from
   vbn rose from 1.55 to 8.98 MHz/mV and the bias's noise sets the figure.
   And with its fit, the settling run's loop deck stopped at the fast corner
   with timestep too small: at 85.25 ns in CI (reltol 2e-3, 50 ps steps), and
   at 10.3 to 10.5 ns with reltol 1e-3, reltol 1.5e-3, chgtol 3e-17, 40 ps
   and 30 ps steps, twice with trouble at the behavioural divider's output
   node. The cause is not found. The supply current alternated from step to
   step in those runs, as it does in the landed runs, which points at trap
   ringing on a stiff node, but this was not confirmed.

Fine step resting on the wire estimate (open)
   A 0.196 fF fine unit sits on a plate of 0.15 fF wire and its switch's
   junction, so doubled wires take a third of the fine range, and the least
   fine range is 1.44 coarse steps at typical (band 95). The 0.5 fF unit of
   the starved ring above, about three times its plate load, gave 2.26 and
   1.85 with single and doubled wires at typical.

Binary carries with doubled wires
   Each open plate leaves about its wire load on the ring node, so a carry
   that changes the count of open plates moves the step by that count times
   the wire. In the starved ring, with the coarse capacitors compensated for
   single wires, the fine range at the carry 95|96 fell from 2.9 to 1.8
   coarse steps with doubled wires. Compensating for 0.225 fF, halfway
   between the two loads, kept both above 1.75.

Operating point lost with a stacked core device
   Stacking Nm2 of the beta multiplier as well as Nm4 left the ring deck's
   first operating point unsolved at the fast corner. The starved ring's
   bias stacked only Nm4 and the output mirrors.

Start-up injector half on
   With stacked mirrors the core current fell, and with a 200 kohm sense
   resistor the sense node sat on the start-up inverter's trip point at the
   fast corners, which left the injector half on. 300 kohm cleared it.

Stall in the lowest bands
   With the starved ring's larger banks and fast devices with slow passives,
   the lowest bands reached 1.15 GHz, so a 70th of a period came to 11.2 ps,
   and two tuning decks stopped with timestep too small about 0.3 ns after a
   code change. The same deck ran to its end at 8 ps and at 5 ps. The
   landed ring's bands stay above 2.1 GHz at that crossing, and the tuning
   steps are not capped.

Phase noise bench
-----------------

Kick runs drifting apart
   With one kick sign in each run, the phase built up by +-10 ps, so the
   two runs kicked at different phases, and doubling the kick moved the
   impulse sensitivity by up to 24 % of its rms. Fix: the signs alternate
   within each run and are opposite between the runs, and each kick's phase
   is taken from both runs' edges. Doubling the kick now moves it by 0.6 %.

Period drift after the start
   Started from initial conditions, the ring's period drifted from 246.7 to
   249.4 ps over the first 2.5 ns. Fix: the first kick at 3 ns, and the
   period taken from both runs over the kicks, where the kicks cancel.

Bias noise written without frequencies
   The bias noise deck wrote the integrated-noise plot, which has no
   frequency vector. Fix: the spectral plot is selected before writing, and
   a missing vector fails the bench.

Offset sign in the gain runs
   The offset sources first lowered the bias pins, so both gains came out
   with the wrong sign (the combined noise was unchanged). Fix: the sources
   were reversed.

Phase noise set by the bias (open)
   The bench gives -79.5 dBc/Hz at 1 MHz at typical against the plan's -90,
   and the bias's noise on vbn and vbp sets it (-79.9). The ring alone gives
   -90.3. In the starved ring the gain from vbn was six times larger and the
   total -64.9. Copies of that ring with 340 and 530 starving fins gave -66.6
   and -70.3, and one with 1060 fins gave a ring thermal part of -52 dBc/Hz,
   far off its neighbours, which we have not explained and do not use. The
   fix needs a filter on the bias lines that still settles within the
   sequencer's bias time, or a bias whose current noise is small against the
   ring's.

Dividers, mux and driver
------------------------

Reset glitch
   The first divider flop pulsed q to 0.55 V on every clock while in reset.
   Fix: the master input is gated by rst_n.

Mux clear polarity
   The reference-side clear was inverted, so the mux followed the reference
   during reset. Fix: polarity corrected.

Johnson lock-up
   Listing all states on the gate equations showed invalid states that never
   leave. Fix: a correction term returns the counter to its cycle within 4
   clocks.

fmax readout
   Judging whole output periods placed the failure anywhere in a band several
   GHz wide (6.24 against 8.45 GHz for the same divider). Fix: the divider is
   judged clock by clock from its state bits.

Divider restart on the running ring
   At the end of each ratio's band search the sequencer restarted the
   divider alone, with the ring running and div2 free. The counter's first
   clock waited for div2's next edge, so the first feedback edge came 150
   to 736 ps after the release at typical (197 to 774 at slow, 91 to 673 at
   fast), two DCO periods of spread at 3 GHz (divider, div2 and pll_core's
   reset and ratio inverters, the running ring at about 3 GHz, M = 6,
   releases at 8 phases over two periods, schematic runs on copies). With
   the one enable of pll_core, each ring restart also restarted the bias,
   and the first ring edge came 12.7 ns after the enable at typical (8.8
   ns at slow, 11.4 at fast, coarse 64). The loop model had assumed a fixed
   100 ps for both, and with the measured delays start-up ended in cal_fail
   at all eight ring phases at every corner table. Fix: div2 takes the
   divider reset, pll_core has separate enables for the bias and the ring,
   and every restart stops the ring with the divider and lets both go on
   one reference edge with the bias running. The first feedback edge then
   comes a fixed delay after that edge, 0.3 to 0.7 ns, which is longer than
   the converter's range, so the restart's jump one band up now goes on
   until the converter reads in range (and a relock after holdover jumps
   the same way).

Ring restart that drained the bias line
   The first restarts of the ring alone, with the bias running, put the
   first feedback edge 1.5 ns after the enable and its lag still growing
   to 2.4 ns three cycles later (typical, 4 GHz). Enable joined the bias
   line to the 0.1 pF decap on the first stage's starving gate, which sat at
   0 V while the ring was parked, so vbn fell from 0.47 to 0.30 V and
   recovered over several ns. Fix: the decap moved to vbn, ahead of the pass
   gate, and the enable inverter and pass gate were widened to 4 and 16
   fins, so only the gate itself is charged. vbn now dips to 0.44 V and the
   lag settles within two feedback cycles (schematic runs on copies).

Restart lag at the fast corner
   With the fast corner table start-up ended in cal_fail at N = 18 (logic
   bench, Icarus around the plant). Each restart leaves the first feedback
   edge 353 to 489 ps late at fast (the divider bench's line), and the
   sequencer took the lag out by running one band up until the converter
   read in range. One band moves the phase only 24 to 39 ps a cycle at
   fast, so the jump took up to 23 cycles of the ratio's 96. It also
   stopped on a reading one cycle old. At N = 18 the first reading in range
   was -15 LSB, the last jumped cycle carried the phase past the early end,
   and the walk from there used up the ratio. Fix: the jump runs three
   bands up, and one cycle three bands below the band (the mirror) undoes
   its last cycle, so the loop starts from the reading that stopped it. A
   jump that passes the whole range in one cycle is taken in by one band
   down, and the frequency capture takes the first pair of readings after
   the jump. Start-up now takes 673, 699 and 690 cycles at typical, slow
   and fast (attempt records, Start-up at the fast corner table).

Restart lag of a settled ring
   The divider bench stopped the ring 1.0 to 1.8 ns after its start, before
   its bias line had settled, and its restart lag came out 70 to 80 ps
   short at fast. With the lag of a ring that has run 20 ns, start-up with
   the fast table ended in cal_fail again (logic bench, Icarus around the
   plant). The jump stopped at a point set by the lag within one jump
   cycle, and with the starting word some 20 units off the drift carried
   the phase out of range one or two cycles after the mirror, before two
   neighbouring readings could set the frequency. Fix: the divider bench
   restarts a settled ring and the tables hold its lines, the reading that
   stopped the jump and the first one after it set the integrator, and a
   landing still saturated is tried once more (attempt records, Start-up
   with the lag of a settled ring).

Sources on gates
   A source wired straight to a gate stalled runs. Fix: every bench source
   has 100 ohm (clocks) or 1 kohm (controls) and pad capacitance.

TDC
---

StrongARM flop hung near threshold
   At the slow corner the StrongARM flop took 100 to 170 ps for inputs under
   0.5 ps, because the line keeps moving after the clock and the winning
   branch turned off. A regeneration pair on the tail then decided from
   leftover charge. Fix: a double-tail sense amplifier.

Slow output latch
   NAND and NOR output latches took 29 ps from decision to q at slow. Fix:
   set and reset pull-downs on a cross-coupled pair with an output inverter.

Residue grew faster than the input
   The residue grew 6 to 15 % faster than the input within a stage, because
   the flop load changed when the clock fired. Fix: each tap reaches its flop
   through an inverter, and the precharge is timed from the buffered start.

Residue depended on the previous selection
   Charge sharing out of unselected domino branches moved the lead edge by
   1.6 ps. Fix: select device on top and branch nodes precharged.

Lead edge late with the residue 6 stages on
   A flop within 0.5 ps of its threshold delayed the lead edge by up to 1 ps.
   Fix: the residue is taken 7 stages after the decided tap.

Coarse stage too slow at slow
   3/3 and 5/5-fin buffers gave 14.4 to 14.8 ps at slow against 14. Fix:
   7/7-fin buffers, 12.2 ps at slow.

Singular dummy loads
   Dummy devices with drain, source and bulk on ground made the matrix
   singular. Fix: dummy inverters.

Whole-chain centring
   The coarse boundary sat near +3 ps and the residue at a stage start near
   0 ps, against +1 ps intended, so +3 ps read 1.32 LSB high at typical.
   Fix: in the lighter converter the lag line is 9 line-type stages from the
   flop clock and the stop path 4 stages of 11 fins, which gives a largest
   zero-point error of 0.17, 0.29 and 0.00 LSB at typical, slow and fast.

Residue mux wired into the flop outputs
   In the lighter converter each mux branch first discharged into its own
   flop output. Once the node fell, branches already past the edge pulled
   the high outputs to 0.2 to 0.4 V. Fix: select device on top of one-hot
   branches with precharged branch nodes.

Branch 0 armed before any decision
   With the flop output reset low, h0 (not q0) armed branch 0 before the
   clock, and tap 6 fired the lead node early. Fix: h0 is gated with the
   delayed stop.

StrongARM flop on moving taps
   A StrongARM flop on the line nodes left its outputs at 0.13 to 0.33 V
   when db fell before regeneration finished, and one deck stalled. Fix: a
   double-tail flop with a NOR latch.

Slow footed mux branches
   A shared cal foot under footed domino branches gave 20 ps falls and a
   residue slope of 0.87. Fix: footless branches, slope 1.0.

Balance capacitors that scaled with the corner
   Ideal capacitors balancing the line scale with cspread while gate loads do
   not, so the residue zero moved by a third of a stage from typical to
   slow. Fix: no balance capacitors along the coarse line. Two small ones
   came back later in place of removed gates (0.385 fF on t0 and 0.65 fF at
   the lag line's end), and they carry the same corner drift on a smaller
   scale.

Cal path half a stage slow
   With cal high the lag passed an extra series device and the cal node, so
   it arrived 3.8 ps (half a stage) after the lead path's timing, the
   zero-stage residue read fine code 2 to 3 and the one-stage residue
   clipped at the last fine flop. Widening the two devices did not help.
   The next notes on the cal path found the cause in the branch nodes.

Lead edge that depended on history
   Removing the lead mux's branch precharges (13 devices) made the lead edge
   depend on the previous selection. At slow the same code and input gave
   185.0 and 188.1 ps, and the residue grew by about 9.6 ps. Fix: the
   precharges stay.

Cal lag pulled early
   Without the cal branches' precharges their nodes rest low and take charge
   from the lag node, which pulled the cal lag about 4 ps early. Wider branch
   devices made no difference. Fix: 2-fin series and select devices, which
   moved the zero-stage residue from -0.75 to +1.08 ps at slow. A 0.385 fF
   capacitor on t0 stands in for the removed gate load, without which the
   whole line ran 1.4 ps early.

Lag line end load
   A 0.77 fF capacitor in place of the lag line's end inverter put the lag
   1.5 ps late at slow and 0.47 fF about 1 ps early. Fix: 0.65 fF.

Fine zero from a weak stage
   The four extra start stages of the fine line were replaced by one weak
   stage. A 2-fin pull-down into a 14-fin gate first shifted the fine code
   by +2 instead of +1. With the fine clock taken from the input buffer
   directly the same stage gives the intended shift.

Stall with the default trtol
   The converter's decks with the lighter amplifier stopped with "timestep
   too small" near 1.4 ns at 20 and 50 ps caps, and trtol=3 stalled in the
   trim deck. Fix: trtol=1, as in the amplifier bench.

Floating cal branch node
   When the clock fell, the lag node precharged and charged the selected cal
   branch node to 0.24 V through a select that stayed high for about 40 ps,
   and the select then held that charge. Each cal reading depended on the
   conversion before it, so at slow the zero stage read 2 and the one stage
   8, and trim read 6.25 steps at gain code 8 (4.25 to 6.25 with mismatch),
   which no gain code can bring to 8. Fix: every cal branch node is
   precharged each cycle by a 1-fin nmos gated by mi, with 4-fin select and
   cal devices. To stay within 700 devices the cal branches cover codes 3 to
   10 only, the trim's tap pairs.

Cal zero that does not track the corners (open)
   The three-device cal stack puts the cal zero at 0.24 of a stage at slow
   and 0.14 at typical, so the zero stage reads 1 at slow and sits at the
   floor at typical and fast. The trim reading at gain code 8 is 8.0, 7.5 and
   7.5 at typical, slow and fast, against about 8.2 codes a stage in normal
   mode. A cal stack footed on calb, with the lead's two-device stack, tracked
   within 0.005 of a stage in probe decks but has not been run through the
   zero points or at fast. A zero of 1 leaves about 0.2 ps of residue before
   the one stage reaches the last fine flop, so one or two more guard stages
   may be needed.

Code polarity in the converter bench
   The first rewritten bench drove cal and the gain bits without the code
   inverters, so cal was high in every conversion. Fix: the logic word goes
   through code_inv as in the core, with a test of the polarity.

Time amplifier
--------------

Gain with the lag chain tied off
   Tying off the lag chain's wide legs as in the reference design gave a gain
   of 4 to 5 below 10 ps of input or an offset of 50 to 100 ps. Fix: both
   chains share the enable, so the fixed fast stretch cancels.

Separate wide legs
   Each wide leg's stack node carries a wire load, which slowed the unit-only
   stages and gave gain 9.7 at code 8. Enables at the output side gave 4.4.
   Fix: the wide legs share one 7-fin input device with the enables at the
   rails.

Slow enable recovery
   The enable took 200 to 300 ps to return high, which gave a 5 ps error at
   the short bench period. Fix: stronger pull-ups, error under 0.8 ps.

Gain ripple
   A 1.3 ps skew between en and enb gave a +-25 % local gain ripple. Sizing
   the generator brought the skew within 0.4 ps at typical and the ripple to
   about +-15 %. About +-8 % remains with ideal enables (open).

Gain codes that did not reach 6 to 10
   The wide legs shared one 7-fin input device in series with 5 + n enable
   fins, so the input device limited the current and codes 6 to 10 gave
   only 7.1 to 8.5 at typical, not monotonic at slow. Fix: a 14-fin shared
   input device, above the largest enable sum of 9 fins, which gives 6.7 to
   9.9 at typical.

Shared footer acting as a rail
   In the lighter amplifier the gain legs first sat on one footer node shared
   by every cell of a chain. Its junction capacitance held it like a rail,
   and codes 6 to 10 moved the gain only from 6.4 to 6.9. Fix: each cell has
   its own legs, gated once in the enable generator.

Gain dip between cells
   With the enables next to the output, the shared node swung with the
   output in wide mode only, and the gain dipped by about a fifth where the
   lead edge passed from one cell to the next. Fix: enables at the rails.

Skewed enables at slow
   With 6 to 15 ps edges and enb about 4 ps off en, the incremental gain
   swung from 3.6 to 11 at the slow corner. Fix: larger drivers, the p driver
   1.5 times the n, which leaves 1.7 ps of skew.

Stall at the end of a slow unit-cell ramp
   With chgtol=1e-17, trap, a 20 ps cap and the default trtol of 7, the TDA
   deck stopped with "timestep too small" at 0.55 ns and 8.0 ns, and also at
   chgtol=1e-18. A 14 ps step straddled the output inverter's snap at the
   end of a slow ramp. Fix: trtol=1, which matches a 1 ps reference run.

Logic
-----

Loop gains from the continuous-time formula
   alpha and rho from the continuous-time type-II formulas gave 19.6 MHz in
   the sampled loop, because the two-cycle delay raises the bandwidth by
   about half at these gains. Fix: the gains are found by bisection on the
   sampled response with the delay, 11.47 MHz and 0.97 dB for the nominal
   loop gain.

Reset test read every output as unknown
   Icarus does not treat a declaration initialiser as a reset edge. Fix: the
   bench drives rst_n from unknown to 0, as at power-up. The RTL is
   unchanged.

Bridge node order
   The first co-simulation never clocked, because the node list was given
   least significant bit first. The shim takes the most significant first.

Divider edge one count late in phase_ext
   The first phase extender placed the rising edge of clk_div one count after
   s0 rises, as if the retimed output were s0 delayed by a clock. The retimed
   output flop takes s0's own input, so clk_div rises with s0 as the count
   enters 10000. Every count error read one count off, and the plant model
   of the logic bench had the same error. Fix: the rise is at position 0 in
   both, and the plant's reset state (00000, clk_div low) follows the
   divider netlist.

Band search judged a fast oscillator slow
   The first search read one absolute count error a bit, one or two cycles
   after each restart. Inside the extender's two cycles of latency the count
   still held its value from before the restart, and the rule called a ring
   43 % fast slow. Fix: one restart a search, each bit decided from the
   change of the count error across its window after the latency, which
   also cancels the restart's fixed start delay.

Acquisition never locked
   With the search within about two bands, every ratio ended in cal_fail at
   its 96-cycle limit. One count over an 8-cycle window is 37 fine units at
   N = 16 and 66 at N = 12, against a coarse step of about 31, and between
   the converter's range (about 48 ps) and one count (about 500 ps) the
   loop had only the phase's sign, so an integrator fed by it overshot by
   whole bands. Fix: the last search window is 12 to 20 cycles and its
   count change sets the starting integrator word, the first two readings
   in the converter's range set the integrator from the phase change, the
   integrator is held for 6 cycles in the sign-only zone and then walks by
   4 units a cycle, and the filter runs geared (alpha 1.5 times, rho 8
   times) for 48 cycles after each restart. Start-up then locked in 707
   cycles in the logic bench at typical.

Start-up across the fine unit's spread (partly open)
   Start-up locked with the typical plant but ended in cal_fail with the
   slow and fast corner tables, with the typical law at 0.8, 0.9 or 1.25
   times its fine unit, and with the placed plants of three bench cases.
   Each time one ratio's acquisition missed its 96-cycle limit. The search's
   last window converted its count change to fine units with the typical
   fine unit, which spreads from 0.61 to 1.65 times typical over the
   corners, while the estimate routinely moved 1 to 3 codes from the trial
   code. One count is also about 26 units at N = 12 and 30 at N = 14. After
   the restart the feedback sat a divider start delay late, outside the
   converter's range, where the loop had only the phase's side. Its
   proportional kick scaled with alpha and clamped the word at an end, the
   phase crossed the converter's range in one or two readings, and the loop
   swung between the two sides for tens of cycles. Attempts, each run from
   reset on the same ten plants (logic bench plant, Icarus):

   - The estimate with each corner's own fine unit: slow and fast still
     missed the limit, locking at about cycle 95 to 100 of the ratio.
   - A second count window at the first estimate and the zero of the line
     through both: with the limit raised for the trial only, slow and fast
     locked, but typical failed at N = 14, because search and check took 65
     to 73 of its cycles.
   - An integrator step limit of 4 or 8 units, a zone wait of 2 cycles, a
     zone walk halved at each reversal, lower gear or reset gains: no plant
     gained, several lost.
   - The fix now in the design: a least-squares slope over the last window,
     the fine unit's scale learned from each settled ratio, a check window
     until a scale is known, N = 20 first (its count is the finest in fine
     units), no tracking step against the phase while acquiring, one band
     up for the first two cycles after the restart to take out the start
     delay, and a fixed 10-unit kick where the phase gives only its side.
     Acquisition takes 21 to 24 cycles at typical, start-up 667, and the
     slow and fast tables lock in 700 and 728 cycles.

   Still open: with the fine unit 0.8 times typical the N = 18 acquisition
   misses its limit after a 55-cycle search with its check window, a plant
   with N = 12 at band 0 leaves the N = 14 search 7 codes off where no check
   window runs, and with the fine unit 5.5 times typical one band moves the
   phase about six times the start delay the jump is sized for. Tried on top
   of the fix, each on seven plants: a check window also for moves over 64
   units once a scale is known, tracking while acquiring only with the
   converter saturated, a divider restart at each tracking step while
   acquiring, and a zone wait of 2 cycles. Each moved which plant fails
   (the fast table or the 0.8 plant in turn) without fixing the band-0
   plant, so none is in the design.

Gain trim misread and never applied
   The trim tagged each cal reading by its pass and timer, as if the
   converter took cal and g one edge after they were set, while it takes
   them on that edge. The first cal reading also reached the filter, and
   the loop had not settled at each pass's target phase, so one-stage and
   zero-stage readings of different tap pairs were paired. With the typical
   plant every accepted pair read a zero difference and the trim wrote gain
   code 6. The converter never ran at it, because g took the trim register
   on the same edge as the write and kept the reset code until the next
   holdover. Fix: each cal reading is taken one edge after its codes, with
   the filter held over exactly those readings, and is classified by its
   own coarse code (odd for one stage, even for zero stage) and paired
   within its tap pair; g takes the trimmed code with the write. A pass is
   10 cycles and the trim 80. The bench case gain_trim (amplifier gains
   giving codes 7, 8 and 9) passes. Found while tracing the reference_loss
   case.

Integrator frozen by anti-windup
   An integrator held whenever the word was clamped froze during wide-phase
   acquisition, because the proportional term alone clamps the word there
   (alpha times 2047 LSB is far past 48 units). Fix: the integrator clamps
   at 0 and 48 units and is not held by the word's clamp.

Stale reading after a restart zeroed the integrator
   The first readings after a divider restart still came from before it. A
   stale reading of -2047 LSB emptied the integrator. Fix: the filter is
   held for the readings that predate the restart.

Reset burst edges not found in the settling record
   The first settling bench with the register writer stopped in its record
   step with no reference edge found in the reset burst, because its filter
   for the burst edges looked in the wrong window. Fix: the burst edges are
   those before the midpoint between the last burst pulse and the first
   4 ns edge, and their count must equal the burst's.

Gain ramp of the wrong sign
   A fine-word step up makes the feedback edge earlier, so the phase falls.
   The first ramp took the slope difference with the other sign, every ramp
   read a negative gain, was rejected three times and kept the reset gains.
   Fix: the slope difference is first plus last minus twice the middle
   reading of the ramp, which is positive for a positive loop gain.

Step settings of the block benches
----------------------------------

10 ps steps
   A 10 ps cap with chgtol 1e-17 or 1e-16 stopped at the clock source's pad
   node in the clock path switch deck and the divider count deck. The block
   benches run at 3 ps (divider, clock path) or 70 points a period (DCO).

Divider at 5 ps at the fast corner
   With chgtol=1e-17 the reload deck stopped at 2.665 ns at the clock pad at
   the fast corner, and the count deck failed on the next run. Fix: every
   divider deck at a 3 ps cap.

DCO decks split by time
   Splitting the sweep at equal simulated time put top bands into a middle
   deck, because of the Gray-code order, and cost 14.8 CPU minutes at
   typical. Fix: decks of 16 whole neighbouring bands, each at its own step.

Closed loop
-----------

Bogus first conversion
   The first conversion after the supply ramp starts from undefined residue
   nodes. It gave an LSB of 2.32 ps in the settling run's LSB deck and read
   +14 LSB at -0.6 ps in the whole transistor run. Fix: both decks throw the
   first conversion away (a warm-up edge with the filter frozen in the whole
   run).

Two-point amplifier gain
   Two residues close together, or on either side of a coarse boundary, read
   the incremental gain, which varies about 10 %, so the LSB moved between
   gains of 7.95 and 8.67. Fix: a straight line through 4 residues spread
   over a stage.

Start error moved by clk_ref loads
   The mux input and logic pin on clk_ref turned a planned 15.26 ps start
   into 12.80 ps at the converter, which would leave about 0.3 ps of slow
   mode in the window. Fix: the LSB deck carries the same loads and measures
   the path skew, and the start is planned at the converter's inputs.

Preset rounding
   Rounding the preset integrator to 1/16 unit left 0.13 to 0.16 ps of
   predicted slow mode. Fix: the start error is rescaled to fit the rounded
   offset exactly.

Wrong codes at the whole run's start
   The logic holds every code at 0 until the third reference edge after
   reset, which connects both whole banks. Fix: three reference edges 60 ps
   apart load the presets about 0.2 ns after the start.

Bias kicked by the ring's initial conditions
   ngspice cannot set initial conditions on the device models' internal
   nodes, which start at 0 V, so the ring's starving devices charged through
   their gates and kicked vbp up by 0.1 to 0.2 V. The ring ran 3 % slow for
   about 5 ns. Fix: vbp starts low by the kick, found with a 50 ps bias and
   ring deck, after which it is flat within 1 mV.

Fit against the whole deck
   The fitted 4 GHz count ran 0.14 % fast in the whole transistor deck,
   about 6 ps of drift a cycle. Fix: a short line-up run of the same deck
   measures the frequency and the first feedback edge, and the preset and
   reference are set from it.

Whole run stalled at the fast corner
   At a 2 ps cap with the default chgtol the whole transistor deck stopped
   at 0.31 ns at the fast corner, during the ring's first edges after the
   codes load. chgtol=1e-16 at 2 ps and the default chgtol at 1.5 ps both
   ran. Fix: the fast process runs at 1.5 ps, which costs fewer points than
   chgtol=1e-16.

Settling deck stalled at chgtol 1e-16
   With the lighter amplifier the settling deck stopped with "timestep too
   small" at 1.43 ns (50 ps cap) and 9.43 ns (20 ps cap) at typical, and its
   LSB deck at 1.44 ns with the default trtol. Fix: chgtol=1e-17 in the loop
   deck, about 10 % more points than 3e-17, and trtol=1 in the LSB deck.

Whole run drifting at slow
   At the slow corner the whole transistor ring ran slower than its line-up
   had measured, so the phase ran away by about 10 ps a cycle while the fine
   word rose, the 20 ps step read +12 LSB and the TDC saturated from cycle 7.
   The coarse plates on ring nodes that were high when the codes loaded start
   about 0.35 V low and still rise at 20 ns, which slows the ring by about
   15 MHz over the loop at slow, 3 MHz at typical and 1 MHz at fast. Fix: the
   line-up takes the frequency between its first two feedback edges, and a
   ring deck with the code drivers carries it on to the loop's cycles, so the
   preset gives 4 GHz over the loop. The attempts are written up in "Whole
   transistor loop at the slow corner".

Whole settling run short of lock
   ``make loop-full`` at typical (40 whole transistor cycles, the line-up of
   that time) counted right in every cycle but was still settling at the end,
   from 16.9 ps to 4.8 ps with a window mean of 6.19 ps, so it read locked 0.
   The fine count rose from the preset 28.25 to 31 units, the same plate
   relaxation that the line-up now carries. The run cost 79.7 CPU minutes.
   Fix: the line-up with the ring deck. Run again with it, the whole
   settling run locked with a static phase error of 2.31 ps.

Conversion a stage low at a coarse boundary
   In the settling runs at reltol 1e-3 one conversion near the coarse
   boundary 7|8 read a whole stage low, at 13.46 ps at typical (cycle 3) and
   9.80 ps at fast (cycle 4), coarse 7 with fine about 0 instead of about 8.
   The same cycles at reltol 2e-3, with inputs 0.01 ps apart, read right.
   The full converter bench at slow found the same error at the boundary
   6|7 with nominal devices: 5.964 ps read code 4, 6.129 ps read -4 (coarse
   6, fine 0) and 6.294 ps read 4 again. The likely cause is a coarse flop
   deciding slowly near its threshold, so that the residue select rises after
   the tap that should time the lead, and the lead edge follows the select.
   This was not confirmed from waveforms. A non-monotonic transfer also stops
   the bench's edge search, which assumes one edge in each window.

   The design review confirmed the cause (G1): within a few femtoseconds of
   its threshold the flop's NOR latch sat near 0.35 V for 20 ps and decided
   after 50 ps (typical) and 66 ps (slow), while the tap that times the lead
   fires 6 stages after the decided tap. Fix: the coarse flops are a cell of
   their own (sa_flop_regen) whose two input nodes are pulled down by a
   clock delayed by two inverters, so the latch then regenerates as a plain
   cross-coupled pair, with slvt latch devices for overdrive. Measured in a
   deck of the coarse converter alone, bisected to 1 fs: the worst decision
   within 2 fs of threshold is 43 to 55 ps at typical, 65 to 74 ps at slow
   and 35.5 ps at fast, against 50.6 ps, 70.2 ps and 37.5 ps from the clock
   to the lead's tap, so the lead leaves at most 0.15 ps late from 5 fs out.
   Inputs 0.05 ps either side of the boundaries 5|6 and 6|7 stepped by at
   most one code at all three corners, and 6.129 ps reads 4 at slow. The
   review's estimate of 21 to 31 ps was not reached.

Converter over its device count
   The regenerating flops add 28 devices (two pull-downs a coarse flop and a
   two-inverter clock delay), the fine line's top tap 17 and the gate-load
   dummies 19. The amplifier pays 38 back with binary gain legs of 3, 6 and
   12 fins on g0 to g2 in place of four unary legs and their code inverters,
   the cal select 4, taken from the edge detector, and the fine line's weak
   start stage 4. The converter has 714 devices against the plan's 700.

Boundary thresholds placed from crossing times alone
   The first crossing-time bench placed each coarse threshold from the tap
   and clock crossings with the flop's aperture taken from the codes read.
   The codes bound the aperture only to 1.6 ps for the nominal converter and
   several ps for a seed, so the threshold was 0.3 to 0.7 ps off for the
   nominal and over 1 ps off for seed 1, and the conversions 0.05 ps or half
   an LSB either side read one coarse code. Fix: single conversions halve
   each threshold's bracket (to one LSB for the DNL, to 0.1 ps for the jump)
   before those conversions. It costs about 10 decks for the nominal.

Lead late on the taps with a cal branch
   The design review read the 2-LSB jump at 6|7 and the fall-back at 5|6 as
   a lead that leaves late after a close decision. Probing the lead node,
   the branch nodes and the selects of the landed converter at typical
   (nominal devices, inputs from -3.47 to +5.24 ps, each after the bench's
   warm conversion) did not bear that out. Every select was at full rail
   (0.70 V) when its tap fired, and the tap-to-lead time moved by only
   0.15 ps between 0.025 and 0.25 ps above a boundary. The lead through
   branch 6 (tap t12, which carries a cal branch device) left 24.49 to
   24.67 ps after its tap, against 23.38 to 23.53 ps through branches 5 and
   7 (taps t11 and t13, which carry 6-fin dummies with drain and source on
   ground). A gate-only dummy does not load a tap as the cal device does.
   In a scratch converter whose dummies are the cal device itself (4 fins,
   drain and source on calb), codes 5, 6 and 7 left within 0.10 to 0.11 ps
   of each other at typical, and the odd and even stages no longer
   alternated. That converter is not in the design: the lighter dummies made
   the mean stage 8.21 ps against 8.52 ps, the lead taps arrive 3 to 4 ps
   early against the lag, and its zero points missed by 4.1, 2.9 and 5.0 LSB
   at typical, slow and fast. The residue zero, the stop path and the fine
   line's mirror load must be re-centred for it. The converter now carries
   such copies, with both zeros re-centred (Narrow cal selects and lighter
   dummies, below).

Even tap loads moved the residue zero
   Gate-only dummies on t1 to t5 (10 fins), t13 to t18 and m13 to m18 in a
   scratch converter brought every stage of the start line within +2.7 and
   -2.4 % of the mean at typical, +2.4 and -1.9 % at slow and +3.0 and
   -3.1 % at fast (nominal devices, one conversion each). They also slowed
   the first five stages by about 1 ps each, so tap t6 and every lead tap
   fired about 5 ps later against the stop path and the lag line, and 0 ps
   read the fine line's top at every corner (zero points 1.19, 2.03 and
   2.24 LSB off). Any change of the tap loads must re-centre the stop path
   (Nsm4) and the residue zero (Nl9, Cl9) in the same step. The cal lag of
   that converter, the lead's own two-device stack footed on calb, read
   fine code 2 for the zero stage and 9 to 10 for the one stage at gain
   codes 8 and 9 at every corner, not code 1. It had 727 devices.

Run lost to a time-out
   A 60-minute time-out ended a typical settling run after 52 CPU minutes of
   its loop deck with the old converter. The configuration allows 90.

Floating divider clock in the fitted loop
   With the oscillator and dividers replaced by the fitted model, the div2
   output net kept only its wire load and the matrix was singular. Fix: the
   model ties the nets that only the replaced blocks drove to ground through
   1 Mohm.

Thresholds from the latch imbalance of a wide pair
   The tdc bench places a coarse threshold from the flop's latch imbalance
   (q minus its other half) in conversions near it, fitted as a line in the
   input at one time after the clock. In runs of the bench outside CI on the
   converter before commit 8567ff2 (schematic, nominal devices), from two
   conversions half an LSB either side, taken where the imbalance reaches 0.05 or 0.1 of the supply
   (11 to 18 ps after the clock), the estimate was up to 0.4 ps off at
   typical, because the latch's early imbalance carries a part that does not
   depend on the input and does not regenerate. At 0.2 and 0.3 of the supply
   it was 0.02 to 0.24 ps off at typical and slow, and from four conversions
   0.05 ps apart the two levels agreed within 41 fs. Fix: the nominal
   converts four inputs 0.05 ps apart around the pair's estimate and a
   second four around the estimate from those when the first read one
   coarse code, and a seed moves each new pair at least half an LSB past a
   pair that read one side only.

Cal lag on the lag node itself
   The first build of the cal lag from the lead's own stack put the cal
   selects on the lag node lg and footed the tap devices on calb. In normal
   mode calb is high, and the selected cal branch, whose tap was already
   high, fed current from calb into lg against the lag's pull-down. In the
   tdc bench on a scratch copy (outside CI, schematic, nominal devices) 0 ps
   read fine code 11 (7 LSB off) and every one-stage cal reading clipped at
   the top, at three corners. Fix: the cal branches pull their own node,
   precharged like lg, and a NAND merges it with lg into the lag edge.

Narrow cal selects and lighter dummies
   With 2-fin cal selects and Ncbn of 8 fins (tdc bench on a scratch copy,
   outside CI, schematic, nominal devices) the cal path ran 2.15 ps slower
   than the lead at typical (cal zero 3.75, one-stage readings at the top,
   no trim), and the cal-device dummies, lighter than the old 6-fin gates,
   sped up the taps and moved the residue about 3.4 ps, so the zero points
   missed by 2.05 to 2.2 LSB. The boundary jump was already 0 at typical.
   Fix: 3-fin selects with Ncbn of 9 fins, and the stop path (Nsm2 to Nsm4)
   and the lag line's last two stages narrowed, one lag stage removed, to
   re-centre both zeros.

Capacitor in place of the last tap's next stage
   A 0.6 fF capacitor on tap 18 in place of a next stage (tdc bench on a
   scratch copy, outside CI, schematic, nominal devices) made that stage
   4 % slow at slow and 4 % fast at fast (stage spread 4.1 and 3.8 %),
   because a capacitor does not follow gate load over the corners. Fix: a
   line-stage inverter on tap 18.

Converter over its device count, again
   Even tap loads cost 16 stand-in devices and the last-stage inverter 2,
   and the cal lag's own node 3 (precharge and NAND), against 4 saved in
   the lag line and 1 in the cal select: 730 devices against 700. Cuts tried
   on single conversions from copies of the bench's decks (outside CI,
   schematic, nominal devices) all moved a zero
   by more than a code at some corner: the lag line as 5 narrow and wide
   pairs (residue -4.8 ps at slow, +2.5 at fast), 5 pairs of 7 fins with
   0.8 fF on every node (+5.9 and -3.6 ps), flop stand-ins as 0.085 fF
   capacitors (stages 13 to 17 2.3 % slow at slow), and the stop path one
   pair shorter (clock 1.6 ps early at slow against 0.1 ps at fast).
   Narrowed stages of the same inverter type follow the start line over the
   corners, while capacitors and mixed widths do not.

Trim readings at the fine line's top under mismatch
   Seed 1's one-stage cal readings reach the top (code 11) at gain code 8
   in three pairs of four at typical and at slow, and seed 2's in three at
   typical and in every pair at slow. Each pair's span, the one-stage
   minus the zero-stage residue, was split at slow (the bench's eight cal
   conversions at gain code 8 run from copies of its decks on a scratch
   copy, outside CI, schematic, nominal and seeds 1 and 2) into the line
   stage between the two lead taps, the difference of the two lead
   branches' delays from tap to res_lead, and the difference of the cal
   lag's delay from its tap to res_lag, since the two readings share one
   cal tap but not one select. For the nominal the span is the stage plus
   0.2 to 0.6 ps. For the seeds the stage moved by at most 0.3 ps, while
   the lead branches differed by -0.3 to +2.2 ps and the cal selects by
   -2.0 to +0.6 ps, so the spans ran from 10.1 to 14.2 ps over stages of
   11.4 to 12.0 ps, 7.0 to 9.9 fine steps. With the zero-stage readings at
   2 to 4 (the same branches and the amplifier's offset move a seed by a
   code or two), a 9.9-step pair reaches 11 wherever the cal zero sits.
   The fine line reads 0 to 11, so a pair fits only while its zero-stage
   reading is at least 1 and its span plus that reading at most 10.
   Fixed in part: a cal foot of 12 fins in place of 9 puts the nominal's
   readings at 1 and 9 in every pair at every corner, and seed 1 then reads
   the top in two pairs at slow and in none at fast. Over 20 seeds at slow
   (``make tdc-full`` on commit be475dc) five seeds still could not be
   trimmed: three read the top in every pair at their last gain code and
   two the floor in every pair at code 8. Under mismatch an 8-step window needs about 14 codes, or lead
   branches and cal selects about four times as wide to halve the spread.
   Either moves every zero of the converter and its device count (H4), and
   a wider fine line also widens the logic's fine port, so neither was done
   here.
