.subckt tda vdd vss in_lead in_lag g3 g2 g1 g0 out_lead out_lag
* Both chains run on their wide cells until en falls, a fixed time after in_lag rises,
* so the common fast stretch cancels and only the lead's extra wide time is amplified.
* The cells are three to four times the first cut's width, which roughly halves the
* offset that mismatch gives the cal readings. The gain legs are binary: g2..g0 add 0 to 7
* leg units to the fixed enable fins, and g3 is not used.

* ENABLE GENERATOR
* x and y switch together, x through an inverter and y through an always-on
* transmission gate, so en falls as enb rises. The pull-up of en and the
* pull-down of enb are shared with the gain legs through their pass devices.
* A leg's enb is held high while its bit is low, so it also gates that leg's en
* and the code needs no inverters.
Ngap gen_a in_lag vdd vdd pmos_rvt nfin=16 $ sets the enable delay with x and the gate, same as the dummy
Ngan gen_a in_lag vss vss nmos_rvt nfin=16 $ sets the enable delay with x and the gate, same as the dummy
Ngdp gen_dummy in_lead vdd vdd pmos_rvt nfin=16 $ loads in_lead as gen_a loads in_lag
Ngdn gen_dummy in_lead vss vss nmos_rvt nfin=16 $ loads in_lead as gen_a loads in_lag
Ngxp gen_x gen_a vdd vdd pmos_rvt nfin=22 $ with the gate's 18 fins, enb rises within 2 ps of en falling
Ngxn gen_x gen_a vss vss nmos_rvt nfin=22 $ with the gate's 18 fins, enb rises within 2 ps of en falling
Ngyn gen_a vdd gen_y vss nmos_rvt nfin=18 $ always on, delay matched to the x inverter
Ngyp gen_a vss gen_y vdd pmos_rvt nfin=18 $ always on, delay matched to the x inverter
Ngep en gen_x vdd vdd pmos_rvt nfin=16 $ shared pull-up, en rises between conversions, not timed
Ngen en gen_x vss vss nmos_rvt nfin=32 $ 80 fixed enable fins fall in about 4 ps
Ngbn enb gen_y vss vss nmos_rvt nfin=16 $ shared pull-down, enb falls between conversions, not timed
Ngbp enb gen_y vdd vdd pmos_rvt nfin=48 $ 80 fixed enable fins rise in about 4 ps, a p fin drives less
Nlen0s en0 enb0 en vdd pmos_rvt nfin=3 $ passes the shared pull-up to an enabled leg
Nlen0f en0 gen_x vss vss nmos_rvt nfin=6 $ 12 leg fins, the fan-out of the fixed en device
Nlen0h en0 enb0 vss vss nmos_rvt nfin=1 $ holds a disabled leg off
Nlenb0s enb0 g0 enb vss nmos_rvt nfin=3 $ passes the shared pull-down to an enabled leg
Nlenb0r enb0 gen_y vdd vdd pmos_rvt nfin=9 $ 12 leg fins, the fan-out of the fixed enb device
Nlenb0h enb0 g0 vdd vdd pmos_rvt nfin=1 $ holds a disabled leg off, static
Nlen1s en1 enb1 en vdd pmos_rvt nfin=6 $ passes the shared pull-up to an enabled leg
Nlen1f en1 gen_x vss vss nmos_rvt nfin=12 $ 24 leg fins, the fan-out of the fixed en device
Nlen1h en1 enb1 vss vss nmos_rvt nfin=1 $ holds a disabled leg off
Nlenb1s enb1 g1 enb vss nmos_rvt nfin=6 $ passes the shared pull-down to an enabled leg
Nlenb1r enb1 gen_y vdd vdd pmos_rvt nfin=18 $ 24 leg fins, the fan-out of the fixed enb device
Nlenb1h enb1 g1 vdd vdd pmos_rvt nfin=1 $ holds a disabled leg off, static
Nlen2s en2 enb2 en vdd pmos_rvt nfin=12 $ passes the shared pull-up to an enabled leg
Nlen2f en2 gen_x vss vss nmos_rvt nfin=24 $ 48 leg fins, the fan-out of the fixed en device
Nlen2h en2 enb2 vss vss nmos_rvt nfin=1 $ holds a disabled leg off
Nlenb2s enb2 g2 enb vss nmos_rvt nfin=12 $ passes the shared pull-down to an enabled leg
Nlenb2r enb2 gen_y vdd vdd pmos_rvt nfin=36 $ 48 leg fins, the fan-out of the fixed enb device
Nlenb2h enb2 g2 vdd vdd pmos_rvt nfin=1 $ holds a disabled leg off, static

* LEAD CHAIN
* Two slope-restoring inverters and two tri-state cells. The second cell drives the
* fine line's input inverter, which sets the threshold of the last ramp.
* The enable devices sit at the rails. Next to the output they swung their shared
* node with the output in wide mode only, and the gain dipped by a fifth where
* the lead edge passed from one cell to the next.
Na1p a1 in_lead vdd vdd pmos_rvt nfin=8 $ with the 16-fin generator input or its dummy, 24 fins on each input
Na1n a1 in_lead vss vss nmos_rvt nfin=8 $ with the 16-fin generator input or its dummy, 24 fins on each input
Na2p a2 a1 vdd vdd pmos_rvt nfin=24 $ sharp edge into 118 fins of cell input
Na2n a2 a1 vss vss nmos_rvt nfin=24 $ sharp edge into 118 fins of cell input
Nac1up a3 a2 vdd vdd pmos_rvt nfin=3 $ unit cell, with 3-fin legs codes 6 to 10 sit around gain 8
Nac1wp a3 a2 ac1_pw vdd pmos_rvt nfin=56 $ above the 41-fin largest enable sum, so gain follows the fins
Nac1fp ac1_pw enb vdd vdd pmos_rvt nfin=20 $ fixed enable fins
Nac1g0p ac1_pw enb0 vdd vdd pmos_rvt nfin=3 $ 1 leg unit of 3 fins
Nac1g1p ac1_pw enb1 vdd vdd pmos_rvt nfin=6 $ 2 leg units of 3 fins
Nac1g2p ac1_pw enb2 vdd vdd pmos_rvt nfin=12 $ 4 leg units of 3 fins
Nac1un a3 a2 vss vss nmos_rvt nfin=3 $ unit cell, with 3-fin legs codes 6 to 10 sit around gain 8
Nac1wn a3 a2 ac1_nw vss nmos_rvt nfin=56 $ above the 41-fin largest enable sum, so gain follows the fins
Nac1fn ac1_nw en vss vss nmos_rvt nfin=20 $ fixed enable fins
Nac1g0n ac1_nw en0 vss vss nmos_rvt nfin=3 $ 1 leg unit of 3 fins
Nac1g1n ac1_nw en1 vss vss nmos_rvt nfin=6 $ 2 leg units of 3 fins
Nac1g2n ac1_nw en2 vss vss nmos_rvt nfin=12 $ 4 leg units of 3 fins
Cac1load a3 vss {16f*cspread} $ stage delay for 17 ps of input inside the cells at the fast corner
Nac2up out_lead a3 vdd vdd pmos_rvt nfin=3 $ unit cell, with 3-fin legs codes 6 to 10 sit around gain 8
Nac2wp out_lead a3 ac2_pw vdd pmos_rvt nfin=56 $ above the 41-fin largest enable sum, so gain follows the fins
Nac2fp ac2_pw enb vdd vdd pmos_rvt nfin=20 $ fixed enable fins
Nac2g0p ac2_pw enb0 vdd vdd pmos_rvt nfin=3 $ 1 leg unit of 3 fins
Nac2g1p ac2_pw enb1 vdd vdd pmos_rvt nfin=6 $ 2 leg units of 3 fins
Nac2g2p ac2_pw enb2 vdd vdd pmos_rvt nfin=12 $ 4 leg units of 3 fins
Nac2un out_lead a3 vss vss nmos_rvt nfin=3 $ unit cell, with 3-fin legs codes 6 to 10 sit around gain 8
Nac2wn out_lead a3 ac2_nw vss nmos_rvt nfin=56 $ above the 41-fin largest enable sum, so gain follows the fins
Nac2fn ac2_nw en vss vss nmos_rvt nfin=20 $ fixed enable fins
Nac2g0n ac2_nw en0 vss vss nmos_rvt nfin=3 $ 1 leg unit of 3 fins
Nac2g1n ac2_nw en1 vss vss nmos_rvt nfin=6 $ 2 leg units of 3 fins
Nac2g2n ac2_nw en2 vss vss nmos_rvt nfin=12 $ 4 leg units of 3 fins
Cac2load out_lead vss {20f*cspread} $ stage delay for 17 ps of input inside the cells at the fast corner

* LAG CHAIN
Nb1p b1 in_lag vdd vdd pmos_rvt nfin=8 $ with the 16-fin generator input or its dummy, 24 fins on each input
Nb1n b1 in_lag vss vss nmos_rvt nfin=8 $ with the 16-fin generator input or its dummy, 24 fins on each input
Nb2p b2 b1 vdd vdd pmos_rvt nfin=24 $ sharp edge into 118 fins of cell input
Nb2n b2 b1 vss vss nmos_rvt nfin=24 $ sharp edge into 118 fins of cell input
Nbc1up b3 b2 vdd vdd pmos_rvt nfin=3 $ unit cell, with 3-fin legs codes 6 to 10 sit around gain 8
Nbc1wp b3 b2 bc1_pw vdd pmos_rvt nfin=56 $ above the 41-fin largest enable sum, so gain follows the fins
Nbc1fp bc1_pw enb vdd vdd pmos_rvt nfin=20 $ fixed enable fins
Nbc1g0p bc1_pw enb0 vdd vdd pmos_rvt nfin=3 $ 1 leg unit of 3 fins
Nbc1g1p bc1_pw enb1 vdd vdd pmos_rvt nfin=6 $ 2 leg units of 3 fins
Nbc1g2p bc1_pw enb2 vdd vdd pmos_rvt nfin=12 $ 4 leg units of 3 fins
Nbc1un b3 b2 vss vss nmos_rvt nfin=3 $ unit cell, with 3-fin legs codes 6 to 10 sit around gain 8
Nbc1wn b3 b2 bc1_nw vss nmos_rvt nfin=56 $ above the 41-fin largest enable sum, so gain follows the fins
Nbc1fn bc1_nw en vss vss nmos_rvt nfin=20 $ fixed enable fins
Nbc1g0n bc1_nw en0 vss vss nmos_rvt nfin=3 $ 1 leg unit of 3 fins
Nbc1g1n bc1_nw en1 vss vss nmos_rvt nfin=6 $ 2 leg units of 3 fins
Nbc1g2n bc1_nw en2 vss vss nmos_rvt nfin=12 $ 4 leg units of 3 fins
Cbc1load b3 vss {16f*cspread} $ stage delay for 17 ps of input inside the cells at the fast corner
Nbc2up out_lag b3 vdd vdd pmos_rvt nfin=3 $ unit cell, with 3-fin legs codes 6 to 10 sit around gain 8
Nbc2wp out_lag b3 bc2_pw vdd pmos_rvt nfin=56 $ above the 41-fin largest enable sum, so gain follows the fins
Nbc2fp bc2_pw enb vdd vdd pmos_rvt nfin=20 $ fixed enable fins
Nbc2g0p bc2_pw enb0 vdd vdd pmos_rvt nfin=3 $ 1 leg unit of 3 fins
Nbc2g1p bc2_pw enb1 vdd vdd pmos_rvt nfin=6 $ 2 leg units of 3 fins
Nbc2g2p bc2_pw enb2 vdd vdd pmos_rvt nfin=12 $ 4 leg units of 3 fins
Nbc2un out_lag b3 vss vss nmos_rvt nfin=3 $ unit cell, with 3-fin legs codes 6 to 10 sit around gain 8
Nbc2wn out_lag b3 bc2_nw vss nmos_rvt nfin=56 $ above the 41-fin largest enable sum, so gain follows the fins
Nbc2fn bc2_nw en vss vss nmos_rvt nfin=20 $ fixed enable fins
Nbc2g0n bc2_nw en0 vss vss nmos_rvt nfin=3 $ 1 leg unit of 3 fins
Nbc2g1n bc2_nw en1 vss vss nmos_rvt nfin=6 $ 2 leg units of 3 fins
Nbc2g2n bc2_nw en2 vss vss nmos_rvt nfin=12 $ 4 leg units of 3 fins
Cbc2load out_lag vss {20f*cspread} $ stage delay for 17 ps of input inside the cells at the fast corner

* WIRES
Cwgen_a gen_a vss {cwire*cspread}
Cwgen_dummy gen_dummy vss {cwire*cspread}
Cwgen_x gen_x vss {cwire*cspread}
Cwgen_y gen_y vss {cwire*cspread}
Cwen en vss {cwire*cspread}
Cwenb enb vss {cwire*cspread}
Cwen0 en0 vss {cwire*cspread}
Cwenb0 enb0 vss {cwire*cspread}
Cwen1 en1 vss {cwire*cspread}
Cwenb1 enb1 vss {cwire*cspread}
Cwen2 en2 vss {cwire*cspread}
Cwenb2 enb2 vss {cwire*cspread}
Cwa1 a1 vss {cwire*cspread}
Cwa2 a2 vss {cwire*cspread}
Cwa3 a3 vss {cwire*cspread}
Cwac1_pw ac1_pw vss {cwire*cspread}
Cwac1_nw ac1_nw vss {cwire*cspread}
Cwac2_pw ac2_pw vss {cwire*cspread}
Cwac2_nw ac2_nw vss {cwire*cspread}
Cwout_lead out_lead vss {cwire*cspread}
Cwb1 b1 vss {cwire*cspread}
Cwb2 b2 vss {cwire*cspread}
Cwb3 b3 vss {cwire*cspread}
Cwbc1_pw bc1_pw vss {cwire*cspread}
Cwbc1_nw bc1_nw vss {cwire*cspread}
Cwbc2_pw bc2_pw vss {cwire*cspread}
Cwbc2_nw bc2_nw vss {cwire*cspread}
Cwout_lag out_lag vss {cwire*cspread}
.ends
