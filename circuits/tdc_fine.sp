.subckt tdc_fine vdd vss start stop q9 q8 q7 q6 q5 q4 q3 q2 q1 q0
* START LINE
Nminp mi start vdd vdd pmos_rvt nfin=7 $ same input buffer as the stop side
Nminn mi start vss vss nmos_rvt nfin=7 $ same input buffer as the stop side
Ntinp e0 mi vdd vdd pmos_rvt nfin=7 $ same as the line stages
Ntinn e0 mi vss vss nmos_rvt nfin=7 $ same as the line stages
Nme1p em1 e0 vdd vdd pmos_rvt nfin=7 $ the extra buffers set the fine zero
Nme1n em1 e0 vss vss nmos_rvt nfin=7 $ the extra buffers set the fine zero
Nte1p e1 em1 vdd vdd pmos_rvt nfin=7 $ extra start buffer that sets the fine zero
Nte1n e1 em1 vss vss nmos_rvt nfin=7 $ extra start buffer that sets the fine zero
Nme2p em2 e1 vdd vdd pmos_rvt nfin=7 $ the extra buffers set the fine zero
Nme2n em2 e1 vss vss nmos_rvt nfin=7 $ the extra buffers set the fine zero
Nte2p e2 em2 vdd vdd pmos_rvt nfin=7 $ extra start buffer that sets the fine zero
Nte2n e2 em2 vss vss nmos_rvt nfin=7 $ extra start buffer that sets the fine zero
Nme3p em3 e2 vdd vdd pmos_rvt nfin=7 $ the extra buffers set the fine zero
Nme3n em3 e2 vss vss nmos_rvt nfin=7 $ the extra buffers set the fine zero
Nte3p e3 em3 vdd vdd pmos_rvt nfin=7 $ extra start buffer that sets the fine zero
Nte3n e3 em3 vss vss nmos_rvt nfin=7 $ extra start buffer that sets the fine zero
Nme4p em4 e3 vdd vdd pmos_rvt nfin=7 $ the extra buffers set the fine zero
Nme4n em4 e3 vss vss nmos_rvt nfin=7 $ the extra buffers set the fine zero
Nte4p e4 em4 vdd vdd pmos_rvt nfin=7 $ extra start buffer that sets the fine zero
Nte4n e4 em4 vss vss nmos_rvt nfin=7 $ extra start buffer that sets the fine zero
* tap 0 is e4
Nm1p m1 e4 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm1n m1 e4 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt1p t1 m1 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt1n t1 m1 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm2p m2 t1 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm2n m2 t1 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt2p t2 m2 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt2n t2 m2 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm3p m3 t2 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm3n m3 t2 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt3p t3 m3 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt3n t3 m3 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm4p m4 t3 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm4n m4 t3 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt4p t4 m4 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt4n t4 m4 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm5p m5 t4 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm5n m5 t4 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt5p t5 m5 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt5n t5 m5 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm6p m6 t5 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm6n m6 t5 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt6p t6 m6 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt6n t6 m6 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm7p m7 t6 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm7n m7 t6 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt7p t7 m7 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt7n t7 m7 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm8p m8 t7 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm8n m8 t7 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt8p t8 m8 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt8n t8 m8 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm9p m9 t8 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm9n m9 t8 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt9p t9 m9 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt9n t9 m9 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm10p m10 t9 vdd vdd pmos_rvt nfin=7 $ the coarse line's buffer
Nm10n m10 t9 vss vss nmos_rvt nfin=7 $ the coarse line's buffer
Nt10p t10 m10 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt10n t10 m10 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nendp tend t10 vdd vdd pmos_rvt nfin=7 $ loads the last tap like the others
Nendn tend t10 vss vss nmos_rvt nfin=7 $ loads the last tap like the others

* SAMPLING FLOPS
* Flop inverters and an inverter standing for the coarse line's three mux gates give
* each tap the coarse line's load, so both lines have the same stage.
Nid1p di1 m1 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid1n di1 m1 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib1p dbi1 t1 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib1n dbi1 t1 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg1p dg1 t1 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg1n dg1 t1 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Nid2p di2 m2 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid2n di2 m2 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib2p dbi2 t2 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib2n dbi2 t2 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg2p dg2 t2 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg2n dg2 t2 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Nid3p di3 m3 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid3n di3 m3 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib3p dbi3 t3 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib3n dbi3 t3 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg3p dg3 t3 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg3n dg3 t3 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Nid4p di4 m4 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid4n di4 m4 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib4p dbi4 t4 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib4n dbi4 t4 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg4p dg4 t4 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg4n dg4 t4 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Nid5p di5 m5 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid5n di5 m5 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib5p dbi5 t5 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib5n dbi5 t5 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg5p dg5 t5 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg5n dg5 t5 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Nid6p di6 m6 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid6n di6 m6 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib6p dbi6 t6 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib6n dbi6 t6 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg6p dg6 t6 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg6n dg6 t6 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Nid7p di7 m7 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid7n di7 m7 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib7p dbi7 t7 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib7n dbi7 t7 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg7p dg7 t7 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg7n dg7 t7 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Nid8p di8 m8 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid8n di8 m8 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib8p dbi8 t8 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib8n dbi8 t8 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg8p dg8 t8 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg8n dg8 t8 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Nid9p di9 m9 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid9n di9 m9 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib9p dbi9 t9 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib9n dbi9 t9 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg9p dg9 t9 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg9n dg9 t9 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Nid10p di10 m10 vdd vdd pmos_rvt nfin=2 $ as in the coarse line
Nid10n di10 m10 vss vss nmos_rvt nfin=2 $ as in the coarse line
Nib10p dbi10 t10 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib10n dbi10 t10 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Ndg10p dg10 t10 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg10n dg10 t10 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Xf0 vdd vss clk di1 dbi1 q0 sa_flop
Xf1 vdd vss clk di2 dbi2 q1 sa_flop
Xf2 vdd vss clk di3 dbi3 q2 sa_flop
Xf3 vdd vss clk di4 dbi4 q3 sa_flop
Xf4 vdd vss clk di5 dbi5 q4 sa_flop
Xf5 vdd vss clk di6 dbi6 q5 sa_flop
Xf6 vdd vss clk di7 dbi7 q6 sa_flop
Xf7 vdd vss clk di8 dbi8 q7 sa_flop
Xf8 vdd vss clk di9 dbi9 q8 sa_flop
Xf9 vdd vss clk di10 dbi10 q9 sa_flop

* STOP PATH AND FLOP CLOCK
Nmsinp smi stop vdd vdd pmos_rvt nfin=7 $ same input buffer as the start side
Nmsinn smi stop vss vss nmos_rvt nfin=7 $ same input buffer as the start side
Ntsinp s0 smi vdd vdd pmos_rvt nfin=7 $ same input buffer as the start side
Ntsinn s0 smi vss vss nmos_rvt nfin=7 $ same input buffer as the start side
Nckap cka s0 vdd vdd pmos_rvt nfin=4 $ places the first threshold half a step in
Nckan cka s0 vss vss nmos_rvt nfin=3 $ places the first threshold half a step in
Nckp clk cka vdd vdd pmos_rvt nfin=20 $ 10 flop clocks
Nckn clk cka vss vss nmos_rvt nfin=17 $ 10 flop clocks

* WIRE LOADS
Cwmi mi vss {cwire*cspread}
Cwe0 e0 vss {cwire*cspread}
Cwem1 em1 vss {cwire*cspread}
Cwe1 e1 vss {cwire*cspread}
Cwem2 em2 vss {cwire*cspread}
Cwe2 e2 vss {cwire*cspread}
Cwem3 em3 vss {cwire*cspread}
Cwe3 e3 vss {cwire*cspread}
Cwem4 em4 vss {cwire*cspread}
Cwe4 e4 vss {cwire*cspread}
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
Cwtend tend vss {cwire*cspread}
Cwdg1 dg1 vss {cwire*cspread}
Cwdi1 di1 vss {cwire*cspread}
Cwdbi1 dbi1 vss {cwire*cspread}
Cwdg2 dg2 vss {cwire*cspread}
Cwdi2 di2 vss {cwire*cspread}
Cwdbi2 dbi2 vss {cwire*cspread}
Cwdg3 dg3 vss {cwire*cspread}
Cwdi3 di3 vss {cwire*cspread}
Cwdbi3 dbi3 vss {cwire*cspread}
Cwdg4 dg4 vss {cwire*cspread}
Cwdi4 di4 vss {cwire*cspread}
Cwdbi4 dbi4 vss {cwire*cspread}
Cwdg5 dg5 vss {cwire*cspread}
Cwdi5 di5 vss {cwire*cspread}
Cwdbi5 dbi5 vss {cwire*cspread}
Cwdg6 dg6 vss {cwire*cspread}
Cwdi6 di6 vss {cwire*cspread}
Cwdbi6 dbi6 vss {cwire*cspread}
Cwdg7 dg7 vss {cwire*cspread}
Cwdi7 di7 vss {cwire*cspread}
Cwdbi7 dbi7 vss {cwire*cspread}
Cwdg8 dg8 vss {cwire*cspread}
Cwdi8 di8 vss {cwire*cspread}
Cwdbi8 dbi8 vss {cwire*cspread}
Cwdg9 dg9 vss {cwire*cspread}
Cwdi9 di9 vss {cwire*cspread}
Cwdbi9 dbi9 vss {cwire*cspread}
Cwdg10 dg10 vss {cwire*cspread}
Cwdi10 di10 vss {cwire*cspread}
Cwdbi10 dbi10 vss {cwire*cspread}
Cwsmi smi vss {cwire*cspread}
Cws0 s0 vss {cwire*cspread}
Cwcka cka vss {cwire*cspread}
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
.ends
