.subckt pll_core vdd vss ref_in clk_out bias_en dco_en coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34
+ fine33 fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20
+ fine19 fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6
+ fine5 fine4 fine3 fine2 fine1 fine0 ratio3 ratio2 ratio1 ratio0 gain3 gain2 gain1 gain0 cal sel
+ lor mux_rst_n div_rst_n clk_ref clk_div qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0 qf10 qf9
+ qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0 s4 s3 s2 s1 s0

* REFERENCE AND BIAS
xrefbuf vdd vss ref_in clk_ref ref_buf
xbias_en_a vdd vss bias_en bias_en_b code_inv
xbias_en_b vdd vss bias_en_b bias_en_core code_inv
xbias vdd vss bias_en_core vbn vbp bias

* CODE DRIVERS
* The driver inverts, so a logic zero connects a bank capacitor and the
* logic's word rises with frequency.
xcdrv6 vdd vss coarse6 c6 code_inv
xcdrv5 vdd vss coarse5 c5 code_inv
xcdrv4 vdd vss coarse4 c4 code_inv
xcdrv3 vdd vss coarse3 c3 code_inv
xcdrv2 vdd vss coarse2 c2 code_inv
xcdrv1 vdd vss coarse1 c1 code_inv
xcdrv0 vdd vss coarse0 c0 code_inv
xfdrv47 vdd vss fine47 f47 code_inv
xfdrv46 vdd vss fine46 f46 code_inv
xfdrv45 vdd vss fine45 f45 code_inv
xfdrv44 vdd vss fine44 f44 code_inv
xfdrv43 vdd vss fine43 f43 code_inv
xfdrv42 vdd vss fine42 f42 code_inv
xfdrv41 vdd vss fine41 f41 code_inv
xfdrv40 vdd vss fine40 f40 code_inv
xfdrv39 vdd vss fine39 f39 code_inv
xfdrv38 vdd vss fine38 f38 code_inv
xfdrv37 vdd vss fine37 f37 code_inv
xfdrv36 vdd vss fine36 f36 code_inv
xfdrv35 vdd vss fine35 f35 code_inv
xfdrv34 vdd vss fine34 f34 code_inv
xfdrv33 vdd vss fine33 f33 code_inv
xfdrv32 vdd vss fine32 f32 code_inv
xfdrv31 vdd vss fine31 f31 code_inv
xfdrv30 vdd vss fine30 f30 code_inv
xfdrv29 vdd vss fine29 f29 code_inv
xfdrv28 vdd vss fine28 f28 code_inv
xfdrv27 vdd vss fine27 f27 code_inv
xfdrv26 vdd vss fine26 f26 code_inv
xfdrv25 vdd vss fine25 f25 code_inv
xfdrv24 vdd vss fine24 f24 code_inv
xfdrv23 vdd vss fine23 f23 code_inv
xfdrv22 vdd vss fine22 f22 code_inv
xfdrv21 vdd vss fine21 f21 code_inv
xfdrv20 vdd vss fine20 f20 code_inv
xfdrv19 vdd vss fine19 f19 code_inv
xfdrv18 vdd vss fine18 f18 code_inv
xfdrv17 vdd vss fine17 f17 code_inv
xfdrv16 vdd vss fine16 f16 code_inv
xfdrv15 vdd vss fine15 f15 code_inv
xfdrv14 vdd vss fine14 f14 code_inv
xfdrv13 vdd vss fine13 f13 code_inv
xfdrv12 vdd vss fine12 f12 code_inv
xfdrv11 vdd vss fine11 f11 code_inv
xfdrv10 vdd vss fine10 f10 code_inv
xfdrv9 vdd vss fine9 f9 code_inv
xfdrv8 vdd vss fine8 f8 code_inv
xfdrv7 vdd vss fine7 f7 code_inv
xfdrv6 vdd vss fine6 f6 code_inv
xfdrv5 vdd vss fine5 f5 code_inv
xfdrv4 vdd vss fine4 f4 code_inv
xfdrv3 vdd vss fine3 f3 code_inv
xfdrv2 vdd vss fine2 f2 code_inv
xfdrv1 vdd vss fine1 f1 code_inv
xfdrv0 vdd vss fine0 f0 code_inv

* OSCILLATOR AND DIVIDERS
xdco_en_a vdd vss dco_en dco_en_b code_inv
xdco_en_b vdd vss dco_en_b dco_en_core code_inv
xdco vdd vss dco_en_core vbn vbp c6 c5 c4 c3 c2 c1 c0 f47 f46 f45 f44 f43 f42 f41 f40 f39 f38 f37 f36
+ f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12
+ f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 clk_dco dco
* div2 takes the divider reset after one inverter, where it is active high, so
* div2 and the counter are held and released together.
xdiv2 vdd vss clk_dco div_rst_n_b clk_half div2
xdivider vdd vss clk_half m3 m2 m1 m0 div_rst clk_div s4 s3 s2 s1 s0 divider

* LOGIC BUFFERS
* Two inverters keep the polarity of ratio, gain and control bits.
xratio3_a vdd vss ratio3 ratio3_b code_inv
xratio3_b vdd vss ratio3_b m3 code_inv
xratio2_a vdd vss ratio2 ratio2_b code_inv
xratio2_b vdd vss ratio2_b m2 code_inv
xratio1_a vdd vss ratio1 ratio1_b code_inv
xratio1_b vdd vss ratio1_b m1 code_inv
xratio0_a vdd vss ratio0 ratio0_b code_inv
xratio0_b vdd vss ratio0_b m0 code_inv
xgain3_a vdd vss gain3 gain3_b code_inv
xgain3_b vdd vss gain3_b g3 code_inv
xgain2_a vdd vss gain2 gain2_b code_inv
xgain2_b vdd vss gain2_b g2 code_inv
xgain1_a vdd vss gain1 gain1_b code_inv
xgain1_b vdd vss gain1_b g1 code_inv
xgain0_a vdd vss gain0 gain0_b code_inv
xgain0_b vdd vss gain0_b g0 code_inv
xcal_a vdd vss cal cal_b code_inv
xcal_b vdd vss cal_b cal_core code_inv
xsel_a vdd vss sel sel_b code_inv
xsel_b vdd vss sel_b sel_core code_inv
xlor_a vdd vss lor lor_b code_inv
xlor_b vdd vss lor_b lor_core code_inv
xmux_rst_n_a vdd vss mux_rst_n mux_rst_n_b code_inv
xmux_rst_n_b vdd vss mux_rst_n_b mux_rst code_inv
xdiv_rst_n_a vdd vss div_rst_n div_rst_n_b code_inv
xdiv_rst_n_b vdd vss div_rst_n_b div_rst code_inv

* TIME-TO-DIGITAL CONVERTER
xtdc vdd vss clk_ref clk_div cal_core g3 g2 g1 g0 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0
+ qf10 qf9 qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0 tdc

* LOGIC INPUT PINS
* The logic is not in this netlist, so each result bit carries a pin's load.
Cpin_qc11 qc11 vss {0.5f*cspread}
Cpin_qc10 qc10 vss {0.5f*cspread}
Cpin_qc9 qc9 vss {0.5f*cspread}
Cpin_qc8 qc8 vss {0.5f*cspread}
Cpin_qc7 qc7 vss {0.5f*cspread}
Cpin_qc6 qc6 vss {0.5f*cspread}
Cpin_qc5 qc5 vss {0.5f*cspread}
Cpin_qc4 qc4 vss {0.5f*cspread}
Cpin_qc3 qc3 vss {0.5f*cspread}
Cpin_qc2 qc2 vss {0.5f*cspread}
Cpin_qc1 qc1 vss {0.5f*cspread}
Cpin_qc0 qc0 vss {0.5f*cspread}
Cpin_qf10 qf10 vss {0.5f*cspread}
Cpin_qf9 qf9 vss {0.5f*cspread}
Cpin_qf8 qf8 vss {0.5f*cspread}
Cpin_qf7 qf7 vss {0.5f*cspread}
Cpin_qf6 qf6 vss {0.5f*cspread}
Cpin_qf5 qf5 vss {0.5f*cspread}
Cpin_qf4 qf4 vss {0.5f*cspread}
Cpin_qf3 qf3 vss {0.5f*cspread}
Cpin_qf2 qf2 vss {0.5f*cspread}
Cpin_qf1 qf1 vss {0.5f*cspread}
Cpin_qf0 qf0 vss {0.5f*cspread}

* OUTPUT CLOCK
xmux vdd vss clk_dco clk_ref sel_core lor_core mux_rst clk_mux_out clk_mux
xdriver vdd vss clk_mux_out clk_out clk_driver

* WIRE LOADS
Cwbias_en_b bias_en_b vss {cwire*cspread}
Cwbias_en_core bias_en_core vss {cwire*cspread}
Cwdco_en_b dco_en_b vss {cwire*cspread}
Cwdco_en_core dco_en_core vss {cwire*cspread}
Cwvbn vbn vss {cwire*cspread}
Cwvbp vbp vss {cwire*cspread}
Cwclk_dco clk_dco vss {cwire*cspread}
Cwclk_half clk_half vss {cwire*cspread}
Cwclk_mux_out clk_mux_out vss {cwire*cspread}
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
Cwratio3_b ratio3_b vss {cwire*cspread}
Cwratio2_b ratio2_b vss {cwire*cspread}
Cwratio1_b ratio1_b vss {cwire*cspread}
Cwratio0_b ratio0_b vss {cwire*cspread}
Cwgain3_b gain3_b vss {cwire*cspread}
Cwgain2_b gain2_b vss {cwire*cspread}
Cwgain1_b gain1_b vss {cwire*cspread}
Cwgain0_b gain0_b vss {cwire*cspread}
Cwcal_b cal_b vss {cwire*cspread}
Cwsel_b sel_b vss {cwire*cspread}
Cwlor_b lor_b vss {cwire*cspread}
Cwmux_rst_n_b mux_rst_n_b vss {cwire*cspread}
Cwdiv_rst_n_b div_rst_n_b vss {cwire*cspread}
Cwm3 m3 vss {cwire*cspread}
Cwm2 m2 vss {cwire*cspread}
Cwm1 m1 vss {cwire*cspread}
Cwm0 m0 vss {cwire*cspread}
Cwg3 g3 vss {cwire*cspread}
Cwg2 g2 vss {cwire*cspread}
Cwg1 g1 vss {cwire*cspread}
Cwg0 g0 vss {cwire*cspread}
Cwcal_core cal_core vss {cwire*cspread}
Cwsel_core sel_core vss {cwire*cspread}
Cwlor_core lor_core vss {cwire*cspread}
Cwmux_rst mux_rst vss {cwire*cspread}
Cwdiv_rst div_rst vss {cwire*cspread}
.ends
