* divider bench restart deck
.include @HEADER@
.include @NETLIST@

* SUPPLY
Vsupply vdd 0 {vdd}

* LOGIC PINS
* Each pin comes from its source through 1k with 10 fF of pad, as in the other decks of this bench.
Vbias_en bias_en_src 0 pwl(@BIAS_EN@)
Rbias_en bias_en_src bias_en {1k*rspread}
Cbias_en bias_en 0 {10f*cspread}
Vdco_en dco_en_src 0 pwl(@DCO_EN@)
Rdco_en dco_en_src dco_en {1k*rspread}
Cdco_en dco_en 0 {10f*cspread}
Vdiv_rst_n div_rst_n_src 0 pwl(@DIV_RST_N@)
Rdiv_rst_n div_rst_n_src div_rst_n {1k*rspread}
Cdiv_rst_n div_rst_n 0 {10f*cspread}
Vcode_hi code_hi_src 0 {vdd}
Rcode_hi code_hi_src code_hi {1k*rspread}
Ccode_hi code_hi 0 {10f*cspread}
Vcode_lo code_lo_src 0 0
Rcode_lo code_lo_src code_lo {1k*rspread}
Ccode_lo code_lo 0 {10f*cspread}

* CONTROL BUFFERS
* Two inverters a control, as in pll_core. div2 takes its reset from the first, active high.
xbias_en_a vdd 0 bias_en bias_en_b code_inv
xbias_en_b vdd 0 bias_en_b bias_en_core code_inv
xdco_en_a vdd 0 dco_en dco_en_b code_inv
xdco_en_b vdd 0 dco_en_b dco_en_core code_inv
xdiv_rst_n_a vdd 0 div_rst_n div_rst_n_b code_inv
xdiv_rst_n_b vdd 0 div_rst_n_b div_rst code_inv

* CODE DRIVERS
* Ports of one level share a driver, as in the dco bench, since the codes are static.
* A driver turns a high logic bit into a low port, which leaves its capacitor off.
xcoarse_off vdd 0 code_hi coarse_off code_inv
xcoarse_on vdd 0 code_lo coarse_on code_inv
xfine_off vdd 0 code_hi fine_off code_inv
xfine_on vdd 0 code_lo fine_on code_inv

* BIAS, OSCILLATOR AND DIVIDERS
xbias vdd 0 bias_en_core vbn vbp bias
xdco vdd 0 dco_en_core vbn vbp @C6@ @C5@ @C4@ @C3@ @C2@ @C1@ @C0@
+ fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_on fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off fine_off clk_dco dco
xdiv2 vdd 0 clk_dco div_rst_n_b clk_half div2
* M is static, so its ports take the logic pins without the two inverters.
xdivider vdd 0 clk_half @M3@ @M2@ @M1@ @M0@ div_rst clk_div s4 s3 s2 s1 s0 divider

* LOADS
* Clock mux input as its first DCO-side inverter
Nmuxp mux_in clk_dco vdd vdd pmos_rvt nfin=2
Nmuxn mux_in clk_dco 0 0 nmos_rvt nfin=2
* TDC stop input as its 3-fin input inverter and a 2-fin inverter, with 1 fF of route
Nstop1p stop1 clk_div vdd vdd pmos_rvt nfin=3
Nstop1n stop1 clk_div 0 0 nmos_rvt nfin=3
Nstop2p stop2 stop1 vdd vdd pmos_rvt nfin=2
Nstop2n stop2 stop1 0 0 nmos_rvt nfin=2
Cstop1 stop1 0 {cwire*cspread}
Cstop2 stop2 0 {cwire*cspread}
Croute clk_div 0 {1f*cspread}
* The state outputs go without the phase extender's load. clk_div comes from its own flop,
* and the lags moved under 0.1 ps without that load at fast.

* WIRE LOADS
Cwbias_en_b bias_en_b 0 {cwire*cspread}
Cwbias_en_core bias_en_core 0 {cwire*cspread}
Cwdco_en_b dco_en_b 0 {cwire*cspread}
Cwdco_en_core dco_en_core 0 {cwire*cspread}
Cwdiv_rst_n_b div_rst_n_b 0 {cwire*cspread}
Cwdiv_rst div_rst 0 {cwire*cspread}
Cwvbn vbn 0 {cwire*cspread}
Cwvbp vbp 0 {cwire*cspread}
Cwclk_dco clk_dco 0 {cwire*cspread}
Cwclk_half clk_half 0 {cwire*cspread}
Cwmux_in mux_in 0 {cwire*cspread}
Cwcoarse_off coarse_off 0 {cwire*cspread}
Cwcoarse_on coarse_on 0 {cwire*cspread}
Cwfine_off fine_off 0 {cwire*cspread}
Cwfine_on fine_on 0 {cwire*cspread}

* START
* The ring starts from its parked state at the operating point. The divider's operating
* point failed at the fast corner (-40 C, nodes between off devices) until every node got
* 10 Gohm to ground, which moved a restart delay by under 0.1 ps at typical.
.ic v(xdco.ring1)=@VDD@ v(xdco.ring2)=0 v(xdco.ring3)=@VDD@
.options method=trap chgtol=1e-17 rshunt=1e10

.control
@HALT@
tran 1p @STOP@ 0 @STEP@
@RESUME@
rusage traniter tranpoints
wrdata @DATA@ v(bias_en) v(dco_en) v(div_rst_n) v(clk_dco) v(clk_half) v(clk_div)
echo deck done
.endc
.end
