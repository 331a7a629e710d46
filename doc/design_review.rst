Design review
=============

The plan was reviewed before any circuit was drawn, by reading and hand
calculation against the specification. Each finding below has a failing
case, and the plan was changed to remove it. The last column names the bench
or run that covers the case. Where the part is not built yet, the case is
marked so and stands on the pending list (``signoff/pending``).

A second review of the plan followed, and its cases are numbered S1 to S6.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - After a write of N the divider takes the new M only at its next
       terminal count, but the new codes apply at once. The first feedback
       period is 4 ns times N_old/N_new, so 12 to 20 lands 1.6 ns early and
       relock took 96 to 260 cycles against a 125-cycle limit. A change of
       M on the rising edge also races the reload.
     - critical
     - Output to bypass first. M is launched on a falling reference edge,
       2 ns clear of the reload, and the stored codes follow on the next
       rising edge. The residual error is at most about 200 ps and the
       wide-range detector pulls it in.
     - divider bench, m changed at every phase of the count (run in CI);
       logic bench case relock_all_ratio_changes, the order of bypass, M and
       codes on the pins for all 20 changes of N; model relock time at every
       corner (not built)
   * - R2
     - With the stop delayed 6 stages, zero phase error sat on a coarse tap
       boundary, so one sense-amplifier flop saw under 1 ps every cycle and
       a late residue choice cost up to 8 LSB.
     - major
     - Stop delayed 6.5 stages, so lock sits mid-stage and the amplifier
       works mid-range.
     - tdc bench: -3, 0 and +3 ps at three corners in CI (``tdc --short``),
       the transfer around zero in ``make tdc-full`` (not run yet); loop
       bench static phase error at three corners in CI
   * - R3
     - Outside the TDC range the detector gave only a sign, so acquisition
       was bang-bang over 96 % of the period and band search needed 350 to
       620 cycles, with a limit cycle that met neither exit.
     - critical
     - phase_ext reads the divider state for a linear phase over the whole
       period, successive approximation on the coarse code, gains scaled by
       N, a 96-cycle limit per ratio ending in cal_fail.
     - logic bench cases lock_from_reset (each ratio within 96 cycles of
       coming into work), start_up_across_plants (slow and fast tables, fine
       unit 0.8 and 1.25 times typical; 0.8 fails) and unreachable_band
       (cal_fail, never a hang); model lock time at every corner (not
       built)
   * - R4
     - cal_fail fired on bands that exist, because the search sat at code 0
       while the phase was still pulling in.
     - major
     - cal_fail only after the word has been clamped at an end for 16 cycles
       with the phase slipping one way, or at the per-ratio limit.
     - logic bench case bands_at_range_ends; model at both ends of the
       coarse range at every corner (not built)
   * - R5
     - The ideal capacitors scale by 0.85 at the fast corner, which lifted
       the bottom of a 2.4 GHz range to 2.64 GHz and left too little margin.
     - major
     - Range of 2.15 to 6.7 GHz at typical, 7-bit coarse bank, dividers
       fast enough for the highest DCO frequency at the fast corner.
     - dco bench at three corners (run in CI); crossings (not run yet)
   * - R6
     - The fine step sat exactly at the 2 ps limit at the slow corner and
       trim read one absolute conversion, so gain and offset together.
     - critical
     - Coarse stage at most 14 ps at slow on the worst seed, and trim reads
       a one-stage minus a zero-stage residue through the same path over 4
       tap pairs.
     - tdc bench: cal readings at gain code 8 with nominal devices at three
       corners in CI; trim and transfer with each seed's code and gain in
       ``make tdc-full`` (nominal and 5 seeds at slow run once, 3 seeds could
       not be trimmed, see the failure notes); logic bench case gain_trim
       (the kept code for three amplifier gains, and the converter running
       at it)
   * - R7
     - Zeta 1.1 with the loop's two-cycle delay peaked 1.3 dB, and the gain
       ramp froze the dithered code rather than the filter word.
     - critical
     - Zeta 1.3 at 11.5 MHz, ramp with the integrator held and the
       delta-sigma running, slope difference taken, calibrated gain within
       +-10 %.
     - logic bench case gain_ramp, calibrated gain of every ratio; loop
       filter bench, all 16 delta-sigma fractions (run in make test); model
       bandwidth and peaking (not built)
   * - R8
     - A reference lost while on bypass stopped the output at the dead
       reference's level, since the reference-side enable clears only on a
       reference edge.
     - major
     - lor from the divider clock domain clears the reference side of the
       mux asynchronously and the DCO side enables on its own edge.
     - clock path bench with the reference stopped low and high (run in
       CI); logic bench case reference_loss, on bypass; mux bench with the
       co-simulated detector (not built)
   * - R9
     - The jitter budget undercounted fine-bank quantisation (0.8 ps, not
       0.3 ps, for a 3 MHz unit).
     - minor
     - The 7-bit coarse bank brings the fine unit near 1.4 MHz at 4 GHz.
     - model jitter by source (not built)
   * - R10
     - A whole transistor loop of 40 cycles or more takes 40 to 66 minutes
       a corner, over the 30 minutes at which the run must be split.
     - major
     - Settling run with behavioural DCO and dividers fitted at the corner,
       a short whole transistor run started in lock, and the whole
       transistor settling run as a make target.
     - loop and agreement benches at three corners in CI, ``make
       loop-full`` (not run yet); CPU time of each in the datasheet
   * - R11
     - Transistor runs shorter than the loop's slow pole (about 28 cycles)
       average a transient whose sign follows the preset.
     - major
     - The settling run starts with its preset integrator offset against
       the coming correction, lasts 40 cycles and averages the last 16
       (revised by F10).
     - loop bench at three corners in CI, printing the offset and the
       predicted window mean; fitted alpha and rho in the agreement bench
       (not built)
   * - S1
     - Temperature or supply drift after calibration pushes the fine word to
       an end of its range and nothing moves the coarse code, so lock is
       lost and the stored codes go stale.
     - major
     - Near an end of the fine range, step the coarse code by one and offset
       the fine word to match, and correct the stored codes the same way.
       The model bench gets a supply and temperature ramp.
     - logic bench case drift_ramps, supply over +-5 % and -40 to 125 C in
       lock; model drift ramps at every corner (not built)
   * - S2
     - A reference lost during recalibration hands the cores a DCO that is
       at a trial code for another ratio.
     - major
     - lor selects the DCO only while a flag shows settled codes for the
       selected N. Otherwise the output is held low.
     - logic bench case reference_loss, during a recalibration
   * - S3
     - Band search cannot resolve its last coarse bits in windows of 8
       cycles, because the restarted counter's start phase is unknown by up
       to one DCO/2 period.
     - major
     - Restart the DCO, div2 and counter together on a reference edge for
       each bit and subtract the fixed start delay, so the TDC sign can
       decide the last bits. Built with one restart a search: each bit is
       decided from the change of the count error across its window, after
       the extender's latency, which cancels the start delay in the same
       way, and the last window's change seeds the integrator.
     - logic bench case lock_from_reset
   * - S3r
     - The divider restarted alone on the running ring, and the bias with
       the ring, so the first feedback edge moved over two DCO periods and
       start-up ended in cal_fail.
     - critical
     - Ring, div2 and counter restart together, bias running; the jump
       lasts until the converter reads in range.
     - logic bench case start_up_ring_phases
   * - S3f
     - At fast, one-band jumps took up to 23 cycles to remove the restart
       lag and stopped a cycle late, past the range, ending in cal_fail.
     - critical
     - A three-band jump, its last cycle undone by a mirror cycle.
     - logic bench case start_up_across_plants
   * - S3s
     - With a settled ring's lag the jump stopped at a point set by the lag,
       and the word's drift took the phase out before a capture, ending in
       cal_fail at fast.
     - critical
     - Capture from the readings around the jump's stop; one retried
       landing.
     - logic bench case start_up_restart_lag
   * - S4
     - With clk_div between about 100 and 167 MHz the one-bit reference
       toggle is sampled at the same value twice, so lor fires on a healthy
       reference.
     - major
     - Sample a three-bit Gray count of reference edges, so down to the
       55 MHz of N = 20 at the slow corner every change shows, and test
       lor_detect with clk_div from 55 to 167 MHz.
     - logic bench case slow_feedback_clock
   * - S5
     - The gain ramp clips at the end of the fine bank when the word settles
       near an end, so the gain reads low and the filter gain is set high.
     - major
     - Divide the slope difference by the fine-word difference actually
       applied after clamping. Add a model case whose word settles 8 units
       from an end.
     - logic bench case gain_ramp, with a ratio whose word settles near an
       end and a ramp that saturates the converter
   * - S6
     - A divide-by-7 or divide-by-9 Johnson counter cannot change only one
       state bit a clock, so an asynchronous sample can read a pattern that
       is no state of the counter.
     - major
     - The odd-M sequences are fixed in the divider, and phase_ext must
       decode each half-changed pattern as a neighbouring count, with every
       such pattern in the logic bench.
     - divider sequence (built, two-bit step documented in the netlist);
       logic bench case half_changed_divider_states, both half-changed
       patterns of M = 7 and 9

Review of the first loop on transistors
---------------------------------------

The landed circuits, logic, benches and documents were read again as a PLL
designer would read them, with small DCO decks at typical and slow, and the
simulation cost was measured on copies of the landed decks at typical. The
revised plan was then read against the specification. The cases are
numbered F1 to F12. F1 to F3 and F12 belong to the oscillator and F8 and F9
to the control logic, and each of those is carried by the work on that part.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - F1
     - The ring follows its supply. At typical, code 91, 0.700 to 0.690 V
       moved it from 3.985 to 3.879 GHz (10.7 MHz/mV) and 25 to 45 C cost
       41 MHz, so the whole fine bank spans 7.7 mV or 40 C and the word can
       clamp after 1.3 mV of drift.
     - critical
     - Coarse tracking in lock, both sensitivities measured at the 4 GHz
       code, the starving level chosen with the corners and crossings in
       view.
     - oscillator work: dco bench sensitivities and model drift ramps
       (not built)
   * - F2
     - Each fine unit is about the size of its plate's wire and junction
       load, so doubled wires cut the fine range at code 91 from 81.9 to
       55.5 MHz and opened a 1.9 MHz gap between bands 91 and 92.
     - critical
     - Switched unit capacitor several times its parasitics, fine range at
       least 1.5 coarse steps at every corner with doubled wires.
     - oscillator work: dco bench with doubled wires (not run)
   * - F3
     - The slow top is 5.190 GHz (3.7 % margin), 4.988 GHz with doubled
       wires, and the fast bottom 2.886 GHz (3.8 %).
     - major
     - 10 % to spare at both ends at every corner, single and doubled
       wires.
     - oscillator work: dco bench at the corners, crossings and doubled
       wires (not run)
   * - F4
     - The coarse decision is timed by the stop path and the residue by the
       lag line, so the boundary sat near +3 ps and the residue zero near
       0 ps, 2.7 LSB apart, and +3 ps read as +4 LSB.
     - major
     - Residue zero one fine LSB inside the stage at every corner, the
       guard taps taking the rest.
     - tdc bench: zero points at -3, 0 and +3 ps, nominal, in CI at three
       corners; the transfer around zero and a coarse boundary in
       ``make tdc-full`` only
   * - F5
     - The settling run's gains assumed a 1.5 ps LSB, while stage over gain
       gave 1.14, 1.41 and 0.85 ps at the three corners, so the bandwidth
       came out at 17.8, 12.2 and 27.8 MHz.
     - major
     - Loop gains from the LSB and oscillator gain measured in the same run
       until the gain ramp sets them.
     - loop bench, which prints the measured LSB, gains, bandwidth and
       peaking at every corner in CI
   * - F6
     - Simulation cost blocked every loop row: about 12 us a device and
       iteration, the default chgtol stalling any step over 4 ps, a 1 ps
       PWL grid, a 1,375-device TDC and a 4 GHz clock in the settling deck.
     - critical
     - chgtol set per deck and no grid, the TDC at most 700 devices, a
       settling deck of the loop's own blocks with no fast clock, a CPU
       budget a bench and corner.
     - CPU time of every bench in the datasheet, CI time in each closing
       note
   * - F7
     - The TDA's wide legs shared one 7-fin input device in series with
       5 + n enable fins, so codes 6 to 10 gave 7.1 to 8.5 at typical and a
       seed 7 % low at fast could not be trimmed to 8.
     - major
     - Shared input device sized above the largest enable sum.
     - tda bench, gain of every code at three corners in CI; tdc bench, the
       trim code of every seed
   * - F8
     - Coarse tracking left the other ratios' stored codes behind, so a
       later write of N started clamped and relock kept the output on
       bypass for good.
     - critical
     - Each tracking step shifts every stored band, relock tracks while
       clamped and falls back to a one-ratio band search.
     - logic bench case ratio_change_after_drift, a write of N after a
       40 C ramp; model at every corner (not built)
   * - F9
     - A tracking step that misses the true coarse step by one fine unit
       gives a 14 ps phase hit, by seven units loss of lock.
     - major
     - Each code pair's own step measured at band search and re-learned
       after each step, code and integrator moved on one edge.
     - logic bench case drift_ramps, code and integrator on one edge and
       the largest phase after each step; the pair steps are re-learned on
       tracking steps only, the measurement at band search is not built
   * - F10
     - The loop's slow mode lasts about 32 cycles, so a window of cycles 32
       to 47 still held -0.7 to -1.4 ps of transient with its sign set by
       the start.
     - major
     - Preset integrator offset against the coming correction, so only the
       fast mode is excited, 40 cycles with the last 16 averaged.
     - loop bench, which prints the offset and the window mean that the
       sampled loop predicts
   * - F11
     - 420 core-minutes of benches cannot finish in 45 minutes on 8 cores,
       and each fault reruns its row at three corners.
     - major
     - CI held under 80 minutes, measured, with faults aimed at benches of
       10 minutes or less.
     - CI time in the datasheet and each closing note
   * - F12
     - Starving from the beta multiplier's current trades supply
       sensitivity for a spread of about 0.60 to 2.02 of typical over the
       crossings.
     - major
     - Starving level chosen with the range at every corner and crossing
       in view, both sensitivities reported, coarse tracking for drift.
     - oscillator work: dco bench at the corners and crossings (not run)

Review of the loop at three corners
-----------------------------------

The landed converter, oscillator and closed-loop benches were then read as a
PLL designer would read them, with copies of the landed decks run at
typical, slow and fast, and the revised plan was read again against the
specification. The cases are numbered G1 to G20. Those of the converter
and the control logic are below. G6 to G9 (bias filter and ring choice),
G10, G11, G13, G18 and G19 (settling and agreement benches) and G14 (the
whole transistor run's gains) are carried by the work on those parts and
stand on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - G1
     - A coarse flop that decides slowly near its threshold moves the
       residue select after the lead's tap fires, so the transfer jumps by
       up to a stage within 0.1 ps of a boundary.
     - critical
     - Coarse flops of their own cell (sa_flop_regen) whose two inputs are
       pulled down by a delayed clock, so the latch regenerates from full
       rail, and the stop path re-centred.
     - tdc bench: boundary_jump_lsb, conversions 0.05 ps either side of the
       two boundaries beside zero, nominal devices, three corners
   * - G2
     - The amplifier's offset clips the zero-stage cal reading at the fine
       line's floor, so a seed cannot be trimmed.
     - major
     - Amplifier unit devices of 3 fins, a fine tap at the top (codes 0 to
       11), the cal zero raised to code 1, and the trim (logic and bench)
       rejects a pair that reads the floor or the top.
     - tdc bench: each pair's two codes for the nominal and the seed; the
       seeds still reach the floor at slow (pending, tdc_fine_step)
   * - G3
     - A pair's two readings pass lead branches of different delay.
     - major
     - Lead and cal tap devices of 4 fins, taps balanced by gate dummies.
     - tdc bench: cal pairs over the seed
   * - G4
     - The fine line ran slower than the coarse line at slow, because its
       ideal balance capacitors scale with the capacitor spread.
     - minor
     - Gate-load dummies in place of the balance capacitors.
     - stages of both lines (converter work, run outside CI)
   * - G5
     - The residue depends on the previous conversion's branch.
     - minor
     - Every cal reading follows a conversion through another branch.
     - tdc bench: one residue read after another branch and after its own,
       difference printed
   * - G12
     - A per-sample lock window never declares lock with the first ring's
       noise, about 3.3 ps rms at the converter against a 0.93 ps LSB.
     - critical
     - lock_detect judges 16 readings by their mean (within +-3 LSB) and
       mean magnitude (within 6 LSB), none saturated.
     - logic bench case lock_in_noise, with the plant's phase noise at
       -79.5 dBc/Hz at 1 MHz
   * - G15
     - Each DCO restart in band search draws charge from the filtered bias
       line, about 20 mV over a whole search.
     - critical
     - The bias bypass stays closed from reset through trim, band search
       and the gain ramps and opens at hand-over.
     - sequencer (bias_byp); the bias filter itself is not built
   * - G16
     - The gain ramp ran past the converter's range, so the slope clipped
       and the gains were set high.
     - critical
     - D of 2 fine units, and a ramp that saturates is repeated with D/2.
     - logic bench case gain_ramp, with a fine unit 5.5 times typical
   * - G17
     - locked stayed high after a write of N and in holdover.
     - critical
     - locked clears and the window restarts on every exit from lock, and
       asynchronously on lor.
     - logic bench cases relock_all_ratio_changes and reference_loss
   * - G20
     - The loop's slow mode of about 33 cycles sets lock and relock time.
     - major
     - The filter runs geared (alpha 1.5 times, rho 8 times) for 48 cycles
       after each restart and relock, with the integrator carried across.
     - logic bench cases lock_from_reset and relock_all_ratio_changes;
       model relock time from the largest first-edge error (not built)

Review of the logic, the converter and the model's inputs
---------------------------------------------------------

The landed logic, converter and model were read again with copies of the
landed decks and the logic bench's plant, and the cases are numbered H1 to
H15. Those of the converter are below. H6 to H15 (calibration, the locked
flag, the sequencer's size and the model bench's cost) are carried by the
calibration and model work and stand on the pending list until then.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The first five stages of the start line run about 14 % faster than
       the middle ones, because their taps carry fewer gate fins, so each
       code's fine window moves along the line by up to 4 LSB and an input
       inside one code's stage reads the fine line's top.
     - major
     - Every tap carries the same gate load, with dummies where a tap has no
       flop or branch, and the fine step is taken over the stages that the
       cal pairs span.
     - tdc bench: every stage of the start line and their spread
       (tap_stage_spread_pct) at three corners
   * - H2
     - The lead of a code just above its lower boundary leaves late, which
       gives the 2-LSB jump at 6|7 and the fall-back at 5|6.
     - major
     - Dummies that load a tap exactly as the cal device does in normal
       mode (failure notes, Lead late on the taps with a cal branch).
     - tdc bench: boundary_jump_lsb from the two conversions at most 0.05 ps
       apart either side of each of the two boundaries beside zero, three
       corners
   * - H3
     - At slow the cal zero sits about 0.24 stage up, so a seed's one-stage
       readings reach the fine line's top at gain code 9.
     - major
     - The cal lag built from the lead's own stack, footed on calb, on its
       own node merged with the lag by a NAND (failure notes, Cal lag on
       the lag node itself), with a 12-fin foot that puts the nominal's
       zero-stage readings at fine code 1 at every corner. The trim keeps a
       pair whose one-stage reading is at the top over a zero-stage reading
       in range while top minus zero is above 8 (logic and bench). Not met
       for every seed: a pair's lead branches and cal selects differ by up
       to 2 ps under mismatch, so seed 1 still reads the top in two pairs at
       slow (failure notes, Trim readings at the fine line's top under
       mismatch).
     - tdc bench: every pair's readings for the nominal and seed 1, three
       corners; make tdc-full; logic bench case gain_trim_clipped
   * - H4
     - The converter has 714 devices against 700.
     - major
     - The count paid inside the converter. Not met: the even tap loads and
       the cal lag's own node bring it to 730 (failure notes, Converter
       over its device count, again).
     - tdc bench: converter devices (pending)
   * - H5
     - The tdc bench cost 85 to 105 CPU minutes a corner against 20, and its
       wall time was CI's longest path.
     - critical
     - Each conversion runs in a deck of its own from node voltages saved
       after a chosen previous conversion, and stops 1.3 ns after its
       later edge. Thresholds are placed from the coarse flop's latch
       imbalance instead of bisection, and each jump by single conversions
       from that estimate.
     - tdc bench: CPU minutes a corner (datasheet); the saved states
       checked once against one running deck (``make tdc-check``)
