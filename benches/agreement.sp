* whole transistor loop at N = 16, started in lock
.include @HEADER@
.include @NETLIST@
.include @TDC@
.include @CORE@

* SUPPLY
Vsupply vdd 0 {vdd}
Vground vss 0 0

* CORE
xcore vdd vss ref_in clk_out bias_en dco_en coarse6 coarse5 coarse4 coarse3 coarse2 coarse1 coarse0
+ fine47 fine46 fine45 fine44 fine43 fine42 fine41 fine40 fine39 fine38 fine37 fine36 fine35 fine34 fine33
+ fine32 fine31 fine30 fine29 fine28 fine27 fine26 fine25 fine24 fine23 fine22 fine21 fine20 fine19
+ fine18 fine17 fine16 fine15 fine14 fine13 fine12 fine11 fine10 fine9 fine8 fine7 fine6 fine5 fine4
+ fine3 fine2 fine1 fine0 ratio3 ratio2 ratio1 ratio0 gain3 gain2 gain1 gain0 cal sel lor mux_rst_n
+ div_rst_n clk_ref clk_div qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0 qf10 qf9 qf8 qf7 qf6
+ qf5 qf4 qf3 qf2 qf1 qf0 s4 s3 s2 s1 s0 pll_core
Cload clk_out vss 20f

* CONTROL
* The divider reset stays released, so the count runs from its initial state.
Vbias_en bias_en_src 0 {vdd}
Rbias_en bias_en_src bias_en {1k*rspread}
Vdco_en dco_en_src 0 {vdd}
Rdco_en dco_en_src dco_en {1k*rspread}
Vsel sel_src 0 {vdd}
Rsel sel_src sel {1k*rspread}
Vlor lor_src 0 0
Rlor lor_src lor {1k*rspread}
Vmux_rst_n mux_rst_n_src 0 {vdd}
Rmux_rst_n mux_rst_n_src mux_rst_n {1k*rspread}
Vdiv_rst_n div_rst_n_src 0 {vdd}
Rdiv_rst_n div_rst_n_src div_rst_n {1k*rspread}
@RESET@
Rrst_n rst_n_src rst_n {1k*rspread}
@FREEZE@
Rfreeze freeze_src freeze {1k*rspread}

* REFERENCE
@REFERENCE@
Rref ref_src ref_in 50

* LOGIC
@LOGIC@

* LOGIC DRIVE
Rdrive_fine47 d2a_fine47 fine47 {1k*rspread}
Rdrive_fine46 d2a_fine46 fine46 {1k*rspread}
Rdrive_fine45 d2a_fine45 fine45 {1k*rspread}
Rdrive_fine44 d2a_fine44 fine44 {1k*rspread}
Rdrive_fine43 d2a_fine43 fine43 {1k*rspread}
Rdrive_fine42 d2a_fine42 fine42 {1k*rspread}
Rdrive_fine41 d2a_fine41 fine41 {1k*rspread}
Rdrive_fine40 d2a_fine40 fine40 {1k*rspread}
Rdrive_fine39 d2a_fine39 fine39 {1k*rspread}
Rdrive_fine38 d2a_fine38 fine38 {1k*rspread}
Rdrive_fine37 d2a_fine37 fine37 {1k*rspread}
Rdrive_fine36 d2a_fine36 fine36 {1k*rspread}
Rdrive_fine35 d2a_fine35 fine35 {1k*rspread}
Rdrive_fine34 d2a_fine34 fine34 {1k*rspread}
Rdrive_fine33 d2a_fine33 fine33 {1k*rspread}
Rdrive_fine32 d2a_fine32 fine32 {1k*rspread}
Rdrive_fine31 d2a_fine31 fine31 {1k*rspread}
Rdrive_fine30 d2a_fine30 fine30 {1k*rspread}
Rdrive_fine29 d2a_fine29 fine29 {1k*rspread}
Rdrive_fine28 d2a_fine28 fine28 {1k*rspread}
Rdrive_fine27 d2a_fine27 fine27 {1k*rspread}
Rdrive_fine26 d2a_fine26 fine26 {1k*rspread}
Rdrive_fine25 d2a_fine25 fine25 {1k*rspread}
Rdrive_fine24 d2a_fine24 fine24 {1k*rspread}
Rdrive_fine23 d2a_fine23 fine23 {1k*rspread}
Rdrive_fine22 d2a_fine22 fine22 {1k*rspread}
Rdrive_fine21 d2a_fine21 fine21 {1k*rspread}
Rdrive_fine20 d2a_fine20 fine20 {1k*rspread}
Rdrive_fine19 d2a_fine19 fine19 {1k*rspread}
Rdrive_fine18 d2a_fine18 fine18 {1k*rspread}
Rdrive_fine17 d2a_fine17 fine17 {1k*rspread}
Rdrive_fine16 d2a_fine16 fine16 {1k*rspread}
Rdrive_fine15 d2a_fine15 fine15 {1k*rspread}
Rdrive_fine14 d2a_fine14 fine14 {1k*rspread}
Rdrive_fine13 d2a_fine13 fine13 {1k*rspread}
Rdrive_fine12 d2a_fine12 fine12 {1k*rspread}
Rdrive_fine11 d2a_fine11 fine11 {1k*rspread}
Rdrive_fine10 d2a_fine10 fine10 {1k*rspread}
Rdrive_fine9 d2a_fine9 fine9 {1k*rspread}
Rdrive_fine8 d2a_fine8 fine8 {1k*rspread}
Rdrive_fine7 d2a_fine7 fine7 {1k*rspread}
Rdrive_fine6 d2a_fine6 fine6 {1k*rspread}
Rdrive_fine5 d2a_fine5 fine5 {1k*rspread}
Rdrive_fine4 d2a_fine4 fine4 {1k*rspread}
Rdrive_fine3 d2a_fine3 fine3 {1k*rspread}
Rdrive_fine2 d2a_fine2 fine2 {1k*rspread}
Rdrive_fine1 d2a_fine1 fine1 {1k*rspread}
Rdrive_fine0 d2a_fine0 fine0 {1k*rspread}
Rdrive_coarse6 d2a_coarse6 coarse6 {1k*rspread}
Rdrive_coarse5 d2a_coarse5 coarse5 {1k*rspread}
Rdrive_coarse4 d2a_coarse4 coarse4 {1k*rspread}
Rdrive_coarse3 d2a_coarse3 coarse3 {1k*rspread}
Rdrive_coarse2 d2a_coarse2 coarse2 {1k*rspread}
Rdrive_coarse1 d2a_coarse1 coarse1 {1k*rspread}
Rdrive_coarse0 d2a_coarse0 coarse0 {1k*rspread}
Rdrive_m3 d2a_m3 ratio3 {1k*rspread}
Rdrive_m2 d2a_m2 ratio2 {1k*rspread}
Rdrive_m1 d2a_m1 ratio1 {1k*rspread}
Rdrive_m0 d2a_m0 ratio0 {1k*rspread}
Rdrive_g3 d2a_g3 gain3 {1k*rspread}
Rdrive_g2 d2a_g2 gain2 {1k*rspread}
Rdrive_g1 d2a_g1 gain1 {1k*rspread}
Rdrive_g0 d2a_g0 gain0 {1k*rspread}
Rdrive_cal d2a_cal cal {1k*rspread}

* INITIAL STATE
@INITIAL@

.save v(ref_in) v(clk_ref) v(clk_div) v(xcore.clk_dco) v(clk_out) i(Vsupply)
.save v(d2a_fine0) v(d2a_fine1) v(d2a_fine2) v(d2a_fine3) v(d2a_fine4) v(d2a_fine5) v(d2a_fine6) v(d2a_fine7) v(d2a_fine8) v(d2a_fine9) v(d2a_fine10) v(d2a_fine11) v(d2a_fine12) v(d2a_fine13) v(d2a_fine14) v(d2a_fine15) v(d2a_fine16) v(d2a_fine17) v(d2a_fine18) v(d2a_fine19) v(d2a_fine20) v(d2a_fine21) v(d2a_fine22) v(d2a_fine23) v(d2a_fine24) v(d2a_fine25) v(d2a_fine26) v(d2a_fine27) v(d2a_fine28) v(d2a_fine29) v(d2a_fine30) v(d2a_fine31) v(d2a_fine32) v(d2a_fine33) v(d2a_fine34) v(d2a_fine35) v(d2a_fine36) v(d2a_fine37) v(d2a_fine38) v(d2a_fine39) v(d2a_fine40) v(d2a_fine41) v(d2a_fine42) v(d2a_fine43) v(d2a_fine44) v(d2a_fine45) v(d2a_fine46) v(d2a_fine47)
.save v(d2a_phase0) v(d2a_phase1) v(d2a_phase2) v(d2a_phase3) v(d2a_phase4) v(d2a_phase5) v(d2a_phase6) v(d2a_phase7)
.control
tran @STEP@ @STOP@ 0 @STEP@ uic
wrdata edges.data v(ref_in) v(clk_ref) v(clk_div)
wrdata clock.data v(xcore.clk_dco) v(clk_out)
wrdata power.data i(Vsupply)
let count = (v(d2a_fine0) + v(d2a_fine1) + v(d2a_fine2) + v(d2a_fine3) + v(d2a_fine4) + v(d2a_fine5) + v(d2a_fine6) + v(d2a_fine7) + v(d2a_fine8) + v(d2a_fine9) + v(d2a_fine10) + v(d2a_fine11) + v(d2a_fine12) + v(d2a_fine13) + v(d2a_fine14) + v(d2a_fine15) + v(d2a_fine16) + v(d2a_fine17) + v(d2a_fine18) + v(d2a_fine19) + v(d2a_fine20) + v(d2a_fine21) + v(d2a_fine22) + v(d2a_fine23) + v(d2a_fine24) + v(d2a_fine25) + v(d2a_fine26) + v(d2a_fine27) + v(d2a_fine28) + v(d2a_fine29) + v(d2a_fine30) + v(d2a_fine31) + v(d2a_fine32) + v(d2a_fine33) + v(d2a_fine34) + v(d2a_fine35) + v(d2a_fine36) + v(d2a_fine37) + v(d2a_fine38) + v(d2a_fine39) + v(d2a_fine40) + v(d2a_fine41) + v(d2a_fine42) + v(d2a_fine43) + v(d2a_fine44) + v(d2a_fine45) + v(d2a_fine46) + v(d2a_fine47)) / @VDD@
let word = (1 * v(d2a_phase0) + 2 * v(d2a_phase1) + 4 * v(d2a_phase2) + 8 * v(d2a_phase3) + 16 * v(d2a_phase4) + 32 * v(d2a_phase5) + 64 * v(d2a_phase6) + 128 * v(d2a_phase7)) / @VDD@
linearize count word
wrdata words.data count word
echo deck done
.endc
.end
