.subckt sa_flop vdd vss clk d db q
* INPUT STAGE
Ntail tail clk vss vss nmos_rvt nfin=6 $ fast integration keeps the aperture short
Nind fd d tail vss nmos_rvt nfin=4 $ offset about 0.1 ps against the tap slew
Ninb fb db tail vss nmos_rvt nfin=4 $ matched to Nind
Nprd fd clk vdd vdd pmos_rvt nfin=2 $ recovers within the 2 ns low phase with margin
Nprb fb clk vdd vdd pmos_rvt nfin=2 $ matched to Nprd

* LATCH STAGE
Nckp clkb clk vdd vdd pmos_rvt nfin=2 $ latch tail turns on one gate after clk
Nckn clkb clk vss vss nmos_rvt nfin=3 $ latch tail turns on one gate after clk
Nltl ltail clkb vdd vdd pmos_rvt nfin=6 $ regeneration about 3.4 ps per e-fold at slow
Nlpd oned zero ltail vdd pmos_rvt nfin=3 $ cross-coupled pair, pull-up stronger than the reset device's share
Nlnd oned zero vss vss nmos_rvt nfin=2 $ cross-coupled pair, holds the decided side low
Nlpb zero oned ltail vdd pmos_rvt nfin=3 $ matched to Nlpd
Nlnb zero oned vss vss nmos_rvt nfin=2 $ matched to Nlnd
Nrsd oned fd vss vss nmos_rvt nfin=2 $ released first when d leads
Nrsb zero fb vss vss nmos_rvt nfin=2 $ matched to Nrsd

* OUTPUT LATCH
Nsetn qbn oned vss vss nmos_rvt nfin=4 $ overrides the 2-fin keeper
Nrstn qn zero vss vss nmos_rvt nfin=4 $ matched to Nsetn
Nkpd qn qbn vdd vdd pmos_rvt nfin=1 $ keeper, holds q between conversions
Nknd qn qbn vss vss nmos_rvt nfin=1 $ weak keeper, flipped by the 4-fin set and reset
Nkpb qbn qn vdd vdd pmos_rvt nfin=2 $ keeper, 2 fins so qbn rises like qn against the 1-fin n
Nknb qbn qn vss vss nmos_rvt nfin=1 $ weak keeper, flipped by the 4-fin set and reset
Nqp q qbn vdd vdd pmos_rvt nfin=2 $ drives the edge detector and the logic input
Nqn q qbn vss vss nmos_rvt nfin=2 $ drives the edge detector and the logic input

* WIRE LOADS
Cwtail tail vss {cwire*cspread}
Cwfd fd vss {cwire*cspread}
Cwfb fb vss {cwire*cspread}
Cwclkb clkb vss {cwire*cspread}
Cwltail ltail vss {cwire*cspread}
Cwoned oned vss {cwire*cspread}
Cwzero zero vss {cwire*cspread}
Cwqn qn vss {cwire*cspread}
Cwqbn qbn vss {cwire*cspread}
Cwq q vss {cwire*cspread}
.ends
