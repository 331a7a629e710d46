.subckt tdc_coarse vdd vss start stop cal q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 res_lead res_lag
* START LINE
Nmip mi start vdd vdd pmos_rvt nfin=7 $ same input buffer as the stop side
Nmin mi start vss vss nmos_rvt nfin=7 $ same input buffer as the stop side
Ntip t0 mi vdd vdd pmos_rvt nfin=7 $ same input buffer as the stop side
Ntin t0 mi vss vss nmos_rvt nfin=7 $ same input buffer as the stop side
Ct0 t0 vss {0.165f*cspread} $ with the 4 cal precharges, 7 fins of gate as before
Nm1p m1 t0 vdd vdd pmos_rvt nfin=7 $ line stage, 12 ps or less at slow
Nm1n m1 t0 vss vss nmos_rvt nfin=7 $ line stage, 12 ps or less at slow
Nt1p t1 m1 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt1n t1 m1 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm2p m2 t1 vdd vdd pmos_rvt nfin=7 $ line stage
Nm2n m2 t1 vss vss nmos_rvt nfin=7 $ line stage
Nt2p t2 m2 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt2n t2 m2 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm3p m3 t2 vdd vdd pmos_rvt nfin=7 $ line stage
Nm3n m3 t2 vss vss nmos_rvt nfin=7 $ line stage
Nt3p t3 m3 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt3n t3 m3 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm4p m4 t3 vdd vdd pmos_rvt nfin=7 $ line stage
Nm4n m4 t3 vss vss nmos_rvt nfin=7 $ line stage
Nt4p t4 m4 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt4n t4 m4 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm5p m5 t4 vdd vdd pmos_rvt nfin=7 $ line stage
Nm5n m5 t4 vss vss nmos_rvt nfin=7 $ line stage
Nt5p t5 m5 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt5n t5 m5 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm6p m6 t5 vdd vdd pmos_rvt nfin=7 $ line stage
Nm6n m6 t5 vss vss nmos_rvt nfin=7 $ line stage
Nt6p t6 m6 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt6n t6 m6 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm7p m7 t6 vdd vdd pmos_rvt nfin=7 $ line stage
Nm7n m7 t6 vss vss nmos_rvt nfin=7 $ line stage
Nt7p t7 m7 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt7n t7 m7 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm8p m8 t7 vdd vdd pmos_rvt nfin=7 $ line stage
Nm8n m8 t7 vss vss nmos_rvt nfin=7 $ line stage
Nt8p t8 m8 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt8n t8 m8 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm9p m9 t8 vdd vdd pmos_rvt nfin=7 $ line stage
Nm9n m9 t8 vss vss nmos_rvt nfin=7 $ line stage
Nt9p t9 m9 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt9n t9 m9 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm10p m10 t9 vdd vdd pmos_rvt nfin=7 $ line stage
Nm10n m10 t9 vss vss nmos_rvt nfin=7 $ line stage
Nt10p t10 m10 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt10n t10 m10 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm11p m11 t10 vdd vdd pmos_rvt nfin=7 $ line stage
Nm11n m11 t10 vss vss nmos_rvt nfin=7 $ line stage
Nt11p t11 m11 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt11n t11 m11 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm12p m12 t11 vdd vdd pmos_rvt nfin=7 $ line stage
Nm12n m12 t11 vss vss nmos_rvt nfin=7 $ line stage
Nt12p t12 m12 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt12n t12 m12 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm13p m13 t12 vdd vdd pmos_rvt nfin=7 $ line stage
Nm13n m13 t12 vss vss nmos_rvt nfin=7 $ line stage
Nt13p t13 m13 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt13n t13 m13 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm14p m14 t13 vdd vdd pmos_rvt nfin=7 $ line stage
Nm14n m14 t13 vss vss nmos_rvt nfin=7 $ line stage
Nt14p t14 m14 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt14n t14 m14 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm15p m15 t14 vdd vdd pmos_rvt nfin=7 $ line stage
Nm15n m15 t14 vss vss nmos_rvt nfin=7 $ line stage
Nt15p t15 m15 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt15n t15 m15 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm16p m16 t15 vdd vdd pmos_rvt nfin=7 $ line stage
Nm16n m16 t15 vss vss nmos_rvt nfin=7 $ line stage
Nt16p t16 m16 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt16n t16 m16 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm17p m17 t16 vdd vdd pmos_rvt nfin=7 $ line stage
Nm17n m17 t16 vss vss nmos_rvt nfin=7 $ line stage
Nt17p t17 m17 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt17n t17 m17 vss vss nmos_rvt nfin=7 $ second half of the line stage
Nm18p m18 t17 vdd vdd pmos_rvt nfin=7 $ line stage
Nm18n m18 t17 vss vss nmos_rvt nfin=7 $ line stage
Nt18p t18 m18 vdd vdd pmos_rvt nfin=7 $ second half of the line stage
Nt18n t18 m18 vss vss nmos_rvt nfin=7 $ second half of the line stage

* TAP LOADS
* Every tap carries a flop input, a lead branch and a cal branch or its dummy.
* Where one is missing it is stood in for by an n-type gate with drain and source
* on ground, 9 fins for a lead and cal branch, 2 fins for a flop input.
Nbt1 vss t1 vss vss nmos_rvt nfin=9 $ a 4-fin lead branch and a cal branch's gate with its branch node
Nbt2 vss t2 vss vss nmos_rvt nfin=9 $ a 4-fin lead branch and a cal branch's gate with its branch node
Nbt3 vss t3 vss vss nmos_rvt nfin=9 $ a 4-fin lead branch and a cal branch's gate with its branch node
Nbt4 vss t4 vss vss nmos_rvt nfin=9 $ a 4-fin lead branch and a cal branch's gate with its branch node
Nbt5 vss t5 vss vss nmos_rvt nfin=9 $ a 4-fin lead branch and a cal branch's gate with its branch node
Nft13 vss t13 vss vss nmos_rvt nfin=2 $ a flop input
Nft14 vss t14 vss vss nmos_rvt nfin=2 $ a flop input
Nft15 vss t15 vss vss nmos_rvt nfin=2 $ a flop input
Nft16 vss t16 vss vss nmos_rvt nfin=2 $ a flop input
Nft17 vss t17 vss vss nmos_rvt nfin=2 $ a flop input
Nfm13 vss m13 vss vss nmos_rvt nfin=2 $ a flop's other input
Nfm14 vss m14 vss vss nmos_rvt nfin=2 $ a flop's other input
Nfm15 vss m15 vss vss nmos_rvt nfin=2 $ a flop's other input
Nfm16 vss m16 vss vss nmos_rvt nfin=2 $ a flop's other input
Nfm17 vss m17 vss vss nmos_rvt nfin=2 $ a flop's other input
Nfm18 vss m18 vss vss nmos_rvt nfin=2 $ a flop's other input
* A capacitor in place of the next stage's input made the last stage 4 % slow at
* the slow corner and 4 % fast at the fast corner, so an inverter stands in for it.
Nm19p m19 t18 vdd vdd pmos_rvt nfin=7 $ the next line stage's input
Nm19n m19 t18 vss vss nmos_rvt nfin=7 $ the next line stage's input

* SAMPLING FLOPS
* The flops sit on the line nodes without buffers. Their 2-fin inputs change load
* little when the clock fires, so the residue keeps the input's slope.
Xf0 vdd vss clk ckd t1 m1 q0 sa_flop_regen
Xf1 vdd vss clk ckd t2 m2 q1 sa_flop_regen
Xf2 vdd vss clk ckd t3 m3 q2 sa_flop_regen
Xf3 vdd vss clk ckd t4 m4 q3 sa_flop_regen
Xf4 vdd vss clk ckd t5 m5 q4 sa_flop_regen
Xf5 vdd vss clk ckd t6 m6 q5 sa_flop_regen
Xf6 vdd vss clk ckd t7 m7 q6 sa_flop_regen
Xf7 vdd vss clk ckd t8 m8 q7 sa_flop_regen
Xf8 vdd vss clk ckd t9 m9 q8 sa_flop_regen
Xf9 vdd vss clk ckd t10 m10 q9 sa_flop_regen
Xf10 vdd vss clk ckd t11 m11 q10 sa_flop_regen
Xf11 vdd vss clk ckd t12 m12 q11 sa_flop_regen

* STOP PATH AND FLOP CLOCK
Nsmip smi stop vdd vdd pmos_rvt nfin=7 $ same input buffer as the start side
Nsmin smi stop vss vss nmos_rvt nfin=7 $ same input buffer as the start side
Nsip s0 smi vdd vdd pmos_rvt nfin=7 $ same input buffer as the start side
Nsin s0 smi vss vss nmos_rvt nfin=7 $ same input buffer as the start side
Nsm1p sm1 s0 vdd vdd pmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
Nsm1n sm1 s0 vss vss nmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
Ns1p s1 sm1 vdd vdd pmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
Ns1n s1 sm1 vss vss nmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
Nsm2p sm2 s1 vdd vdd pmos_rvt nfin=4 $ narrow, with Nsm3 and Nsm4 puts the clock at the loaded line's code 6
Nsm2n sm2 s1 vss vss nmos_rvt nfin=4 $ narrow, with Nsm3 and Nsm4 puts the clock at the loaded line's code 6
Ns2p s2 sm2 vdd vdd pmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
Ns2n s2 sm2 vss vss nmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
Nsm3p sm3 s2 vdd vdd pmos_rvt nfin=4 $ narrow, see Nsm2
Nsm3n sm3 s2 vss vss nmos_rvt nfin=4 $ narrow, see Nsm2
Ns3p s3 sm3 vdd vdd pmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
Ns3n s3 sm3 vss vss nmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
Nsm4p sm4 s3 vdd vdd pmos_rvt nfin=3 $ narrow, see Nsm2
Nsm4n sm4 s3 vss vss nmos_rvt nfin=3 $ narrow, see Nsm2
Ns4p s4 sm4 vdd vdd pmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
Ns4n s4 sm4 vss vss nmos_rvt nfin=11 $ stop stage, wider than the line because it carries no taps
* The clock also rises with tap 18, so it stays high until the start line has
* fallen. The flops therefore hold their decision past the falling edge of the
* reference even when the stop is high for less than half a period.
Nckan cka s4 vss vss nmos_rvt nfin=14 $ sets the half stage of the stop delay
Nckhn cka t18 vss vss nmos_rvt nfin=2 $ clock from tap 18 when the stop is late
Nckap ckm s4 vdd vdd pmos_rvt nfin=7 $ releases the clock, not timed
Nckhp cka t18 ckm vdd pmos_rvt nfin=2 $ releases the clock, not timed
Nckp clk cka vdd vdd pmos_rvt nfin=10 $ 12 flop clocks of 6 fins
Nckn clk cka vss vss nmos_rvt nfin=10 $ 12 flop clocks of 6 fins
* The flop inputs collapse two inverters after the clock, once the flops' tails
* have discharged.
Nckbp ckb clk vdd vdd pmos_rvt nfin=4 $ small, so the clock is not slowed
Nckbn ckb clk vss vss nmos_rvt nfin=4 $ small, so the clock is not slowed
Nckdp ckd ckb vdd vdd pmos_rvt nfin=16 $ 24 collapse gates of 2 fins
Nckdn ckd ckb vss vss nmos_rvt nfin=3 $ releases the collapse, not timed

* DELAYED STOP FOR THE RESIDUE
Nlm1p lm1 clk vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm1n lm1 clk vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nl1p l1 lm1 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nl1n l1 lm1 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm2p lm2 l1 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm2n lm2 l1 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nl2p l2 lm2 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nl2n l2 lm2 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm3p lm3 l2 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm3n lm3 l2 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nl3p l3 lm3 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nl3n l3 lm3 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm4p lm4 l3 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm4n lm4 l3 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nl4p l4 lm4 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nl4n l4 lm4 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm5p lm5 l4 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm5n lm5 l4 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nl5p l5 lm5 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nl5n l5 lm5 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm6p lm6 l5 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm6n lm6 l5 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nl6p l6 lm6 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nl6n l6 lm6 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm7p lm7 l6 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm7n lm7 l6 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nl7p l7 lm7 vdd vdd pmos_rvt nfin=3 $ with Nl8 sets the residue zero
Nl7n l7 lm7 vss vss nmos_rvt nfin=3 $ with Nl8 sets the residue zero
Nlm8p lm8 l7 vdd vdd pmos_rvt nfin=7 $ residue delay stage, same as the line
Nlm8n lm8 l7 vss vss nmos_rvt nfin=7 $ residue delay stage, same as the line
Nl8p l8 lm8 vdd vdd pmos_rvt nfin=2 $ with Nl7 sets the residue zero
Nl8n l8 lm8 vss vss nmos_rvt nfin=2 $ with Nl7 sets the residue zero
Cl8 l8 vss {0.200f*cspread} $ next-stage load

* EDGE DETECTOR
* h(k) = q(k-1) and not q(k). A p-device passes q(k-1) while q(k) is low, so h is
* high only at the thermometer edge. Where both are low h rests near the p threshold,
* which keeps that branch's select off for the few picoseconds of an edge.
* h0 also waits for the delayed stop, because q0 reads low until flop 0 decides
* and tap 6 can be high by then.
Nh0n h0 q0 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh0a h0 lm4 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh0p h0s lm4 vdd vdd pmos_rvt nfin=2 $ stacked pull-up, h0 rises within a stage
Nh0q h0 q0 h0s vdd pmos_rvt nfin=2 $ stacked pull-up, h0 rises within a stage
Nh1p h1 q1 q0 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh1n h1 q1 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh2p h2 q2 q1 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh2n h2 q2 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh3p h3 q3 q2 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh3n h3 q3 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh4p h4 q4 q3 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh4n h4 q4 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh5p h5 q5 q4 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh5n h5 q5 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh6p h6 q6 q5 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh6n h6 q6 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh7p h7 q7 q6 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh7n h7 q7 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh8p h8 q8 q7 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh8n h8 q8 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh9p h9 q9 q8 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh9n h9 q9 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh10p h10 q10 q9 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh10n h10 q10 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate
Nh11p h11 q11 q10 vdd pmos_rvt nfin=1 $ minimum, drives one select gate
Nh11n h11 q11 vss vss nmos_rvt nfin=1 $ minimum, drives one select gate

* LEAD MUX
* The select device sits on top and each branch node precharges while the line is
* low, so a select that glitches while the flops decide moves no charge.
Nldp ld clk vdd vdd pmos_rvt nfin=2 $ precharges within the low clock phase
Nls0 ld h0 lb0 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt0 lb0 t6 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp0 lb0 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls1 ld h1 lb1 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt1 lb1 t7 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp1 lb1 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls2 ld h2 lb2 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt2 lb2 t8 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp2 lb2 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls3 ld h3 lb3 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt3 lb3 t9 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp3 lb3 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls4 ld h4 lb4 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt4 lb4 t10 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp4 lb4 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls5 ld h5 lb5 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt5 lb5 t11 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp5 lb5 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls6 ld h6 lb6 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt6 lb6 t12 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp6 lb6 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls7 ld h7 lb7 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt7 lb7 t13 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp7 lb7 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls8 ld h8 lb8 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt8 lb8 t14 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp8 lb8 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls9 ld h9 lb9 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt9 lb9 t15 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp9 lb9 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls10 ld h10 lb10 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt10 lb10 t16 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp10 lb10 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls11 ld h11 lb11 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt11 lb11 t17 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp11 lb11 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nls12 ld q11 lb12 vss nmos_rvt nfin=2 $ one branch pulls the node in about a stage
Nlt12 lb12 t18 vss vss nmos_rvt nfin=4 $ 4 fins, so the two branches of a cal pair match under mismatch
Nlp12 lb12 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Nrlp res_lead ld vdd vdd pmos_rvt nfin=8 $ drives the amplifier input, 24 fins of each type
Nrln res_lead ld vss vss nmos_rvt nfin=6 $ drives the amplifier input, 24 fins of each type

* CAL SELECT
* With cal high the lag takes tap n+6 for even n and n+7 for odd n, zero and one
* stage of residue. Codes 2j-1 and 2j share tap 2j+6, and their two edge-detector
* outputs select it through parallel devices in the cal stack below.
* Only codes 3 to 10, the trim's tap pairs, have a cal branch. Any other code gives
* no lag edge in cal mode.

* LAG MUX
* The cal branches pull their own node lgc, footed on calb. With cal low calb is
* high, so no cal branch conducts and lgc stays precharged. A select on lg itself
* let the high-tap branch pull lg up against the residue lag.
Ncbp calb cal vdd vdd pmos_rvt nfin=2 $ static
Ncbn calb cal vss vss nmos_rvt nfin=12 $ foot of the selected cal branch: with the 3-fin selects the zero-stage reading is fine code 1 at every corner (9 fins read 1.5 to 2)
Nlgp lg clk vdd vdd pmos_rvt nfin=2 $ precharges like the lead node
Nlgs lg calb lgb vss nmos_rvt nfin=2 $ series select, sets the residue zero
Nlgt lgb l8 vss vss nmos_rvt nfin=2 $ with the select, sets the residue zero
Nlcp lgc clk vdd vdd pmos_rvt nfin=2 $ precharges like the lead node
Ncs2a lgc h3 cb2 vss nmos_rvt nfin=3 $ code 3, 3 fins so the cal path keeps pace with the lead (2 ran 2.15 ps slow)
Ncs2b lgc h4 cb2 vss nmos_rvt nfin=3 $ code 4, 3 fins so the cal path keeps pace with the lead (2 ran 2.15 ps slow)
Nct2 cb2 t10 calb vss nmos_rvt nfin=4 $ as a lead branch's tap device
Ncp2 cb2 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Ncs3a lgc h5 cb3 vss nmos_rvt nfin=3 $ code 5, 3 fins so the cal path keeps pace with the lead (2 ran 2.15 ps slow)
Ncs3b lgc h6 cb3 vss nmos_rvt nfin=3 $ code 6, 3 fins so the cal path keeps pace with the lead (2 ran 2.15 ps slow)
Nct3 cb3 t12 calb vss nmos_rvt nfin=4 $ as a lead branch's tap device
Ncp3 cb3 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Ncs4a lgc h7 cb4 vss nmos_rvt nfin=3 $ code 7, 3 fins so the cal path keeps pace with the lead (2 ran 2.15 ps slow)
Ncs4b lgc h8 cb4 vss nmos_rvt nfin=3 $ code 8, 3 fins so the cal path keeps pace with the lead (2 ran 2.15 ps slow)
Nct4 cb4 t14 calb vss nmos_rvt nfin=4 $ as a lead branch's tap device
Ncp4 cb4 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
Ncs5a lgc h9 cb5 vss nmos_rvt nfin=3 $ code 9, 3 fins so the cal path keeps pace with the lead (2 ran 2.15 ps slow)
Ncs5b lgc h10 cb5 vss nmos_rvt nfin=3 $ code 10, 3 fins so the cal path keeps pace with the lead (2 ran 2.15 ps slow)
Nct5 cb5 t16 calb vss nmos_rvt nfin=4 $ as a lead branch's tap device
Ncp5 cb5 t0 vdd vdd pmos_rvt nfin=1 $ precharges its branch node, minimum
* Taps without a cal branch carry the same tap device with drain and source on calb,
* so every tap sees the cal branch's gate load in both modes.
Nbt6 calb t6 calb vss nmos_rvt nfin=4 $ the cal branch's tap device, as biased with cal low
Nbt7 calb t7 calb vss nmos_rvt nfin=4 $ the cal branch's tap device, as biased with cal low
Nbt8 calb t8 calb vss nmos_rvt nfin=4 $ the cal branch's tap device, as biased with cal low
Nbt9 calb t9 calb vss nmos_rvt nfin=4 $ the cal branch's tap device, as biased with cal low
Nbt11 calb t11 calb vss nmos_rvt nfin=4 $ the cal branch's tap device, as biased with cal low
Nbt13 calb t13 calb vss nmos_rvt nfin=4 $ the cal branch's tap device, as biased with cal low
Nbt15 calb t15 calb vss nmos_rvt nfin=4 $ the cal branch's tap device, as biased with cal low
Nbt17 calb t17 calb vss nmos_rvt nfin=4 $ the cal branch's tap device, as biased with cal low
Ct18 t18 vss {0.05f*cspread} $ trims the last stage to the others
Nrgp res_lag lg vdd vdd pmos_rvt nfin=8 $ drives the amplifier input, as the lead side
Nrgn res_lag lg rgn vss nmos_rvt nfin=6 $ falls between conversions, not timed
Nrcp res_lag lgc vdd vdd pmos_rvt nfin=8 $ drives the amplifier input in cal mode
Nrcn rgn lgc vss vss nmos_rvt nfin=6 $ falls between conversions, not timed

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
Cwckm ckm vss {cwire*cspread}
Cwcka cka vss {cwire*cspread}
Cwclk clk vss {cwire*cspread}
Cwckb ckb vss {cwire*cspread}
Cwckd ckd vss {cwire*cspread}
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
Cwh0 h0 vss {cwire*cspread}
Cwh0s h0s vss {cwire*cspread}
Cwh1 h1 vss {cwire*cspread}
Cwh2 h2 vss {cwire*cspread}
Cwh3 h3 vss {cwire*cspread}
Cwh4 h4 vss {cwire*cspread}
Cwh5 h5 vss {cwire*cspread}
Cwh6 h6 vss {cwire*cspread}
Cwh7 h7 vss {cwire*cspread}
Cwh8 h8 vss {cwire*cspread}
Cwh9 h9 vss {cwire*cspread}
Cwh10 h10 vss {cwire*cspread}
Cwh11 h11 vss {cwire*cspread}
Cwlb0 lb0 vss {cwire*cspread}
Cwlb1 lb1 vss {cwire*cspread}
Cwlb2 lb2 vss {cwire*cspread}
Cwlb3 lb3 vss {cwire*cspread}
Cwlb4 lb4 vss {cwire*cspread}
Cwlb5 lb5 vss {cwire*cspread}
Cwlb6 lb6 vss {cwire*cspread}
Cwlb7 lb7 vss {cwire*cspread}
Cwlb8 lb8 vss {cwire*cspread}
Cwlb9 lb9 vss {cwire*cspread}
Cwlb10 lb10 vss {cwire*cspread}
Cwlb11 lb11 vss {cwire*cspread}
Cwlb12 lb12 vss {cwire*cspread}
Cwld ld vss {cwire*cspread}
Cwcb2 cb2 vss {cwire*cspread}
Cwcb3 cb3 vss {cwire*cspread}
Cwcb4 cb4 vss {cwire*cspread}
Cwcb5 cb5 vss {cwire*cspread}
Cwlg lg vss {cwire*cspread}
Cwlgc lgc vss {cwire*cspread}
Cwrgn rgn vss {cwire*cspread}
Cwcalb calb vss {cwire*cspread}
Cwlgb lgb vss {cwire*cspread}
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
