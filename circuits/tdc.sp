.subckt tdc vdd vss start stop cal g3 g2 g1 g0 qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0
+ qf10 qf9 qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0
Xcoarse vdd vss start stop cal qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0 res_lead res_lag
+ tdc_coarse
Xamp vdd vss res_lead res_lag g3 g2 g1 g0 amp_lead amp_lag tda
Xfine vdd vss amp_lead amp_lag qf10 qf9 qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0 tdc_fine
.ends
