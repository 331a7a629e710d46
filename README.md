# Ellteeay

Ellteeay is an all-digital integer-N PLL that clocks the cores of a many-core
accelerator. It multiplies a 250 MHz reference by N = 12, 14, 16, 18 or 20, so
the output covers 3.0 to 5.0 GHz in 500 MHz steps. It is a pre-layout design
on the ASAP7 predictive FinFET kit at 0.7 V.

The phase detector is a two-step time-to-digital converter. A coarse flash
line of buffers and sense-amplifier flops finds the reference-to-feedback
delay to one buffer stage, and the residue inside that stage passes through
a tri-state-inverter time-difference amplifier of gain 8 into a fine flash
line of the same buffers. A proportional-integral filter in SystemVerilog
drives the fine bank of a three-stage current-starved ring oscillator, with
a first-order delta-sigma modulator on its four fractional bits.

The logic (`pll_ctrl`) also holds the start-up sequencer, the band search
and gain ramp for each ratio, the gain trim of the amplifier, lock and
loss-of-reference detection, coarse tracking of supply and temperature drift,
relock after a write of N, holdover and a register port. Its self-checking
bench in cocotb closes the loop around a sampled model of the analog blocks
(`model/`), and the transistor benches co-simulate the whole `pll_ctrl`,
started in a preset mode written through its registers.

```
 ref_in ─► ref_buf ─┬─────────────────────────────────────► clk_mux ─► clk_driver ─► clk_out (20 fF)
                    │ clk_ref                                  ▲
                    ▼                                          │ clk_dco
            ┌──── tdc ─────────────────────┐   ┌─ pll_ctrl (SystemVerilog) ─┐
 clk_div ──►│ tdc_coarse ► tda ► tdc_fine  │──►│ tdc_decode, phase_ext,     │
            └──────────────────────────────┘   │ loop_filter, sequencer,    │
                                               │ lock_detect, lor_detect,   │
                                               │ regs                       │
                                               └──────┬───────────┬─────────┘
                    ▲                          coarse │      fine │  (code_inv drivers)
                    │                                 ▼           ▼
          divider (÷6..10) ◄── div2 ◄──────────── dco (3-stage ring) ◄── bias
```

## Results

Every figure below comes from the CI run of commit 981f28f, by the bench
named beside it, except the rows that name their own run. The loop and
whole transistor rows without a run of their own are therefore of the
converter before commit b3f21c0. The circuit figures are schematic simulations (ngspice,
BSIM-CMG, single wire loads), and nothing is extracted. The logic figures
come from the logic bench, which runs the RTL in Icarus around the loop
model's plant at the typical corner table. No row of the loop model itself
is measured yet. The datasheet holds the figures by corner.

| figure | limit | typical | slow | fast | run |
|---|---|---|---|---|---|
| lowest DCO frequency | at most 3.0 GHz | 1.78 GHz | 1.10 GHz | 2.88 GHz | bench `dco` |
| highest DCO frequency | at least 5.0 GHz | 7.61 GHz | 5.19 GHz | 10.74 GHz | bench `dco` |
| least band overlap | at least 25 % | 30.3 % | 30.2 % | 29.4 % | bench `dco` |
| DCO phase noise at 1 MHz, free running (estimate) | plan: -90 dBc/Hz | -79.5 dBc/Hz | | | bench `dco_noise` |
| TDA gain at code 8 | plan: codes 6 to 10 bracket 8 | 8.09 | 7.84 | 8.06 | bench `tda`, signoff sim at 7611948 |
| coarse TDC stage | plan: at most 14 ps at slow | 8.30 ps | 11.49 ps | 6.20 ps | bench `tdc`, CI run of 23a7b94, schematic |
| TDC code error at -3, 0, +3 ps | at most 1 LSB | 0.00 LSB | 0.09 LSB | 0.13 LSB | bench `tdc`, CI run of 23a7b94, schematic |
| TDC trim, nominal, steps a stage at code 8 | plan: about 8 | 8.00 | 8.00 | 8.00 | bench `tdc`, CI run of 23a7b94, schematic |
| fine step, boundary DNL, nominal and seed 1 | 2 ps, 1 LSB | 1.135 ps, 1.000 LSB | 1.633 ps, 1.000 LSB | 0.776 ps, 1.000 LSB | bench `tdc`, CI run of 23a7b94, schematic |
| code jump within 0.05 ps, nominal | at most 1 LSB | 0 LSB | 1 LSB | 1 LSB | bench `tdc`, CI run of 23a7b94, schematic |
| shortest clock phase, mux and driver alone | 80 ps (the mux row) | 94.9 ps | 94.4 ps | 95.1 ps | bench `clock_path` |
| settling run, lock | locked | locked | locked | locked | bench `loop` |
| static phase error | at most 5 ps | 2.14 ps | 1.58 ps | 1.81 ps | bench `loop`, CI run of 23a7b94, schematic |
| whole transistor loop, count and correction | right | right | right | right | bench `agreement` |
| power at 4 GHz | at most 32 mW | 0.66 mW | | | bench `agreement` |
| lock from reset, five ratios | at most 750 cycles (3 us) | 689 cycles | | | bench `logic`, CI run of 7dda373, logic in Icarus around the plant model |
| longest relock, 20 changes of N | at most 125 cycles | 62 cycles | | | bench `logic`, CI run of 7dda373, logic in Icarus around the plant model |
| coarse tracking steps late, supply and temperature ramps | none | none | | | bench `logic` |
| logic bench cases | none failed | 5 of 17 failed | | | bench `logic`, CI run of 7dda373, logic in Icarus around the plant model |
| reset test, unknown outputs | none | none | | | bench `logic` |

The settling run holds the transistor TDC, bias, reference buffer and the
co-simulated logic, with the oscillator and dividers behavioural and fitted
at each corner. The whole transistor run starts in lock and lasts 12 cycles.
The TDC bench runs the nominal converter and one mismatch seed at every
corner in CI, trimming each as the logic does and taking the fine step and
boundary DNL from the crossing times of a few conversions. Both rows are met
on those two converters, but `make tdc-full` (20 seeds at slow, commit
be475dc) could not trim five seeds, whose cal readings reached the fine
line's top or floor in every pair, and found a boundary DNL of up to 3 LSB
on three others, so the converter's mismatch stands in `signoff/pending`
(datasheet, Time-to-digital converter).

The logic starts up, searches every band, trims the amplifier, sets the
gains of every ratio and locks in 689 reference cycles with the typical
plant, 712 with the slow corner table and 717 with the fast one, and
relocks after every change of N. At the fast corner start-up ends in
cal_fail with the restart lag 20 ps longer than the table's line (at
N = 12), and in 7 of 25 start-ups with the corner's phase noise on a line
8 ps longer, so the fast corner's lag margin is listed as unmet in
`signoff/pending` (sweeps of the logic in Icarus around the plant model,
run outside the project; attempt records, Start-up with the lag of a
settled ring). Every restart in calibration stops the ring with the
divider and lets both go on one reference edge, so start-up takes the
same cycles at every ring phase. The plant takes that restart's
delay from the divider bench at each corner, and the sequencer takes the
delay out with a three-band jump ended by its mirror (datasheet, Sequences).
Five of the seventeen cases fail and are listed in `signoff/pending`. With a
plant with N = 20 at band 127 or N = 12 at band 0, a plant whose first ramp
saturates and a fine unit 0.8 times typical, one ratio's acquisition misses
its 96 cycles and start-up ends in cal_fail, and the gain trim keeps another
code than the case expects for two plants (design failures, Start-up across the fine unit's spread). The co-simulated settling and whole transistor runs start in
the logic's preset mode, written through its registers.

The oscillator's phase noise, its fine range in coarse steps and its range
margins are measured but not yet met, and stand in `signoff/pending`. A ring
starved from the bias met the range and fine-range figures everywhere, but
its phase noise was worse and its fit stopped the settling run at fast, so
it is not in use (design failures, Ring that followed its supply). The phase noise row was not part of
the CI run above.

## Use

`make` builds and synthesises the logic, runs the 40-cycle settling run at
typical (about an hour of CPU) and plots the lock transient into
`doc/img/lock_transient.png`.

`make logic` runs the logic bench: the reset test and the cocotb cases that
close the loop around the plant model, about 2.5 CPU minutes.

`make test` runs the unit tests and the logic benches, then the whole
sign-off, `signoff run -j $(nproc) signoff/ellteeay.toml`.

`make agreement` runs the whole transistor loop started in lock at typical.
`make loop-full` runs the whole transistor settling run at the slow corner
(`LOOP_CORNER=typical` or `fast` for the others) and `make tdc-full` the TDC
trim and transfer over 20 mismatch seeds at the slow corner; `make
tdc-check` checks the TDC bench's saved states against one running deck.
Each takes from about 40 minutes to two CPU hours, and none is part of CI.
`make dco-plots` writes the oscillator's tuning curve and phase noise by
source at typical into `doc/img/`.

The project needs the `signoff` command, ngspice with the OSDI BSIM-CMG
model and its Icarus bridge, Icarus Verilog, Yosys, the ASAP7 kit under
`$PDK_ROOT`, and the Python packages in `requirements.txt` (numpy, scipy,
matplotlib, pytest and cocotb). Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. Rows that are not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`.
