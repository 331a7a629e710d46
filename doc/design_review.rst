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
       model relock over all 20 changes of N (not built)
   * - R2
     - With the stop delayed 6 stages, zero phase error sat on a coarse tap
       boundary, so one sense-amplifier flop saw under 1 ps every cycle and
       a late residue choice cost up to 8 LSB.
     - major
     - Stop delayed 6.5 stages, so lock sits mid-stage and the amplifier
       works mid-range.
     - tdc bench: the full sweep of +-3 ps is in ``make tdc-full`` (not
       run yet), CI converts -3, 0 and +3 ps; loop bench static phase error
       (100 cycles in ``make loop``, not run yet)
   * - R3
     - Outside the TDC range the detector gave only a sign, so acquisition
       was bang-bang over 96 % of the period and band search needed 350 to
       620 cycles, with a limit cycle that met neither exit.
     - critical
     - phase_ext reads the divider state for a linear phase over the whole
       period, successive approximation on the coarse code, gains scaled by
       N, a 96-cycle limit per ratio ending in cal_fail.
     - model lock time and logic bench (not built)
   * - R4
     - cal_fail fired on bands that exist, because the search sat at code 0
       while the phase was still pulling in.
     - major
     - cal_fail only after the word has been clamped at an end for 16 cycles
       with the phase slipping one way, or at the per-ratio limit.
     - model at both ends of the coarse range; logic bench (not built)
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
     - tdc bench, 20 seeds, each seed's code and gain printed
       (``make tdc-full``, not run yet: about 10 CPU hours a seed)
   * - R7
     - Zeta 1.1 with the loop's two-cycle delay peaked 1.3 dB, and the gain
       ramp froze the dithered code rather than the filter word.
     - critical
     - Zeta 1.3 at 11.5 MHz, ramp with the integrator held and the
       delta-sigma running, slope difference taken, calibrated gain within
       +-10 %.
     - model bandwidth and peaking (not built); loop filter bench, all 16
       delta-sigma fractions (run in make test)
   * - R8
     - A reference lost while on bypass stopped the output at the dead
       reference's level, since the reference-side enable clears only on a
       reference edge.
     - major
     - lor from the divider clock domain clears the reference side of the
       mux asynchronously and the DCO side enables on its own edge.
     - clock path bench with the reference stopped low and high (run in
       CI); mux bench with the co-simulated detector (not built)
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
     - loop and agreement benches (``make loop``, ``make agreement``, not in
       CI), ``make loop-full`` (not run yet). The estimate was low: one loop cycle with the
       transistor TDC costs about 7 CPU minutes, see the failure notes
   * - R11
     - Transistor runs shorter than the loop's slow pole (about 28 cycles)
       average a transient whose sign follows the preset.
     - major
     - The settling run lasts 100 cycles and averages the last 32.
     - loop bench at 100 cycles in ``make loop`` (not run yet, not in CI);
       fitted alpha and rho in the agreement bench (not built)
   * - S1
     - Temperature or supply drift after calibration pushes the fine word to
       an end of its range and nothing moves the coarse code, so lock is
       lost and the stored codes go stale.
     - major
     - Near an end of the fine range, step the coarse code by one and offset
       the fine word to match, and correct the stored codes the same way.
       The model bench gets a supply and temperature ramp.
     - not built
   * - S2
     - A reference lost during recalibration hands the cores a DCO that is
       at a trial code for another ratio.
     - major
     - lor selects the DCO only while a flag shows settled codes for the
       selected N. Otherwise the output is held low.
     - not built
   * - S3
     - Band search cannot resolve its last coarse bits in windows of 8
       cycles, because the restarted counter's start phase is unknown by up
       to one DCO/2 period.
     - major
     - Restart the DCO, div2 and counter together on a reference edge for
       each bit and subtract the fixed start delay, so the TDC sign can
       decide the last bits.
     - not built
   * - S4
     - With clk_div between about 100 and 167 MHz the one-bit reference
       toggle is sampled at the same value twice, so lor fires on a healthy
       reference.
     - major
     - Sample a two-bit Gray count of reference edges, and test lor_detect
       with clk_div from 100 to 167 MHz.
     - not built
   * - S5
     - The gain ramp clips at the end of the fine bank when the word settles
       near an end, so the gain reads low and the filter gain is set high.
     - major
     - Divide the slope difference by the fine-word difference actually
       applied after clamping. Add a model case whose word settles 8 units
       from an end.
     - not built
   * - S6
     - A divide-by-7 or divide-by-9 Johnson counter cannot change only one
       state bit a clock, so an asynchronous sample can read a pattern that
       is no state of the counter.
     - major
     - The odd-M sequences are fixed in the divider, and phase_ext must
       decode each half-changed pattern as a neighbouring count, with every
       such pattern in the logic bench.
     - divider sequence (built, two-bit step documented in the netlist);
       phase_ext decode (not built)
