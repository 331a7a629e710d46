* ring start from the whole loop's initial state, alone
.include @HEADER@
.include @NETLIST@

* CORE PART
* Bias and ring as in pll_core, with every code at its reset level, which
* connects both capacitor banks.
.subckt start_core vdd vss
Ven en_core vss {vdd}
xbias vdd vss en_core vbn vbp bias
xdco vdd vss en_core vbn vbp c6 c5 c4 c3 c2 c1 c0
+ f47 f46 f45 f44 f43 f42 f41 f40 f39 f38 f37 f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 clk_dco dco
Vc6 c6 vss {vdd}
Vc5 c5 vss {vdd}
Vc4 c4 vss {vdd}
Vc3 c3 vss {vdd}
Vc2 c2 vss {vdd}
Vc1 c1 vss {vdd}
Vc0 c0 vss {vdd}
Vf47 f47 vss {vdd}
Vf46 f46 vss {vdd}
Vf45 f45 vss {vdd}
Vf44 f44 vss {vdd}
Vf43 f43 vss {vdd}
Vf42 f42 vss {vdd}
Vf41 f41 vss {vdd}
Vf40 f40 vss {vdd}
Vf39 f39 vss {vdd}
Vf38 f38 vss {vdd}
Vf37 f37 vss {vdd}
Vf36 f36 vss {vdd}
Vf35 f35 vss {vdd}
Vf34 f34 vss {vdd}
Vf33 f33 vss {vdd}
Vf32 f32 vss {vdd}
Vf31 f31 vss {vdd}
Vf30 f30 vss {vdd}
Vf29 f29 vss {vdd}
Vf28 f28 vss {vdd}
Vf27 f27 vss {vdd}
Vf26 f26 vss {vdd}
Vf25 f25 vss {vdd}
Vf24 f24 vss {vdd}
Vf23 f23 vss {vdd}
Vf22 f22 vss {vdd}
Vf21 f21 vss {vdd}
Vf20 f20 vss {vdd}
Vf19 f19 vss {vdd}
Vf18 f18 vss {vdd}
Vf17 f17 vss {vdd}
Vf16 f16 vss {vdd}
Vf15 f15 vss {vdd}
Vf14 f14 vss {vdd}
Vf13 f13 vss {vdd}
Vf12 f12 vss {vdd}
Vf11 f11 vss {vdd}
Vf10 f10 vss {vdd}
Vf9 f9 vss {vdd}
Vf8 f8 vss {vdd}
Vf7 f7 vss {vdd}
Vf6 f6 vss {vdd}
Vf5 f5 vss {vdd}
Vf4 f4 vss {vdd}
Vf3 f3 vss {vdd}
Vf2 f2 vss {vdd}
Vf1 f1 vss {vdd}
Vf0 f0 vss {vdd}
Cwclk_dco clk_dco vss {cwire*cspread}
.ends

Vsupply vdd 0 {vdd}
xcore vdd 0 start_core

@INITIAL@

.control
tran @STEP@ 50p 0 @STEP@ uic
meas tran vbp_start find v(xcore.vbp) at=50p
echo deck done
.endc
.end
