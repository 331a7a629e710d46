.subckt tdc_fine vdd vss start stop q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
* START LINE
Nmip mi start vdd vdd pmos_rvt nfin=3 $ 3-fin load on the amplifier output, as its testbench assumes
Nmin mi start vss vss nmos_rvt nfin=3 $ 3-fin load on the amplifier output, as its testbench assumes
Ntip e1 mi vdd vdd pmos_rvt nfin=7 $ same as the line stages
Ntin e1 mi vss vss nmos_rvt nfin=7 $ same as the line stages
Nm1p m1 e1 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm1n m1 e1 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt1p t1 m1 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt1n t1 m1 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm2p m2 t1 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm2n m2 t1 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt2p t2 m2 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt2n t2 m2 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm3p m3 t2 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm3n m3 t2 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt3p t3 m3 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt3n t3 m3 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm4p m4 t3 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm4n m4 t3 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt4p t4 m4 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt4n t4 m4 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm5p m5 t4 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm5n m5 t4 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt5p t5 m5 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt5n t5 m5 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm6p m6 t5 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm6n m6 t5 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt6p t6 m6 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt6n t6 m6 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm7p m7 t6 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm7n m7 t6 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt7p t7 m7 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt7n t7 m7 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm8p m8 t7 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm8n m8 t7 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt8p t8 m8 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt8n t8 m8 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm9p m9 t8 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm9n m9 t8 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt9p t9 m9 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt9n t9 m9 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm10p m10 t9 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm10n m10 t9 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt10p t10 m10 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt10n t10 m10 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm11p m11 t10 vdd vdd pmos_rvt nfin=7 $ the coarse line's stage
Nm11n m11 t10 vss vss nmos_rvt nfin=7 $ the coarse line's stage
Nt11p t11 m11 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt11n t11 m11 vss vss nmos_rvt nfin=7 $ second half of the line stage

* SAMPLING FLOPS
Xf0 vdd vss clk t1 m1 q0 sa_flop
Xf1 vdd vss clk t2 m2 q1 sa_flop
Xf2 vdd vss clk t3 m3 q2 sa_flop
Xf3 vdd vss clk t4 m4 q3 sa_flop
Xf4 vdd vss clk t5 m5 q4 sa_flop
Xf5 vdd vss clk t6 m6 q5 sa_flop
Xf6 vdd vss clk t7 m7 q6 sa_flop
Xf7 vdd vss clk t8 m8 q7 sa_flop
Xf8 vdd vss clk t9 m9 q8 sa_flop
Xf9 vdd vss clk t10 m10 q9 sa_flop
Xf10 vdd vss clk t11 m11 q10 sa_flop

* LOAD BALANCE
* Each tap carries n-type gates like the coarse line's mux taps, so the two stages
* keep together over the corners. Drain and source sit on the ground rail.
Nbt1 vss t1 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt2 vss t2 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt3 vss t3 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt4 vss t4 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt5 vss t5 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt6 vss t6 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt7 vss t7 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt8 vss t8 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt9 vss t9 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt10 vss t10 vss vss nmos_rvt nfin=9 $ the coarse line's tap load, a lead branch and a cal branch or its stand-in
Nbt11 vss t11 vss vss nmos_rvt nfin=21 $ end load, the next stage and a tap

* STOP PATH AND FLOP CLOCK
Nsmip smi stop vdd vdd pmos_rvt nfin=3 $ 3-fin load on the amplifier output, as its testbench assumes
Nsmin smi stop vss vss nmos_rvt nfin=3 $ 3-fin load on the amplifier output, as its testbench assumes
Nckp clk smi vdd vdd pmos_rvt nfin=5 $ a slow clock rise sets the fine zero, and a gate load on smi like e1 on mi
Nckn clk smi vss vss nmos_rvt nfin=8 $ 11 flop clocks of 6 fins

* WIRE LOADS
Cwmi mi vss {cwire*cspread}
Cwe1 e1 vss {cwire*cspread}
Cwm1 m1 vss {cwire*cspread}
Cwt1 t1 vss {cwire*cspread}
Cwm2 m2 vss {cwire*cspread}
Cwt2 t2 vss {cwire*cspread}
Cwm3 m3 vss {cwire*cspread}
Cwt3 t3 vss {cwire*cspread}
Cwm4 m4 vss {cwire*cspread}
Cwt4 t4 vss {cwire*cspread}
Cwm5 m5 vss {cwire*cspread}
Cwt5 t5 vss {cwire*cspread}
Cwm6 m6 vss {cwire*cspread}
Cwt6 t6 vss {cwire*cspread}
Cwm7 m7 vss {cwire*cspread}
Cwt7 t7 vss {cwire*cspread}
Cwm8 m8 vss {cwire*cspread}
Cwt8 t8 vss {cwire*cspread}
Cwm9 m9 vss {cwire*cspread}
Cwt9 t9 vss {cwire*cspread}
Cwm10 m10 vss {cwire*cspread}
Cwt10 t10 vss {cwire*cspread}
Cwm11 m11 vss {cwire*cspread}
Cwt11 t11 vss {cwire*cspread}
Cwsmi smi vss {cwire*cspread}
Cwclk clk vss {cwire*cspread}
Cwq0 q0 vss {cwire*cspread}
Cwq1 q1 vss {cwire*cspread}
Cwq2 q2 vss {cwire*cspread}
Cwq3 q3 vss {cwire*cspread}
Cwq4 q4 vss {cwire*cspread}
Cwq5 q5 vss {cwire*cspread}
Cwq6 q6 vss {cwire*cspread}
Cwq7 q7 vss {cwire*cspread}
Cwq8 q8 vss {cwire*cspread}
Cwq9 q9 vss {cwire*cspread}
Cwq10 q10 vss {cwire*cspread}
.ends
