.subckt clk_driver vdd vss in out
* Fanout of about 2.5 per stage into 20 fF. Each p is sized about 1.2 times
* its n so rise and fall match, which holds the duty cycle through the chain.
Np1 a in vdd vdd pmos_rvt nfin=2 $ small load on the mux output gate
Nn1 a in vss vss nmos_rvt nfin=2 $ small load on the mux output gate
Np2 b a vdd vdd pmos_rvt nfin=6 $ taper 2.5
Nn2 b a vss vss nmos_rvt nfin=5 $ taper 2.5
Np3 c b vdd vdd pmos_rvt nfin=14 $ taper 2.5
Nn3 c b vss vss nmos_rvt nfin=12 $ taper 2.5
Np4 out c vdd vdd pmos_rvt nfin=34 $ 20 fF in about 10 ps
Nn4 out c vss vss nmos_rvt nfin=28 $ 20 fF in about 10 ps
Cwa a vss {cwire*cspread}
Cwb b vss {cwire*cspread}
Cwc c vss {cwire*cspread}
Cwout out vss {cwire*cspread}
.ends
