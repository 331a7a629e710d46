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

```
 ref_in ─► ref_buf ─┬─────────────────────────────────────► clk_mux ─► clk_driver ─► clk_out (20 fF)
                    │ clk_ref                                  ▲
                    ▼                                          │ clk_dco
            ┌──── tdc ─────────────────────┐   ┌─ pll_ctrl (SystemVerilog) ─┐
 clk_div ──►│ tdc_coarse ► tda ► tdc_fine  │──►│ tdc_decode, loop_filter     │
            └──────────────────────────────┘   └──────┬───────────┬─────────┘
                    ▲                          coarse │      fine │  (code_inv drivers)
                    │                                 ▼           ▼
          divider (÷6..10) ◄── div2 ◄──────────── dco (3-stage ring) ◄── bias
```

## Results

Every figure below comes from a schematic simulation (ngspice, BSIM-CMG,
single wire loads) of the run named beside it. Nothing is extracted, and no
figure comes from the loop model, which is not built yet. The datasheet
(`doc/datasheet.rst`) holds the figures by corner.

| row | limit | typical | run |
|---|---|---|---|
| RESULTS | | | |

## Use

`make` builds the logic, runs the typical settling run and plots the lock
transient into `doc/img/lock_transient.png`.

`make test` runs the unit tests and the logic benches, then the whole
sign-off, `signoff run signoff/ellteeay.toml`.

`make loop-full` runs the whole transistor settling run at typical.

The project needs the `signoff` command, ngspice with the OSDI BSIM-CMG
model and its Icarus bridge, Icarus Verilog, Yosys and the ASAP7 kit under
`$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed
off. Rows that are not met yet, and parts not built yet, are listed with their
reasons in `signoff/pending`.
