* Settling run at N = 16, behavioural oscillator and dividers
.include loop_corner.inc
.include loop_fit.inc

.options method=trap chgtol=1e-17 reltol=2e-3
* chgtol=1e-16 stopped this deck with the lighter amplifier (timestep too
* small at 1.43 ns with a 50 ps cap, at 9.43 ns with 20 ps). 1e-17 runs at
* every corner tried for about 10 % more points than 3e-17.
* trtol stays at the value of 1 that ngspice sets with XSPICE devices present.
* With xtrtol=7 the run stopped at the first reference edge (timestep too
* small), and xtrtol=3 saved 17 % but read one TDC code differently from a
* 2 ps reference run.
* reltol=2e-3 cut the iterations by about a third at typical and fast and
* kept every cycle's phase within 0.03 ps of the 1e-3 run, apart from one
* conversion at a coarse boundary that the 1e-3 run read a stage low.
* 5e-3 stopped the converter's own deck (timestep too small at 1.38 ns).

* SUPPLY
* Corners every 2 ps cap the step during the ramp from 0 V, where a larger
* step leaves a BSIM-CMG Newton failure that never recovers.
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

* REFERENCE
.include loop_reference.inc
xrefbuf vdd vss ref_in clk_ref ref_buf
* The clock mux input is outside this deck, so its ten gate fins load clk_ref here.
Nmuxp1 mux_load1 clk_ref vdd vdd pmos_rvt nfin=2 $ mux reference inverter
Nmuxn1 mux_load1 clk_ref vss vss nmos_rvt nfin=2 $ mux reference inverter
Nmuxp2 mux_load2 clk_ref vdd vdd pmos_rvt nfin=2 $ mux output gate, clock input
Nmuxn2 mux_load2 clk_ref vss vss nmos_rvt nfin=2 $ mux output gate, clock input
Cmux_gate clk_ref vss {0.1f*cspread}

* BIAS
Ven en_src 0 {vdd}
Ren en_src en {1k*rspread}
xenbuf0 vdd vss en en_b code_inv
xenbuf1 vdd vss en_b en_core code_inv
xbias vdd vss en_core vbn vbp bias

* OSCILLATOR AND DIVIDERS
xmodel vdd vss d2a_fine47 d2a_fine46 d2a_fine45 d2a_fine44 d2a_fine43 d2a_fine42 d2a_fine41
+ d2a_fine40 d2a_fine39 d2a_fine38 d2a_fine37 d2a_fine36 d2a_fine35 d2a_fine34 d2a_fine33 d2a_fine32
+ d2a_fine31 d2a_fine30 d2a_fine29 d2a_fine28 d2a_fine27 d2a_fine26 d2a_fine25 d2a_fine24 d2a_fine23
+ d2a_fine22 d2a_fine21 d2a_fine20 d2a_fine19 d2a_fine18 d2a_fine17 d2a_fine16 d2a_fine15 d2a_fine14
+ d2a_fine13 d2a_fine12 d2a_fine11 d2a_fine10 d2a_fine9 d2a_fine8 d2a_fine7 d2a_fine6 d2a_fine5
+ d2a_fine4 d2a_fine3 d2a_fine2 d2a_fine1 d2a_fine0 d2a_coarse6 d2a_coarse5 d2a_coarse4 d2a_coarse3
+ d2a_coarse2 d2a_coarse1 d2a_coarse0 clk_div loop_oscillator

* TIME-TO-DIGITAL CONVERTER
xtdc vdd vss clk_ref clk_div cal_core g3 g2 g1 g0 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0
+ qf10 qf9 qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0 tdc
xgain3 vdd vss gain3_b g3 code_inv
xgain2 vdd vss gain2_b g2 code_inv
xgain1 vdd vss gain1_b g1 code_inv
xgain0 vdd vss gain0_b g0 code_inv
xcal vdd vss cal_b cal_core code_inv

* LOGIC
* Reset is released before the reset burst. The synchroniser and the
* register writes take the burst and the first two edges of the 4 ns grid,
* and the presets load on the third, which starts the loop.
Vrst rst_src 0 pwl(0 0 0.3n 0 0.32n {vdd})
Rrst rst_src rst_n {1k*rspread}
.include loop_logic.inc

* WIRE LOADS
Cwref_in ref_in vss {cwire*cspread}
Cwclk_ref clk_ref vss {cwire*cspread}
Cwclk_div clk_div vss {cwire*cspread}
Cwen en vss {cwire*cspread}
Cwen_b en_b vss {cwire*cspread}
Cwen_core en_core vss {cwire*cspread}
Cwvbn vbn vss {cwire*cspread}
Cwvbp vbp vss {cwire*cspread}
Cwcal_b cal_b vss {cwire*cspread}
Cwcal_core cal_core vss {cwire*cspread}
Cwmux_load1 mux_load1 vss {cwire*cspread}
Cwmux_load2 mux_load2 vss {cwire*cspread}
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

.tran {max_step} {stop_time} 0 {max_step} uic
.save v(clk_ref) v(clk_div) i(Vsupply) v(vdd)
.save v(d2a_fine0) v(d2a_fine1) v(d2a_fine2) v(d2a_fine3) v(d2a_fine4) v(d2a_fine5) v(d2a_fine6) v(d2a_fine7) v(d2a_fine8) v(d2a_fine9) v(d2a_fine10) v(d2a_fine11) v(d2a_fine12) v(d2a_fine13) v(d2a_fine14) v(d2a_fine15) v(d2a_fine16) v(d2a_fine17) v(d2a_fine18) v(d2a_fine19) v(d2a_fine20) v(d2a_fine21) v(d2a_fine22) v(d2a_fine23) v(d2a_fine24) v(d2a_fine25) v(d2a_fine26) v(d2a_fine27) v(d2a_fine28) v(d2a_fine29) v(d2a_fine30) v(d2a_fine31) v(d2a_fine32) v(d2a_fine33) v(d2a_fine34) v(d2a_fine35) v(d2a_fine36) v(d2a_fine37) v(d2a_fine38) v(d2a_fine39) v(d2a_fine40) v(d2a_fine41) v(d2a_fine42) v(d2a_fine43) v(d2a_fine44) v(d2a_fine45) v(d2a_fine46) v(d2a_fine47)
.save v(d2a_coarse0) v(d2a_coarse1) v(d2a_coarse2) v(d2a_coarse3) v(d2a_coarse4) v(d2a_coarse5) v(d2a_coarse6) v(d2a_phase0) v(d2a_phase1) v(d2a_phase2) v(d2a_phase3) v(d2a_phase4) v(d2a_phase5) v(d2a_phase6) v(d2a_phase7)

.control
run
wrdata loop_edges.data v(clk_ref) v(clk_div)
wrdata loop_supply.data i(Vsupply)
let supply = vecmax(v(vdd))
let count = ( v(d2a_fine0) + v(d2a_fine1) + v(d2a_fine2) + v(d2a_fine3) + v(d2a_fine4) + v(d2a_fine5) + v(d2a_fine6) + v(d2a_fine7) + v(d2a_fine8) + v(d2a_fine9) + v(d2a_fine10) + v(d2a_fine11) + v(d2a_fine12) + v(d2a_fine13) + v(d2a_fine14) + v(d2a_fine15) + v(d2a_fine16) + v(d2a_fine17) + v(d2a_fine18) + v(d2a_fine19) + v(d2a_fine20) + v(d2a_fine21) + v(d2a_fine22) + v(d2a_fine23) + v(d2a_fine24) + v(d2a_fine25) + v(d2a_fine26) + v(d2a_fine27) + v(d2a_fine28) + v(d2a_fine29) + v(d2a_fine30) + v(d2a_fine31) + v(d2a_fine32) + v(d2a_fine33) + v(d2a_fine34) + v(d2a_fine35) + v(d2a_fine36) + v(d2a_fine37) + v(d2a_fine38) + v(d2a_fine39) + v(d2a_fine40) + v(d2a_fine41) + v(d2a_fine42) + v(d2a_fine43) + v(d2a_fine44) + v(d2a_fine45) + v(d2a_fine46) + v(d2a_fine47) ) / supply
let code = ( 1 * v(d2a_coarse0) + 2 * v(d2a_coarse1) + 4 * v(d2a_coarse2) + 8 * v(d2a_coarse3) + 16 * v(d2a_coarse4) + 32 * v(d2a_coarse5) + 64 * v(d2a_coarse6) ) / supply
let word = ( 1 * v(d2a_phase0) + 2 * v(d2a_phase1) + 4 * v(d2a_phase2) + 8 * v(d2a_phase3) + 16 * v(d2a_phase4) + 32 * v(d2a_phase5) + 64 * v(d2a_phase6) + 128 * v(d2a_phase7) ) / supply
wrdata loop_words.data count code word
echo deck done
.endc
.end
