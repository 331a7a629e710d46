* ring from the whole loop's initial state, alone
.include @HEADER@
.include @NETLIST@

* CORE PART
* Bias, ring and code drivers as in pll_core. Each code comes from its own
* source through the bench's 1k, as the logic drives it in the whole deck.
.subckt start_core vdd vss
Ven en_core vss {vdd}
xbias vdd vss en_core vbn vbp bias
xdco vdd vss en_core vbn vbp c6 c5 c4 c3 c2 c1 c0
+ f47 f46 f45 f44 f43 f42 f41 f40 f39 f38 f37 f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 clk_dco dco
Cwen_core en_core vss {cwire*cspread}
Cwvbn vbn vss {cwire*cspread}
Cwvbp vbp vss {cwire*cspread}
Cwclk_dco clk_dco vss {cwire*cspread}
Cwc0 c0 vss {cwire*cspread}
Cwc1 c1 vss {cwire*cspread}
Cwc2 c2 vss {cwire*cspread}
Cwc3 c3 vss {cwire*cspread}
Cwc4 c4 vss {cwire*cspread}
Cwc5 c5 vss {cwire*cspread}
Cwc6 c6 vss {cwire*cspread}
Cwf0 f0 vss {cwire*cspread}
Cwf1 f1 vss {cwire*cspread}
Cwf2 f2 vss {cwire*cspread}
Cwf3 f3 vss {cwire*cspread}
Cwf4 f4 vss {cwire*cspread}
Cwf5 f5 vss {cwire*cspread}
Cwf6 f6 vss {cwire*cspread}
Cwf7 f7 vss {cwire*cspread}
Cwf8 f8 vss {cwire*cspread}
Cwf9 f9 vss {cwire*cspread}
Cwf10 f10 vss {cwire*cspread}
Cwf11 f11 vss {cwire*cspread}
Cwf12 f12 vss {cwire*cspread}
Cwf13 f13 vss {cwire*cspread}
Cwf14 f14 vss {cwire*cspread}
Cwf15 f15 vss {cwire*cspread}
Cwf16 f16 vss {cwire*cspread}
Cwf17 f17 vss {cwire*cspread}
Cwf18 f18 vss {cwire*cspread}
Cwf19 f19 vss {cwire*cspread}
Cwf20 f20 vss {cwire*cspread}
Cwf21 f21 vss {cwire*cspread}
Cwf22 f22 vss {cwire*cspread}
Cwf23 f23 vss {cwire*cspread}
Cwf24 f24 vss {cwire*cspread}
Cwf25 f25 vss {cwire*cspread}
Cwf26 f26 vss {cwire*cspread}
Cwf27 f27 vss {cwire*cspread}
Cwf28 f28 vss {cwire*cspread}
Cwf29 f29 vss {cwire*cspread}
Cwf30 f30 vss {cwire*cspread}
Cwf31 f31 vss {cwire*cspread}
Cwf32 f32 vss {cwire*cspread}
Cwf33 f33 vss {cwire*cspread}
Cwf34 f34 vss {cwire*cspread}
Cwf35 f35 vss {cwire*cspread}
Cwf36 f36 vss {cwire*cspread}
Cwf37 f37 vss {cwire*cspread}
Cwf38 f38 vss {cwire*cspread}
Cwf39 f39 vss {cwire*cspread}
Cwf40 f40 vss {cwire*cspread}
Cwf41 f41 vss {cwire*cspread}
Cwf42 f42 vss {cwire*cspread}
Cwf43 f43 vss {cwire*cspread}
Cwf44 f44 vss {cwire*cspread}
Cwf45 f45 vss {cwire*cspread}
Cwf46 f46 vss {cwire*cspread}
Cwf47 f47 vss {cwire*cspread}

* CODE DRIVERS
Vcoarse6 coarse6_src vss @COARSE6@
Rcoarse6 coarse6_src coarse6 {1k*rspread}
xc6drv vdd vss coarse6 c6 code_inv
Vcoarse5 coarse5_src vss @COARSE5@
Rcoarse5 coarse5_src coarse5 {1k*rspread}
xc5drv vdd vss coarse5 c5 code_inv
Vcoarse4 coarse4_src vss @COARSE4@
Rcoarse4 coarse4_src coarse4 {1k*rspread}
xc4drv vdd vss coarse4 c4 code_inv
Vcoarse3 coarse3_src vss @COARSE3@
Rcoarse3 coarse3_src coarse3 {1k*rspread}
xc3drv vdd vss coarse3 c3 code_inv
Vcoarse2 coarse2_src vss @COARSE2@
Rcoarse2 coarse2_src coarse2 {1k*rspread}
xc2drv vdd vss coarse2 c2 code_inv
Vcoarse1 coarse1_src vss @COARSE1@
Rcoarse1 coarse1_src coarse1 {1k*rspread}
xc1drv vdd vss coarse1 c1 code_inv
Vcoarse0 coarse0_src vss @COARSE0@
Rcoarse0 coarse0_src coarse0 {1k*rspread}
xc0drv vdd vss coarse0 c0 code_inv
Vfine47 fine47_src vss @FINE47@
Rfine47 fine47_src fine47 {1k*rspread}
xf47drv vdd vss fine47 f47 code_inv
Vfine46 fine46_src vss @FINE46@
Rfine46 fine46_src fine46 {1k*rspread}
xf46drv vdd vss fine46 f46 code_inv
Vfine45 fine45_src vss @FINE45@
Rfine45 fine45_src fine45 {1k*rspread}
xf45drv vdd vss fine45 f45 code_inv
Vfine44 fine44_src vss @FINE44@
Rfine44 fine44_src fine44 {1k*rspread}
xf44drv vdd vss fine44 f44 code_inv
Vfine43 fine43_src vss @FINE43@
Rfine43 fine43_src fine43 {1k*rspread}
xf43drv vdd vss fine43 f43 code_inv
Vfine42 fine42_src vss @FINE42@
Rfine42 fine42_src fine42 {1k*rspread}
xf42drv vdd vss fine42 f42 code_inv
Vfine41 fine41_src vss @FINE41@
Rfine41 fine41_src fine41 {1k*rspread}
xf41drv vdd vss fine41 f41 code_inv
Vfine40 fine40_src vss @FINE40@
Rfine40 fine40_src fine40 {1k*rspread}
xf40drv vdd vss fine40 f40 code_inv
Vfine39 fine39_src vss @FINE39@
Rfine39 fine39_src fine39 {1k*rspread}
xf39drv vdd vss fine39 f39 code_inv
Vfine38 fine38_src vss @FINE38@
Rfine38 fine38_src fine38 {1k*rspread}
xf38drv vdd vss fine38 f38 code_inv
Vfine37 fine37_src vss @FINE37@
Rfine37 fine37_src fine37 {1k*rspread}
xf37drv vdd vss fine37 f37 code_inv
Vfine36 fine36_src vss @FINE36@
Rfine36 fine36_src fine36 {1k*rspread}
xf36drv vdd vss fine36 f36 code_inv
Vfine35 fine35_src vss @FINE35@
Rfine35 fine35_src fine35 {1k*rspread}
xf35drv vdd vss fine35 f35 code_inv
Vfine34 fine34_src vss @FINE34@
Rfine34 fine34_src fine34 {1k*rspread}
xf34drv vdd vss fine34 f34 code_inv
Vfine33 fine33_src vss @FINE33@
Rfine33 fine33_src fine33 {1k*rspread}
xf33drv vdd vss fine33 f33 code_inv
Vfine32 fine32_src vss @FINE32@
Rfine32 fine32_src fine32 {1k*rspread}
xf32drv vdd vss fine32 f32 code_inv
Vfine31 fine31_src vss @FINE31@
Rfine31 fine31_src fine31 {1k*rspread}
xf31drv vdd vss fine31 f31 code_inv
Vfine30 fine30_src vss @FINE30@
Rfine30 fine30_src fine30 {1k*rspread}
xf30drv vdd vss fine30 f30 code_inv
Vfine29 fine29_src vss @FINE29@
Rfine29 fine29_src fine29 {1k*rspread}
xf29drv vdd vss fine29 f29 code_inv
Vfine28 fine28_src vss @FINE28@
Rfine28 fine28_src fine28 {1k*rspread}
xf28drv vdd vss fine28 f28 code_inv
Vfine27 fine27_src vss @FINE27@
Rfine27 fine27_src fine27 {1k*rspread}
xf27drv vdd vss fine27 f27 code_inv
Vfine26 fine26_src vss @FINE26@
Rfine26 fine26_src fine26 {1k*rspread}
xf26drv vdd vss fine26 f26 code_inv
Vfine25 fine25_src vss @FINE25@
Rfine25 fine25_src fine25 {1k*rspread}
xf25drv vdd vss fine25 f25 code_inv
Vfine24 fine24_src vss @FINE24@
Rfine24 fine24_src fine24 {1k*rspread}
xf24drv vdd vss fine24 f24 code_inv
Vfine23 fine23_src vss @FINE23@
Rfine23 fine23_src fine23 {1k*rspread}
xf23drv vdd vss fine23 f23 code_inv
Vfine22 fine22_src vss @FINE22@
Rfine22 fine22_src fine22 {1k*rspread}
xf22drv vdd vss fine22 f22 code_inv
Vfine21 fine21_src vss @FINE21@
Rfine21 fine21_src fine21 {1k*rspread}
xf21drv vdd vss fine21 f21 code_inv
Vfine20 fine20_src vss @FINE20@
Rfine20 fine20_src fine20 {1k*rspread}
xf20drv vdd vss fine20 f20 code_inv
Vfine19 fine19_src vss @FINE19@
Rfine19 fine19_src fine19 {1k*rspread}
xf19drv vdd vss fine19 f19 code_inv
Vfine18 fine18_src vss @FINE18@
Rfine18 fine18_src fine18 {1k*rspread}
xf18drv vdd vss fine18 f18 code_inv
Vfine17 fine17_src vss @FINE17@
Rfine17 fine17_src fine17 {1k*rspread}
xf17drv vdd vss fine17 f17 code_inv
Vfine16 fine16_src vss @FINE16@
Rfine16 fine16_src fine16 {1k*rspread}
xf16drv vdd vss fine16 f16 code_inv
Vfine15 fine15_src vss @FINE15@
Rfine15 fine15_src fine15 {1k*rspread}
xf15drv vdd vss fine15 f15 code_inv
Vfine14 fine14_src vss @FINE14@
Rfine14 fine14_src fine14 {1k*rspread}
xf14drv vdd vss fine14 f14 code_inv
Vfine13 fine13_src vss @FINE13@
Rfine13 fine13_src fine13 {1k*rspread}
xf13drv vdd vss fine13 f13 code_inv
Vfine12 fine12_src vss @FINE12@
Rfine12 fine12_src fine12 {1k*rspread}
xf12drv vdd vss fine12 f12 code_inv
Vfine11 fine11_src vss @FINE11@
Rfine11 fine11_src fine11 {1k*rspread}
xf11drv vdd vss fine11 f11 code_inv
Vfine10 fine10_src vss @FINE10@
Rfine10 fine10_src fine10 {1k*rspread}
xf10drv vdd vss fine10 f10 code_inv
Vfine9 fine9_src vss @FINE9@
Rfine9 fine9_src fine9 {1k*rspread}
xf9drv vdd vss fine9 f9 code_inv
Vfine8 fine8_src vss @FINE8@
Rfine8 fine8_src fine8 {1k*rspread}
xf8drv vdd vss fine8 f8 code_inv
Vfine7 fine7_src vss @FINE7@
Rfine7 fine7_src fine7 {1k*rspread}
xf7drv vdd vss fine7 f7 code_inv
Vfine6 fine6_src vss @FINE6@
Rfine6 fine6_src fine6 {1k*rspread}
xf6drv vdd vss fine6 f6 code_inv
Vfine5 fine5_src vss @FINE5@
Rfine5 fine5_src fine5 {1k*rspread}
xf5drv vdd vss fine5 f5 code_inv
Vfine4 fine4_src vss @FINE4@
Rfine4 fine4_src fine4 {1k*rspread}
xf4drv vdd vss fine4 f4 code_inv
Vfine3 fine3_src vss @FINE3@
Rfine3 fine3_src fine3 {1k*rspread}
xf3drv vdd vss fine3 f3 code_inv
Vfine2 fine2_src vss @FINE2@
Rfine2 fine2_src fine2 {1k*rspread}
xf2drv vdd vss fine2 f2 code_inv
Vfine1 fine1_src vss @FINE1@
Rfine1 fine1_src fine1 {1k*rspread}
xf1drv vdd vss fine1 f1 code_inv
Vfine0 fine0_src vss @FINE0@
Rfine0 fine0_src fine0 {1k*rspread}
xf0drv vdd vss fine0 f0 code_inv
.ends

Vsupply vdd 0 {vdd}
xcore vdd 0 start_core

@INITIAL@

.save v(xcore.vbp) v(xcore.clk_dco)
.control
tran @STEP@ @STOP@ 0 @STEP@ uic
meas tran vbp_start find v(xcore.vbp) at=50p
wrdata ring.data v(xcore.clk_dco)
echo deck done
.endc
.end
