.subckt sa_flop_regen vdd vss clk ckd d db q
* INPUT STAGE
Ntail tail clk vss vss nmos_rvt nfin=4 $ integrates in a few ps, little clock load
Nind fd d tail vss nmos_rvt nfin=2 $ sits on the line node, so kept small
Ninb fb db tail vss nmos_rvt nfin=2 $ matched to Nind
Nprd fd clk vdd vdd pmos_rvt nfin=1 $ recovers within the low clock phase
Nprb fb clk vdd vdd pmos_rvt nfin=1 $ matched to Nprd

* INPUT COLLAPSE
* Both input nodes are pulled low about a stage after the clock. Near threshold
* they would otherwise hang part way down while the line moves on, and the latch
* would wait for the line. With both low the latch is a plain cross-coupled pair.
Ncd fd ckd vss vss nmos_rvt nfin=2 $ equal on both sides, so the latch keeps its imbalance
Ncb fb ckd vss vss nmos_rvt nfin=2 $ matched to Ncd

* NOR LATCH
* Each side pulls up only once its own input node has fallen, so no clocked tail
* is needed, and the latch keeps its decision after the inputs move on.
* q reads low while the clock is low.
* The latch regenerates near mid-supply, where rvt devices have little overdrive
* and took about 20 ps longer to decide at typical, so it uses slvt devices.
* At a coarse boundary tap n+6 fires 51 ps (typical) and 70 ps (slow) after the
* clock. Within 2 fs of threshold q settled up to 55 ps (typical) and 74 ps (slow)
* after the clock, and one typical lead left 3.6 ps late. From 5 fs out q settled
* within 43 and 66 ps and the lead left at most 0.15 ps late.
Nqt qs zero vdd vdd pmos_slvt nfin=6 $ regeneration
Nqf q fd qs vdd pmos_slvt nfin=6 $ stacked pull-up, so each side rises only after its input node falls
Nqr q fd vss vss nmos_slvt nfin=2 $ resets q while the clock is low
Nqz q zero vss vss nmos_slvt nfin=4 $ regeneration, q carries the edge detector and output load
Nzt zs q vdd vdd pmos_slvt nfin=6 $ matched to Nqt
Nzf zero fb zs vdd pmos_slvt nfin=6 $ matched to Nqf
Nzr zero fb vss vss nmos_slvt nfin=2 $ matched to Nqr
Nzq zero q vss vss nmos_slvt nfin=4 $ matched to Nqz

* WIRE LOADS
Cwtail tail vss {cwire*cspread}
Cwfd fd vss {cwire*cspread}
Cwfb fb vss {cwire*cspread}
Cwqs qs vss {cwire*cspread}
Cwzs zs vss {cwire*cspread}
Cwzero zero vss {cwire*cspread}
.ends
