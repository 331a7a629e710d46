* Fine LSB of the transistor TDC at the untrimmed gain code
.include loop_corner.inc
.include loop_lsb.inc

.options method=trap chgtol=1e-17 trtol=1 reltol=2e-3
* The amplifier's slow unit-cell ramps end in a sharp snap that a larger
* trtol steps across, which stalled this deck at 1.44 ns.

* SUPPLY
Vsupply vdd 0 pwl(0 0 2p {vdd*0.01} 4p {vdd*0.02} 6p {vdd*0.03} 8p {vdd*0.04} 10p {vdd*0.05}
+ 12p {vdd*0.06} 14p {vdd*0.07} 16p {vdd*0.08} 18p {vdd*0.09} 20p {vdd*0.10} 22p {vdd*0.11}
+ 24p {vdd*0.12} 26p {vdd*0.13} 28p {vdd*0.14} 30p {vdd*0.15} 32p {vdd*0.16} 34p {vdd*0.17}
+ 36p {vdd*0.18} 38p {vdd*0.19} 40p {vdd*0.20} 42p {vdd*0.21} 44p {vdd*0.22} 46p {vdd*0.23}
+ 48p {vdd*0.24} 50p {vdd*0.25} 52p {vdd*0.26} 54p {vdd*0.27} 56p {vdd*0.28} 58p {vdd*0.29}
+ 60p {vdd*0.30} 62p {vdd*0.31} 64p {vdd*0.32} 66p {vdd*0.33} 68p {vdd*0.34} 70p {vdd*0.35}
+ 72p {vdd*0.36} 74p {vdd*0.37} 76p {vdd*0.38} 78p {vdd*0.39} 80p {vdd*0.40} 82p {vdd*0.41}
+ 84p {vdd*0.42} 86p {vdd*0.43} 88p {vdd*0.44} 90p {vdd*0.45} 92p {vdd*0.46} 94p {vdd*0.47}
+ 96p {vdd*0.48} 98p {vdd*0.49} 100p {vdd*0.50} 102p {vdd*0.51} 104p {vdd*0.52} 106p {vdd*0.53}
+ 108p {vdd*0.54} 110p {vdd*0.55} 112p {vdd*0.56} 114p {vdd*0.57} 116p {vdd*0.58} 118p {vdd*0.59}
+ 120p {vdd*0.60} 122p {vdd*0.61} 124p {vdd*0.62} 126p {vdd*0.63} 128p {vdd*0.64} 130p {vdd*0.65}
+ 132p {vdd*0.66} 134p {vdd*0.67} 136p {vdd*0.68} 138p {vdd*0.69} 140p {vdd*0.70} 142p {vdd*0.71}
+ 144p {vdd*0.72} 146p {vdd*0.73} 148p {vdd*0.74} 150p {vdd*0.75} 152p {vdd*0.76} 154p {vdd*0.77}
+ 156p {vdd*0.78} 158p {vdd*0.79} 160p {vdd*0.80} 162p {vdd*0.81} 164p {vdd*0.82} 166p {vdd*0.83}
+ 168p {vdd*0.84} 170p {vdd*0.85} 172p {vdd*0.86} 174p {vdd*0.87} 176p {vdd*0.88} 178p {vdd*0.89}
+ 180p {vdd*0.90} 182p {vdd*0.91} 184p {vdd*0.92} 186p {vdd*0.93} 188p {vdd*0.94} 190p {vdd*0.95}
+ 192p {vdd*0.96} 194p {vdd*0.97} 196p {vdd*0.98} 198p {vdd*0.99} 200p {vdd})
Vground vss 0 0

* EDGES
* The edge sources (start_src, stop_src) are in loop_lsb.inc. Both go
* through 50 ohm and the reference buffer, as in the loop.
Rstart start_src start_in 50
xstartbuf vdd vss start_in clk_ref ref_buf
Rstop stop_src stop_in 50
xstopbuf vdd vss stop_in clk_div ref_buf
Cwstart_in start_in vss {cwire*cspread}

* LOOP LOADS ON CLK_REF
* The clock mux input and the logic's clock pin load clk_ref in the loop, so
* they load it here too and the edge skew read here holds there.
Nmuxp1 mux_load1 clk_ref vdd vdd pmos_rvt nfin=2 $ mux reference inverter
Nmuxn1 mux_load1 clk_ref vss vss nmos_rvt nfin=2 $ mux reference inverter
Nmuxp2 mux_load2 clk_ref vdd vdd pmos_rvt nfin=2 $ mux output gate, clock input
Nmuxn2 mux_load2 clk_ref vss vss nmos_rvt nfin=2 $ mux output gate, clock input
Cmux_gate clk_ref vss {0.1f*cspread}
Cpin_clk_ref clk_ref vss {0.5f*cspread}
Cwmux_load1 mux_load1 vss {cwire*cspread}
Cwmux_load2 mux_load2 vss {cwire*cspread}
Cwstop_in stop_in vss {cwire*cspread}

* GAIN CODE 8 AND CAL
* Each bit passes the logic's two inverters, as the loop drives it.
Vgain3 gain3_src 0 0
Vgain2 gain2_src 0 0
Vgain1 gain1_src 0 {vdd}
Vgain0 gain0_src 0 {vdd}
Vcal cal_src 0 0
Rgain3 gain3_src gain3 {1k*rspread}
Rgain2 gain2_src gain2 {1k*rspread}
Rgain1 gain1_src gain1 {1k*rspread}
Rgain0 gain0_src gain0 {1k*rspread}
Rcal cal_src cal {1k*rspread}
xgain3a vdd vss gain3 gain3_b code_inv
xgain2a vdd vss gain2 gain2_b code_inv
xgain1a vdd vss gain1 gain1_b code_inv
xgain0a vdd vss gain0 gain0_b code_inv
xcala vdd vss cal cal_b code_inv
xgain3 vdd vss gain3_b g3 code_inv
xgain2 vdd vss gain2_b g2 code_inv
xgain1 vdd vss gain1_b g1 code_inv
xgain0 vdd vss gain0_b g0 code_inv
xcal vdd vss cal_b cal_core code_inv

* TIME-TO-DIGITAL CONVERTER
xtdc vdd vss clk_ref clk_div cal_core g3 g2 g1 g0 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0
+ qf10 qf9 qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0 tdc

* LOGIC PINS
Cpin_qc0 qc0 vss {0.5f*cspread}
Cpin_qc1 qc1 vss {0.5f*cspread}
Cpin_qc2 qc2 vss {0.5f*cspread}
Cpin_qc3 qc3 vss {0.5f*cspread}
Cpin_qc4 qc4 vss {0.5f*cspread}
Cpin_qc5 qc5 vss {0.5f*cspread}
Cpin_qc6 qc6 vss {0.5f*cspread}
Cpin_qc7 qc7 vss {0.5f*cspread}
Cpin_qc8 qc8 vss {0.5f*cspread}
Cpin_qc9 qc9 vss {0.5f*cspread}
Cpin_qc10 qc10 vss {0.5f*cspread}
Cpin_qc11 qc11 vss {0.5f*cspread}
Cpin_qf0 qf0 vss {0.5f*cspread}
Cpin_qf1 qf1 vss {0.5f*cspread}
Cpin_qf2 qf2 vss {0.5f*cspread}
Cpin_qf3 qf3 vss {0.5f*cspread}
Cpin_qf4 qf4 vss {0.5f*cspread}
Cpin_qf5 qf5 vss {0.5f*cspread}
Cpin_qf6 qf6 vss {0.5f*cspread}
Cpin_qf7 qf7 vss {0.5f*cspread}
Cpin_qf8 qf8 vss {0.5f*cspread}
Cpin_qf9 qf9 vss {0.5f*cspread}
Cpin_qf10 qf10 vss {0.5f*cspread}

* WIRE LOADS
Cwclk_ref clk_ref vss {cwire*cspread}
Cwclk_div clk_div vss {cwire*cspread}
Cwcal_b cal_b vss {cwire*cspread}
Cwcal_core cal_core vss {cwire*cspread}
Cwgain0_b gain0_b vss {cwire*cspread}
Cwgain1_b gain1_b vss {cwire*cspread}
Cwgain2_b gain2_b vss {cwire*cspread}
Cwgain3_b gain3_b vss {cwire*cspread}
Cwg0 g0 vss {cwire*cspread}
Cwg1 g1 vss {cwire*cspread}
Cwg2 g2 vss {cwire*cspread}
Cwg3 g3 vss {cwire*cspread}
Cwqc0 qc0 vss {cwire*cspread}
Cwqc1 qc1 vss {cwire*cspread}
Cwqc2 qc2 vss {cwire*cspread}
Cwqc3 qc3 vss {cwire*cspread}
Cwqc4 qc4 vss {cwire*cspread}
Cwqc5 qc5 vss {cwire*cspread}
Cwqc6 qc6 vss {cwire*cspread}
Cwqc7 qc7 vss {cwire*cspread}
Cwqc8 qc8 vss {cwire*cspread}
Cwqc9 qc9 vss {cwire*cspread}
Cwqc10 qc10 vss {cwire*cspread}
Cwqc11 qc11 vss {cwire*cspread}
Cwqf0 qf0 vss {cwire*cspread}
Cwqf1 qf1 vss {cwire*cspread}
Cwqf2 qf2 vss {cwire*cspread}
Cwqf3 qf3 vss {cwire*cspread}
Cwqf4 qf4 vss {cwire*cspread}
Cwqf5 qf5 vss {cwire*cspread}
Cwqf6 qf6 vss {cwire*cspread}
Cwqf7 qf7 vss {cwire*cspread}
Cwqf8 qf8 vss {cwire*cspread}
Cwqf9 qf9 vss {cwire*cspread}
Cwqf10 qf10 vss {cwire*cspread}
Cwgain3 gain3 vss {cwire*cspread}
Cwgain2 gain2 vss {cwire*cspread}
Cwgain1 gain1 vss {cwire*cspread}
Cwgain0 gain0 vss {cwire*cspread}
Cwcal cal vss {cwire*cspread}

.tran {max_step} {stop_time} 0 {max_step} uic

.control
run
wrdata loop_lsb.data v(clk_ref) v(clk_div) v(xtdc.xcoarse.t1) v(xtdc.xcoarse.t13) v(xtdc.res_lead) v(xtdc.res_lag) v(xtdc.amp_lead) v(xtdc.amp_lag)
echo deck done
.endc
.end
