.subckt sa_flop vdd vss clk d db q
* INPUT STAGE
Ntail tail clk vss vss nmos_rvt nfin=4 $ integrates in a few ps, little clock load
Nind fd d tail vss nmos_rvt nfin=2 $ sits on the line node, so kept small
Ninb fb db tail vss nmos_rvt nfin=2 $ matched to Nind
Nprd fd clk vdd vdd pmos_rvt nfin=1 $ recovers within the low clock phase
Nprb fb clk vdd vdd pmos_rvt nfin=1 $ matched to Nprd

* NOR LATCH
* Each side pulls up only once its own input node has fallen, so no clocked tail
* is needed, and the latch keeps its decision after the inputs move on.
* q reads low while the clock is low.
Nqt qs zero vdd vdd pmos_rvt nfin=3 $ stacked pull-up, so each side rises only after its input node falls
Nqf q fd qs vdd pmos_rvt nfin=3 $ stacked pull-up, so each side rises only after its input node falls
Nqr q fd vss vss nmos_rvt nfin=2 $ resets q while the clock is low
Nqz q zero vss vss nmos_rvt nfin=2 $ regeneration
Nzt zs q vdd vdd pmos_rvt nfin=3 $ matched to Nqt
Nzf zero fb zs vdd pmos_rvt nfin=3 $ matched to Nqf
Nzr zero fb vss vss nmos_rvt nfin=2 $ matched to Nqr
Nzq zero q vss vss nmos_rvt nfin=2 $ matched to Nqz

* WIRE LOADS
Cwtail tail vss {cwire*cspread}
Cwfd fd vss {cwire*cspread}
Cwfb fb vss {cwire*cspread}
Cwqs qs vss {cwire*cspread}
Cwzs zs vss {cwire*cspread}
Cwzero zero vss {cwire*cspread}
.ends
