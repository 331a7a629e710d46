.subckt ref_buf vdd vss in out
* The pin side stays small so the pad source sees little load. The output
* stage drives the TDC start buffer, the mux reference input, the logic
* clock bridge and about 10 um of routing with edges near 10 ps.
Np1 mid in vdd vdd pmos_rvt nfin=2 $ light pin load
Nn1 mid in vss vss nmos_rvt nfin=2 $ light pin load
Np2 out mid vdd vdd pmos_rvt nfin=6 $ fanout of 3 from the first stage
Nn2 out mid vss vss nmos_rvt nfin=5 $ p fin weaker, so one fin fewer here
Cwmid mid vss {cwire*cspread}
Cwout out vss {cwire*cspread}
.ends
