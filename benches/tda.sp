* tda testbench circuit, included by benches/tda.py after the corner files

* trtol=1 keeps a 14 ps step from straddling the output inverter's snap at the end
* of a slow unit-cell ramp. With the default of 7 the run stopped there with
* 'timestep too small', at chgtol=1e-17 and at 1e-18 alike.
.options method=trap chgtol=1e-17 trtol=1

vsupply vdd 0 {vdd}
vground vss 0 0

* GAIN CODE
* the logic's word arrives through 1 k and a code inverter, as in the core
rword0 word_source0 word0 1k
rword1 word_source1 word1 1k
rword2 word_source2 word2 1k
rword3 word_source3 word3 1k
xword0 vdd vss word0 g0 code_inv
xword1 vdd vss word1 g1 code_inv
xword2 vdd vss word2 g2 code_inv
xword3 vdd vss word3 g3 code_inv
Cwword0 word0 vss {cwire*cspread}
Cwword1 word1 vss {cwire*cspread}
Cwword2 word2 vss {cwire*cspread}
Cwword3 word3 vss {cwire*cspread}

* RESIDUE BUFFERS
* as the coarse line's multiplexer output
Nb1leadp mid_lead source_lead vdd vdd pmos_rvt nfin=2
Nb1leadn mid_lead source_lead vss vss nmos_rvt nfin=2
Nb2leadp in_lead mid_lead vdd vdd pmos_rvt nfin=4
Nb2leadn in_lead mid_lead vss vss nmos_rvt nfin=3
Nb1lagp mid_lag source_lag vdd vdd pmos_rvt nfin=2
Nb1lagn mid_lag source_lag vss vss nmos_rvt nfin=2
Nb2lagp in_lag mid_lag vdd vdd pmos_rvt nfin=4
Nb2lagn in_lag mid_lag vss vss nmos_rvt nfin=3
Cwmid_lead mid_lead vss {cwire*cspread}
Cwin_lead in_lead vss {cwire*cspread}
Cwmid_lag mid_lag vss {cwire*cspread}
Cwin_lag in_lag vss {cwire*cspread}

xtda vdd vss in_lead in_lag g3 g2 g1 g0 out_lead out_lag tda

* NEXT STAGE
* fine line buffer input and a flop clock on each output
Nlleadp load_lead out_lead vdd vdd pmos_rvt nfin=3
Nlleadn load_lead out_lead vss vss nmos_rvt nfin=3
Nllagp load_lag out_lag vdd vdd pmos_rvt nfin=3
Nllagn load_lag out_lag vss vss nmos_rvt nfin=3
Cclock_lead out_lead vss {0.5f*cspread}
Cclock_lag out_lag vss {0.5f*cspread}
Cwload_lead load_lead vss {cwire*cspread}
Cwload_lag load_lag vss {cwire*cspread}
