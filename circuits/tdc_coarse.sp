.subckt tdc_coarse vdd vss start stop cal q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 res_lead res_lag
* START LINE
Nminp mi start vdd vdd pmos_rvt nfin=7 $ same input buffer as the stop side
Nminn mi start vss vss nmos_rvt nfin=7 $ same input buffer as the stop side
Ntinp t0 mi vdd vdd pmos_rvt nfin=7 $ same as the line stages
Ntinn t0 mi vss vss nmos_rvt nfin=7 $ same as the line stages
Nm1p m1 t0 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm1n m1 t0 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt1p t1 m1 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt1n t1 m1 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm2p m2 t1 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm2n m2 t1 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt2p t2 m2 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt2n t2 m2 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm3p m3 t2 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm3n m3 t2 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt3p t3 m3 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt3n t3 m3 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm4p m4 t3 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm4n m4 t3 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt4p t4 m4 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt4n t4 m4 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm5p m5 t4 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm5n m5 t4 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt5p t5 m5 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt5n t5 m5 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm6p m6 t5 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm6n m6 t5 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt6p t6 m6 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt6n t6 m6 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm7p m7 t6 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm7n m7 t6 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt7p t7 m7 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt7n t7 m7 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm8p m8 t7 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm8n m8 t7 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt8p t8 m8 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt8n t8 m8 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm9p m9 t8 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm9n m9 t8 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt9p t9 m9 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt9n t9 m9 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm10p m10 t9 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm10n m10 t9 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt10p t10 m10 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt10n t10 m10 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm11p m11 t10 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm11n m11 t10 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt11p t11 m11 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt11n t11 m11 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm12p m12 t11 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm12n m12 t11 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt12p t12 m12 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt12n t12 m12 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm13p m13 t12 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm13n m13 t12 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt13p t13 m13 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt13n t13 m13 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm14p m14 t13 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm14n m14 t13 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt14p t14 m14 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt14n t14 m14 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm15p m15 t14 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm15n m15 t14 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt15p t15 m15 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt15n t15 m15 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm16p m16 t15 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm16n m16 t15 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt16p t16 m16 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt16n t16 m16 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm17p m17 t16 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm17n m17 t16 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt17p t17 m17 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt17n t17 m17 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm18p m18 t17 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm18n m18 t17 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt18p t18 m18 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt18n t18 m18 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage
Nm19p m19 t18 vdd vdd pmos_rvt nfin=7 $ stage under 14 ps at slow
Nm19n m19 t18 vss vss nmos_rvt nfin=7 $ stage under 14 ps at slow
Nt19p t19 m19 vdd vdd pmos_rvt nfin=7 $ second half of the 7-fin line stage
Nt19n t19 m19 vss vss nmos_rvt nfin=7 $ second half of the 7-fin line stage

Nendp tend t19 vdd vdd pmos_rvt nfin=7 $ loads the last tap like the others
Nendn tend t19 vss vss nmos_rvt nfin=7 $ loads the last tap like the others

* SAMPLING FLOPS
* Each tap reaches its flop through an inverter, so the line does not see the
* flop's input load change when the clock fires. Without them the stages
* after the decided tap slow by about a tenth of a stage and the residue grows
* faster than the input. Taps 13 to 19 carry the same inverters as dummies.
Nid1p di1 m1 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid1n di1 m1 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib1p dbi1 t1 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib1n dbi1 t1 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid2p di2 m2 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid2n di2 m2 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib2p dbi2 t2 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib2n dbi2 t2 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid3p di3 m3 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid3n di3 m3 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib3p dbi3 t3 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib3n dbi3 t3 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid4p di4 m4 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid4n di4 m4 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib4p dbi4 t4 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib4n dbi4 t4 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid5p di5 m5 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid5n di5 m5 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib5p dbi5 t5 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib5n dbi5 t5 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid6p di6 m6 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid6n di6 m6 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib6p dbi6 t6 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib6n dbi6 t6 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid7p di7 m7 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid7n di7 m7 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib7p dbi7 t7 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib7n dbi7 t7 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid8p di8 m8 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid8n di8 m8 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib8p dbi8 t8 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib8n dbi8 t8 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid9p di9 m9 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid9n di9 m9 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib9p dbi9 t9 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib9n dbi9 t9 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid10p di10 m10 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid10n di10 m10 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib10p dbi10 t10 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib10n dbi10 t10 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid11p di11 m11 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid11n di11 m11 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib11p dbi11 t11 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib11n dbi11 t11 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid12p di12 m12 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid12n di12 m12 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib12p dbi12 t12 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib12n dbi12 t12 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid13p di13 m13 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid13n di13 m13 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib13p dbi13 t13 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib13n dbi13 t13 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid14p di14 m14 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid14n di14 m14 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib14p dbi14 t14 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib14n dbi14 t14 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid15p di15 m15 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid15n di15 m15 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib15p dbi15 t15 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib15n dbi15 t15 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid16p di16 m16 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid16n di16 m16 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib16p dbi16 t16 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib16n dbi16 t16 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid17p di17 m17 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid17n di17 m17 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib17p dbi17 t17 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib17n dbi17 t17 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid18p di18 m18 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid18n di18 m18 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib18p dbi18 t18 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib18n dbi18 t18 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nid19p di19 m19 vdd vdd pmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nid19n di19 m19 vss vss nmos_rvt nfin=2 $ small load on the line, sharp edge at the flop
Nib19p dbi19 t19 vdd vdd pmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
Nib19n dbi19 t19 vss vss nmos_rvt nfin=2 $ tap-to-flop inverter, small load on the line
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
Xf10 vdd vss clk di11 dbi11 q10 sa_flop
Xf11 vdd vss clk di12 dbi12 q11 sa_flop

* STOP PATH AND FLOP CLOCK
Nmsinp smi stop vdd vdd pmos_rvt nfin=7 $ same input buffer as the start side
Nmsinn smi stop vss vss nmos_rvt nfin=7 $ same input buffer as the start side
Ntsinp s0 smi vdd vdd pmos_rvt nfin=7 $ same input buffer as the start side
Ntsinn s0 smi vss vss nmos_rvt nfin=7 $ same input buffer as the start side
Nms1p sm1 s0 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nms1n sm1 s0 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nts1p s1 sm1 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nts1n s1 sm1 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nms2p sm2 s1 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nms2n sm2 s1 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nts2p s2 sm2 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nts2n s2 sm2 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nms3p sm3 s2 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nms3n sm3 s2 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nts3p s3 sm3 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nts3n s3 sm3 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nms4p sm4 s3 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nms4n sm4 s3 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nts4p s4 sm4 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nts4n s4 sm4 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nms5p sm5 s4 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nms5n sm5 s4 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nts5p s5 sm5 vdd vdd pmos_rvt nfin=7 $ stop stage matches the start line stage
Nts5n s5 sm5 vss vss nmos_rvt nfin=7 $ stop stage matches the start line stage
Nckap cka s5 vdd vdd pmos_rvt nfin=3 $ sets the half stage
Nckan cka s5 vss vss nmos_rvt nfin=2 $ sets the half stage
Nckp clk cka vdd vdd pmos_rvt nfin=24 $ 12 flop clocks
Nckn clk cka vss vss nmos_rvt nfin=20 $ 12 flop clocks

* DELAYED STOP FOR THE RESIDUE
Nml1p lm1 clk vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml1n lm1 clk vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl1p l1 lm1 vdd vdd pmos_rvt nfin=7 $ residue offset
Ntl1n l1 lm1 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nml2p lm2 l1 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml2n lm2 l1 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl2p l2 lm2 vdd vdd pmos_rvt nfin=7 $ residue offset
Ntl2n l2 lm2 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nml3p lm3 l2 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml3n lm3 l2 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl3p l3 lm3 vdd vdd pmos_rvt nfin=7 $ residue offset
Ntl3n l3 lm3 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nml4p lm4 l3 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml4n lm4 l3 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl4p l4 lm4 vdd vdd pmos_rvt nfin=7 $ residue offset
Ntl4n l4 lm4 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nml5p lm5 l4 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml5n lm5 l4 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl5p l5 lm5 vdd vdd pmos_rvt nfin=7 $ residue offset
Ntl5n l5 lm5 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nml6p lm6 l5 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml6n lm6 l5 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl6p l6 lm6 vdd vdd pmos_rvt nfin=7 $ residue offset
Ntl6n l6 lm6 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nml7p lm7 l6 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml7n lm7 l6 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl7p l7 lm7 vdd vdd pmos_rvt nfin=7 $ residue offset
Ntl7n l7 lm7 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nml8p lm8 l7 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml8n lm8 l7 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl8p l8 lm8 vdd vdd pmos_rvt nfin=7 $ residue offset
Ntl8n l8 lm8 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nml9p lm9 l8 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml9n lm9 l8 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl9p l9 lm9 vdd vdd pmos_rvt nfin=7 $ residue offset
Ntl9n l9 lm9 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nml10p lm10 l9 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nml10n lm10 l9 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Ntl10p l10 lm10 vdd vdd pmos_rvt nfin=3 $ residue offset
Ntl10n l10 lm10 vss vss nmos_rvt nfin=3 $ residue offset

* EDGE DETECTOR
Nqbp0 qb0 q0 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn0 qb0 q0 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp1 qb1 q1 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn1 qb1 q1 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp2 qb2 q2 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn2 qb2 q2 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp3 qb3 q3 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn3 qb3 q3 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp4 qb4 q4 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn4 qb4 q4 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp5 qb5 q5 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn5 qb5 q5 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp6 qb6 q6 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn6 qb6 q6 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp7 qb7 q7 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn7 qb7 q7 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp8 qb8 q8 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn8 qb8 q8 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp9 qb9 q9 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn9 qb9 q9 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp10 qb10 q10 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn10 qb10 q10 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbp11 qb11 q11 vdd vdd pmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nqbn11 qb11 q11 vss vss nmos_rvt nfin=1 $ inverts the flop output for the one-hot gate, minimum
Nhp0a hs0 vss vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp0b h0 q0 hs0 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn0a h0 vss vss vss nmos_rvt nfin=1 $ held off, so tap 0 carries the same gate as the others
Nhn0b h0 q0 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp1a hs1 qb0 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp1b h1 q1 hs1 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn1a h1 qb0 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn1b h1 q1 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp2a hs2 qb1 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp2b h2 q2 hs2 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn2a h2 qb1 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn2b h2 q2 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp3a hs3 qb2 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp3b h3 q3 hs3 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn3a h3 qb2 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn3b h3 q3 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp4a hs4 qb3 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp4b h4 q4 hs4 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn4a h4 qb3 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn4b h4 q4 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp5a hs5 qb4 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp5b h5 q5 hs5 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn5a h5 qb4 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn5b h5 q5 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp6a hs6 qb5 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp6b h6 q6 hs6 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn6a h6 qb5 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn6b h6 q6 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp7a hs7 qb6 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp7b h7 q7 hs7 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn7a h7 qb6 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn7b h7 q7 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp8a hs8 qb7 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp8b h8 q8 hs8 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn8a h8 qb7 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn8b h8 q8 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp9a hs9 qb8 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp9b h9 q9 hs9 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn9a h9 qb8 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn9b h9 q9 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp10a hs10 qb9 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp10b h10 q10 hs10 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn10a h10 qb9 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn10b h10 q10 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp11a hs11 qb10 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp11b h11 q11 hs11 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn11a h11 qb10 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn11b h11 q11 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhp12a hs12 qb11 vdd vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhp12b h12 vss hs12 vdd pmos_rvt nfin=2 $ stacked pull-up sized for h to rise within a stage
Nhn12a h12 qb11 vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum
Nhn12b h12 vss vss vss nmos_rvt nfin=1 $ pull-down of the one-hot gate, minimum

* LEAD MUX
* Taps run 7 stages ahead of the decided tap, not 6, because with 6 a flop near its
* threshold raised h after the tap and delayed the lead edge by up to 1 ps.
* Branch nodes precharge while the line is low, not on clk, so a tap sees the same
* load before and after the clock and the edge sees the same charge whatever the
* previous selection was.
Nldp ld clk vdd vdd pmos_rvt nfin=2 $ precharges the lead node within the low clock phase
Nlh0 ld h0 lds0 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt0 lds0 t7 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp0 lds0 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh1 ld h1 lds1 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt1 lds1 t8 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp1 lds1 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh2 ld h2 lds2 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt2 lds2 t9 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp2 lds2 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh3 ld h3 lds3 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt3 lds3 t10 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp3 lds3 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh4 ld h4 lds4 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt4 lds4 t11 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp4 lds4 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh5 ld h5 lds5 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt5 lds5 t12 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp5 lds5 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh6 ld h6 lds6 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt6 lds6 t13 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp6 lds6 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh7 ld h7 lds7 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt7 lds7 t14 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp7 lds7 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh8 ld h8 lds8 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt8 lds8 t15 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp8 lds8 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh9 ld h9 lds9 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt9 lds9 t16 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp9 lds9 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh10 ld h10 lds10 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt10 lds10 t17 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp10 lds10 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh11 ld h11 lds11 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt11 lds11 t18 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp11 lds11 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nlh12 ld h12 lds12 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt12 lds12 t19 vss vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlp12 lds12 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nldd ld vss ldd vss nmos_rvt nfin=2 $ matches the lag node's extra branch
Nldq ldd vss vss vss nmos_rvt nfin=2 $ matches the lag node's extra branch
Nldr ldd t0 vdd vdd pmos_rvt nfin=1 $ precharges the extra branch, minimum
Nrlp res_lead ld vdd vdd pmos_rvt nfin=4 $ drives the amplifier input
Nrln res_lead ld vss vss nmos_rvt nfin=3 $ drives the amplifier input

* LAG MUX
* With cal high the lag takes a line tap instead of the delayed stop. Branch n
* takes tap n+8 for odd n (one-stage residue) and tap n+7 for even n (zero-stage
* residue), so both readings pass through the same mux, amplifier and fine line.
Ncbp calb cal vdd vdd pmos_rvt nfin=1 $ static cal inverter, minimum
Ncbn calb cal vss vss nmos_rvt nfin=1 $ static cal inverter, minimum
Nlgp lg clk vdd vdd pmos_rvt nfin=2 $ precharges the lag node like the lead node
Nlc lg calb lgs vss nmos_rvt nfin=2 $ series select like a lead branch
Nls lgs l10 vss vss nmos_rvt nfin=2 $ delayed stop branch like a lead branch
Nlsp lgs t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Ncal lg cal calnode vss nmos_rvt nfin=4 $ shared by 13 branches, so wider
Nch0 calnode h0 cts0 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct0 cts0 t7 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp0 cts0 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch1 calnode h1 cts1 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct1 cts1 t9 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp1 cts1 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch2 calnode h2 cts2 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct2 cts2 t9 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp2 cts2 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch3 calnode h3 cts3 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct3 cts3 t11 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp3 cts3 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch4 calnode h4 cts4 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct4 cts4 t11 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp4 cts4 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch5 calnode h5 cts5 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct5 cts5 t13 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp5 cts5 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch6 calnode h6 cts6 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct6 cts6 t13 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp6 cts6 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch7 calnode h7 cts7 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct7 cts7 t15 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp7 cts7 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch8 calnode h8 cts8 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct8 cts8 t15 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp8 cts8 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch9 calnode h9 cts9 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct9 cts9 t17 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp9 cts9 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch10 calnode h10 cts10 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct10 cts10 t17 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp10 cts10 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch11 calnode h11 cts11 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct11 cts11 t19 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp11 cts11 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nch12 calnode h12 cts12 vss nmos_rvt nfin=2 $ cal branch like a lead branch
Nct12 cts12 t19 vss vss nmos_rvt nfin=2 $ cal branch like a lead branch
Ncp12 cts12 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nrgp res_lag lg vdd vdd pmos_rvt nfin=4 $ drives the amplifier input, as the lead side
Nrgn res_lag lg vss vss nmos_rvt nfin=3 $ drives the amplifier input, as the lead side

* DUMMY MUX GATES
* An inverter with as many fins stands for the mux gates a tap lacks, so all 19
* stages see the same load.
Ndg1p dg1 t1 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg1n dg1 t1 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg2p dg2 t2 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg2n dg2 t2 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg3p dg3 t3 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg3n dg3 t3 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg4p dg4 t4 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg4n dg4 t4 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg5p dg5 t5 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg5n dg5 t5 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg6p dg6 t6 vdd vdd pmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg6n dg6 t6 vss vss nmos_rvt nfin=3 $ dummy load equal to the mux gates a tap lacks
Ndg7p dg7 t7 vdd vdd pmos_rvt nfin=1 $ dummy load equal to the mux gates a tap lacks
Ndg7n dg7 t7 vss vss nmos_rvt nfin=1 $ dummy load equal to the mux gates a tap lacks
Ndg8p dg8 t8 vdd vdd pmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg8n dg8 t8 vss vss nmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg10p dg10 t10 vdd vdd pmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg10n dg10 t10 vss vss nmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg12p dg12 t12 vdd vdd pmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg12n dg12 t12 vss vss nmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg14p dg14 t14 vdd vdd pmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg14n dg14 t14 vss vss nmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg16p dg16 t16 vdd vdd pmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg16n dg16 t16 vss vss nmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg18p dg18 t18 vdd vdd pmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks
Ndg18n dg18 t18 vss vss nmos_rvt nfin=2 $ dummy load equal to the mux gates a tap lacks

* WIRE LOADS
Cwmi mi vss {cwire*cspread}
Cwt0 t0 vss {cwire*cspread}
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
Cwm12 m12 vss {cwire*cspread}
Cwt12 t12 vss {cwire*cspread}
Cwm13 m13 vss {cwire*cspread}
Cwt13 t13 vss {cwire*cspread}
Cwm14 m14 vss {cwire*cspread}
Cwt14 t14 vss {cwire*cspread}
Cwm15 m15 vss {cwire*cspread}
Cwt15 t15 vss {cwire*cspread}
Cwm16 m16 vss {cwire*cspread}
Cwt16 t16 vss {cwire*cspread}
Cwm17 m17 vss {cwire*cspread}
Cwt17 t17 vss {cwire*cspread}
Cwm18 m18 vss {cwire*cspread}
Cwt18 t18 vss {cwire*cspread}
Cwm19 m19 vss {cwire*cspread}
Cwt19 t19 vss {cwire*cspread}
Cwtend tend vss {cwire*cspread}
Cwdi1 di1 vss {cwire*cspread}
Cwdbi1 dbi1 vss {cwire*cspread}
Cwdi2 di2 vss {cwire*cspread}
Cwdbi2 dbi2 vss {cwire*cspread}
Cwdi3 di3 vss {cwire*cspread}
Cwdbi3 dbi3 vss {cwire*cspread}
Cwdi4 di4 vss {cwire*cspread}
Cwdbi4 dbi4 vss {cwire*cspread}
Cwdi5 di5 vss {cwire*cspread}
Cwdbi5 dbi5 vss {cwire*cspread}
Cwdi6 di6 vss {cwire*cspread}
Cwdbi6 dbi6 vss {cwire*cspread}
Cwdi7 di7 vss {cwire*cspread}
Cwdbi7 dbi7 vss {cwire*cspread}
Cwdi8 di8 vss {cwire*cspread}
Cwdbi8 dbi8 vss {cwire*cspread}
Cwdi9 di9 vss {cwire*cspread}
Cwdbi9 dbi9 vss {cwire*cspread}
Cwdi10 di10 vss {cwire*cspread}
Cwdbi10 dbi10 vss {cwire*cspread}
Cwdi11 di11 vss {cwire*cspread}
Cwdbi11 dbi11 vss {cwire*cspread}
Cwdi12 di12 vss {cwire*cspread}
Cwdbi12 dbi12 vss {cwire*cspread}
Cwdi13 di13 vss {cwire*cspread}
Cwdbi13 dbi13 vss {cwire*cspread}
Cwdi14 di14 vss {cwire*cspread}
Cwdbi14 dbi14 vss {cwire*cspread}
Cwdi15 di15 vss {cwire*cspread}
Cwdbi15 dbi15 vss {cwire*cspread}
Cwdi16 di16 vss {cwire*cspread}
Cwdbi16 dbi16 vss {cwire*cspread}
Cwdi17 di17 vss {cwire*cspread}
Cwdbi17 dbi17 vss {cwire*cspread}
Cwdi18 di18 vss {cwire*cspread}
Cwdbi18 dbi18 vss {cwire*cspread}
Cwdi19 di19 vss {cwire*cspread}
Cwdbi19 dbi19 vss {cwire*cspread}
Cwsmi smi vss {cwire*cspread}
Cws0 s0 vss {cwire*cspread}
Cwsm1 sm1 vss {cwire*cspread}
Cws1 s1 vss {cwire*cspread}
Cwsm2 sm2 vss {cwire*cspread}
Cws2 s2 vss {cwire*cspread}
Cwsm3 sm3 vss {cwire*cspread}
Cws3 s3 vss {cwire*cspread}
Cwsm4 sm4 vss {cwire*cspread}
Cws4 s4 vss {cwire*cspread}
Cwsm5 sm5 vss {cwire*cspread}
Cws5 s5 vss {cwire*cspread}
Cwcka cka vss {cwire*cspread}
Cwclk clk vss {cwire*cspread}
Cwlm1 lm1 vss {cwire*cspread}
Cwl1 l1 vss {cwire*cspread}
Cwlm2 lm2 vss {cwire*cspread}
Cwl2 l2 vss {cwire*cspread}
Cwlm3 lm3 vss {cwire*cspread}
Cwl3 l3 vss {cwire*cspread}
Cwlm4 lm4 vss {cwire*cspread}
Cwl4 l4 vss {cwire*cspread}
Cwlm5 lm5 vss {cwire*cspread}
Cwl5 l5 vss {cwire*cspread}
Cwlm6 lm6 vss {cwire*cspread}
Cwl6 l6 vss {cwire*cspread}
Cwlm7 lm7 vss {cwire*cspread}
Cwl7 l7 vss {cwire*cspread}
Cwlm8 lm8 vss {cwire*cspread}
Cwl8 l8 vss {cwire*cspread}
Cwlm9 lm9 vss {cwire*cspread}
Cwl9 l9 vss {cwire*cspread}
Cwlm10 lm10 vss {cwire*cspread}
Cwl10 l10 vss {cwire*cspread}
Cwqb0 qb0 vss {cwire*cspread}
Cwqb1 qb1 vss {cwire*cspread}
Cwqb2 qb2 vss {cwire*cspread}
Cwqb3 qb3 vss {cwire*cspread}
Cwqb4 qb4 vss {cwire*cspread}
Cwqb5 qb5 vss {cwire*cspread}
Cwqb6 qb6 vss {cwire*cspread}
Cwqb7 qb7 vss {cwire*cspread}
Cwqb8 qb8 vss {cwire*cspread}
Cwqb9 qb9 vss {cwire*cspread}
Cwqb10 qb10 vss {cwire*cspread}
Cwqb11 qb11 vss {cwire*cspread}
Cwhs0 hs0 vss {cwire*cspread}
Cwh0 h0 vss {cwire*cspread}
Cwhs1 hs1 vss {cwire*cspread}
Cwh1 h1 vss {cwire*cspread}
Cwhs2 hs2 vss {cwire*cspread}
Cwh2 h2 vss {cwire*cspread}
Cwhs3 hs3 vss {cwire*cspread}
Cwh3 h3 vss {cwire*cspread}
Cwhs4 hs4 vss {cwire*cspread}
Cwh4 h4 vss {cwire*cspread}
Cwhs5 hs5 vss {cwire*cspread}
Cwh5 h5 vss {cwire*cspread}
Cwhs6 hs6 vss {cwire*cspread}
Cwh6 h6 vss {cwire*cspread}
Cwhs7 hs7 vss {cwire*cspread}
Cwh7 h7 vss {cwire*cspread}
Cwhs8 hs8 vss {cwire*cspread}
Cwh8 h8 vss {cwire*cspread}
Cwhs9 hs9 vss {cwire*cspread}
Cwh9 h9 vss {cwire*cspread}
Cwhs10 hs10 vss {cwire*cspread}
Cwh10 h10 vss {cwire*cspread}
Cwhs11 hs11 vss {cwire*cspread}
Cwh11 h11 vss {cwire*cspread}
Cwhs12 hs12 vss {cwire*cspread}
Cwh12 h12 vss {cwire*cspread}
Cwlds0 lds0 vss {cwire*cspread}
Cwlds1 lds1 vss {cwire*cspread}
Cwlds2 lds2 vss {cwire*cspread}
Cwlds3 lds3 vss {cwire*cspread}
Cwlds4 lds4 vss {cwire*cspread}
Cwlds5 lds5 vss {cwire*cspread}
Cwlds6 lds6 vss {cwire*cspread}
Cwlds7 lds7 vss {cwire*cspread}
Cwlds8 lds8 vss {cwire*cspread}
Cwlds9 lds9 vss {cwire*cspread}
Cwlds10 lds10 vss {cwire*cspread}
Cwlds11 lds11 vss {cwire*cspread}
Cwlds12 lds12 vss {cwire*cspread}
Cwldd ldd vss {cwire*cspread}
Cwld ld vss {cwire*cspread}
Cwres_lead res_lead vss {cwire*cspread}
Cwcalb calb vss {cwire*cspread}
Cwlgs lgs vss {cwire*cspread}
Cwcts0 cts0 vss {cwire*cspread}
Cwcts1 cts1 vss {cwire*cspread}
Cwcts2 cts2 vss {cwire*cspread}
Cwcts3 cts3 vss {cwire*cspread}
Cwcts4 cts4 vss {cwire*cspread}
Cwcts5 cts5 vss {cwire*cspread}
Cwcts6 cts6 vss {cwire*cspread}
Cwcts7 cts7 vss {cwire*cspread}
Cwcts8 cts8 vss {cwire*cspread}
Cwcts9 cts9 vss {cwire*cspread}
Cwcts10 cts10 vss {cwire*cspread}
Cwcts11 cts11 vss {cwire*cspread}
Cwcts12 cts12 vss {cwire*cspread}
Cwcalnode calnode vss {cwire*cspread}
Cwlg lg vss {cwire*cspread}
Cwres_lag res_lag vss {cwire*cspread}
Cwdg1 dg1 vss {cwire*cspread}
Cwdg2 dg2 vss {cwire*cspread}
Cwdg3 dg3 vss {cwire*cspread}
Cwdg4 dg4 vss {cwire*cspread}
Cwdg5 dg5 vss {cwire*cspread}
Cwdg6 dg6 vss {cwire*cspread}
Cwdg7 dg7 vss {cwire*cspread}
Cwdg8 dg8 vss {cwire*cspread}
Cwdg10 dg10 vss {cwire*cspread}
Cwdg12 dg12 vss {cwire*cspread}
Cwdg14 dg14 vss {cwire*cspread}
Cwdg16 dg16 vss {cwire*cspread}
Cwdg18 dg18 vss {cwire*cspread}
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
Cwq11 q11 vss {cwire*cspread}
.ends
