.subckt tda vdd vss in_lead in_lag g3 g2 g1 g0 out_lead out_lag
* Both chains run on their wide cells until en falls, a fixed time after in_lag rises,
* so the common fast stretch cancels and only the lead's extra wide time is amplified.

* GAIN CODE
Ncode0p gb0 g0 vdd vdd pmos_rvt nfin=1 $ static, minimum
Ncode0n gb0 g0 vss vss nmos_rvt nfin=1 $ static, minimum
Ncode1p gb1 g1 vdd vdd pmos_rvt nfin=1 $ static, minimum
Ncode1n gb1 g1 vss vss nmos_rvt nfin=1 $ static, minimum
Ncode2p gb2 g2 vdd vdd pmos_rvt nfin=1 $ static, minimum
Ncode2n gb2 g2 vss vss nmos_rvt nfin=1 $ static, minimum
Ncode3p gb3 g3 vdd vdd pmos_rvt nfin=1 $ static, minimum
Ncode3n gb3 g3 vss vss nmos_rvt nfin=1 $ static, minimum

* ENABLE GENERATOR
* x and y switch together, x through an inverter and y through an always-on
* transmission gate, so en falls as enb rises. The pull-up of en and the
* pull-down of enb are shared with the gain legs through their pass devices.
Ngap gen_a in_lag vdd vdd pmos_rvt nfin=6 $ sets the enable delay with x and the gate, same as the dummy
Ngan gen_a in_lag vss vss nmos_rvt nfin=6 $ sets the enable delay with x and the gate, same as the dummy
Ngdp gen_dummy in_lead vdd vdd pmos_rvt nfin=6 $ loads in_lead as gen_a loads in_lag
Ngdn gen_dummy in_lead vss vss nmos_rvt nfin=6 $ loads in_lead as gen_a loads in_lag
Ngxp gen_x gen_a vdd vdd pmos_rvt nfin=5 $ with the gate's 4 fins, enb rises within 2 ps of en falling
Ngxn gen_x gen_a vss vss nmos_rvt nfin=5 $ with the gate's 4 fins, enb rises within 2 ps of en falling
Ngyn gen_a vdd gen_y vss nmos_rvt nfin=4 $ always on, delay matched to the x inverter
Ngyp gen_a vss gen_y vdd pmos_rvt nfin=4 $ always on, delay matched to the x inverter
Ngep en gen_x vdd vdd pmos_rvt nfin=8 $ shared pull-up, en rises between conversions, not timed
Ngen en gen_x vss vss nmos_rvt nfin=8 $ 20 fixed enable fins fall in about 4 ps
Ngbn enb gen_y vss vss nmos_rvt nfin=8 $ shared pull-down, enb falls between conversions, not timed
Ngbp enb gen_y vdd vdd pmos_rvt nfin=12 $ 20 fixed enable fins rise in about 4 ps, a p fin drives less
Nlen0s en0 gb0 en vdd pmos_rvt nfin=2 $ passes the shared pull-up to an enabled leg
Nlen0f en0 gen_x vss vss nmos_rvt nfin=2 $ 4 leg fins, the fan-out of the fixed en device
Nlen0h en0 gb0 vss vss nmos_rvt nfin=1 $ holds a disabled leg off, static
Nlenb0s enb0 g0 enb vss nmos_rvt nfin=2 $ passes the shared pull-down to an enabled leg
Nlenb0r enb0 gen_y vdd vdd pmos_rvt nfin=3 $ 4 leg fins, the fan-out of the fixed enb device
Nlenb0h enb0 g0 vdd vdd pmos_rvt nfin=1 $ holds a disabled leg off, static
Nlen1s en1 gb1 en vdd pmos_rvt nfin=2 $ passes the shared pull-up to an enabled leg
Nlen1f en1 gen_x vss vss nmos_rvt nfin=2 $ 4 leg fins, the fan-out of the fixed en device
Nlen1h en1 gb1 vss vss nmos_rvt nfin=1 $ holds a disabled leg off, static
Nlenb1s enb1 g1 enb vss nmos_rvt nfin=2 $ passes the shared pull-down to an enabled leg
Nlenb1r enb1 gen_y vdd vdd pmos_rvt nfin=3 $ 4 leg fins, the fan-out of the fixed enb device
Nlenb1h enb1 g1 vdd vdd pmos_rvt nfin=1 $ holds a disabled leg off, static
Nlen2s en2 gb2 en vdd pmos_rvt nfin=2 $ passes the shared pull-up to an enabled leg
Nlen2f en2 gen_x vss vss nmos_rvt nfin=2 $ 4 leg fins, the fan-out of the fixed en device
Nlen2h en2 gb2 vss vss nmos_rvt nfin=1 $ holds a disabled leg off, static
Nlenb2s enb2 g2 enb vss nmos_rvt nfin=2 $ passes the shared pull-down to an enabled leg
Nlenb2r enb2 gen_y vdd vdd pmos_rvt nfin=3 $ 4 leg fins, the fan-out of the fixed enb device
Nlenb2h enb2 g2 vdd vdd pmos_rvt nfin=1 $ holds a disabled leg off, static
Nlen3s en3 gb3 en vdd pmos_rvt nfin=2 $ passes the shared pull-up to an enabled leg
Nlen3f en3 gen_x vss vss nmos_rvt nfin=2 $ 4 leg fins, the fan-out of the fixed en device
Nlen3h en3 gb3 vss vss nmos_rvt nfin=1 $ holds a disabled leg off, static
Nlenb3s enb3 g3 enb vss nmos_rvt nfin=2 $ passes the shared pull-down to an enabled leg
Nlenb3r enb3 gen_y vdd vdd pmos_rvt nfin=3 $ 4 leg fins, the fan-out of the fixed enb device
Nlenb3h enb3 g3 vdd vdd pmos_rvt nfin=1 $ holds a disabled leg off, static

* LEAD CHAIN
* Two slope-restoring inverters, two tri-state cells, a light inverter and the driver.
* The enable devices sit at the rails. Next to the output they swung their shared
* node with the output in wide mode only, and the gain dipped by a fifth where
* the lead edge passed from one cell to the next.
Na1p a1 in_lead vdd vdd pmos_rvt nfin=3 $ with the 6-fin generator input or its dummy, 9 fins on each input
Na1n a1 in_lead vss vss nmos_rvt nfin=3 $ with the 6-fin generator input or its dummy, 9 fins on each input
Na2p a2 a1 vdd vdd pmos_rvt nfin=6 $ sharp edge into 30 fins of cell input
Na2n a2 a1 vss vss nmos_rvt nfin=6 $ sharp edge into 30 fins of cell input
Nac1up a3 a2 ac1_pu vdd pmos_rvt nfin=1 $ unit cell
Nac1hp ac1_pu vss vdd vdd pmos_rvt nfin=2 $ held on, 2 fins put codes 6 to 10 around gain 8
Nac1wp a3 a2 ac1_pw vdd pmos_rvt nfin=14 $ above the 9-fin largest enable sum, so gain follows the fins
Nac1fp ac1_pw enb vdd vdd pmos_rvt nfin=5 $ fixed enable fins
Nac1g0p ac1_pw enb0 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nac1g1p ac1_pw enb1 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nac1g2p ac1_pw enb2 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nac1g3p ac1_pw enb3 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nac1un a3 a2 ac1_nu vss nmos_rvt nfin=1 $ unit cell
Nac1hn ac1_nu vdd vss vss nmos_rvt nfin=2 $ held on, 2 fins put codes 6 to 10 around gain 8
Nac1wn a3 a2 ac1_nw vss nmos_rvt nfin=14 $ above the 9-fin largest enable sum, so gain follows the fins
Nac1fn ac1_nw en vss vss nmos_rvt nfin=5 $ fixed enable fins
Nac1g0n ac1_nw en0 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nac1g1n ac1_nw en1 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nac1g2n ac1_nw en2 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nac1g3n ac1_nw en3 vss vss nmos_rvt nfin=1 $ one gain-code fin
Cac1load a3 vss {4f*cspread} $ stage delay for 17 ps of input inside the cells at the fast corner
Nac2up a4 a3 ac2_pu vdd pmos_rvt nfin=1 $ unit cell
Nac2hp ac2_pu vss vdd vdd pmos_rvt nfin=2 $ held on, 2 fins put codes 6 to 10 around gain 8
Nac2wp a4 a3 ac2_pw vdd pmos_rvt nfin=14 $ above the 9-fin largest enable sum, so gain follows the fins
Nac2fp ac2_pw enb vdd vdd pmos_rvt nfin=5 $ fixed enable fins
Nac2g0p ac2_pw enb0 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nac2g1p ac2_pw enb1 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nac2g2p ac2_pw enb2 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nac2g3p ac2_pw enb3 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nac2un a4 a3 ac2_nu vss nmos_rvt nfin=1 $ unit cell
Nac2hn ac2_nu vdd vss vss nmos_rvt nfin=2 $ held on, 2 fins put codes 6 to 10 around gain 8
Nac2wn a4 a3 ac2_nw vss nmos_rvt nfin=14 $ above the 9-fin largest enable sum, so gain follows the fins
Nac2fn ac2_nw en vss vss nmos_rvt nfin=5 $ fixed enable fins
Nac2g0n ac2_nw en0 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nac2g1n ac2_nw en1 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nac2g2n ac2_nw en2 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nac2g3n ac2_nw en3 vss vss nmos_rvt nfin=1 $ one gain-code fin
Cac2load a4 vss {5f*cspread} $ stage delay for 17 ps of input inside the cells at the fast corner
Na5p a5 a4 vdd vdd pmos_rvt nfin=1 $ light load on the last cell
Na5n a5 a4 vss vss nmos_rvt nfin=1 $ light load on the last cell
Na6p out_lead a5 vdd vdd pmos_rvt nfin=4 $ drives the fine line and a flop clock
Na6n out_lead a5 vss vss nmos_rvt nfin=4 $ drives the fine line and a flop clock

* LAG CHAIN
Nb1p b1 in_lag vdd vdd pmos_rvt nfin=3 $ with the 6-fin generator input or its dummy, 9 fins on each input
Nb1n b1 in_lag vss vss nmos_rvt nfin=3 $ with the 6-fin generator input or its dummy, 9 fins on each input
Nb2p b2 b1 vdd vdd pmos_rvt nfin=6 $ sharp edge into 30 fins of cell input
Nb2n b2 b1 vss vss nmos_rvt nfin=6 $ sharp edge into 30 fins of cell input
Nbc1up b3 b2 bc1_pu vdd pmos_rvt nfin=1 $ unit cell
Nbc1hp bc1_pu vss vdd vdd pmos_rvt nfin=2 $ held on, 2 fins put codes 6 to 10 around gain 8
Nbc1wp b3 b2 bc1_pw vdd pmos_rvt nfin=14 $ above the 9-fin largest enable sum, so gain follows the fins
Nbc1fp bc1_pw enb vdd vdd pmos_rvt nfin=5 $ fixed enable fins
Nbc1g0p bc1_pw enb0 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nbc1g1p bc1_pw enb1 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nbc1g2p bc1_pw enb2 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nbc1g3p bc1_pw enb3 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nbc1un b3 b2 bc1_nu vss nmos_rvt nfin=1 $ unit cell
Nbc1hn bc1_nu vdd vss vss nmos_rvt nfin=2 $ held on, 2 fins put codes 6 to 10 around gain 8
Nbc1wn b3 b2 bc1_nw vss nmos_rvt nfin=14 $ above the 9-fin largest enable sum, so gain follows the fins
Nbc1fn bc1_nw en vss vss nmos_rvt nfin=5 $ fixed enable fins
Nbc1g0n bc1_nw en0 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nbc1g1n bc1_nw en1 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nbc1g2n bc1_nw en2 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nbc1g3n bc1_nw en3 vss vss nmos_rvt nfin=1 $ one gain-code fin
Cbc1load b3 vss {4f*cspread} $ stage delay for 17 ps of input inside the cells at the fast corner
Nbc2up b4 b3 bc2_pu vdd pmos_rvt nfin=1 $ unit cell
Nbc2hp bc2_pu vss vdd vdd pmos_rvt nfin=2 $ held on, 2 fins put codes 6 to 10 around gain 8
Nbc2wp b4 b3 bc2_pw vdd pmos_rvt nfin=14 $ above the 9-fin largest enable sum, so gain follows the fins
Nbc2fp bc2_pw enb vdd vdd pmos_rvt nfin=5 $ fixed enable fins
Nbc2g0p bc2_pw enb0 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nbc2g1p bc2_pw enb1 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nbc2g2p bc2_pw enb2 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nbc2g3p bc2_pw enb3 vdd vdd pmos_rvt nfin=1 $ one gain-code fin
Nbc2un b4 b3 bc2_nu vss nmos_rvt nfin=1 $ unit cell
Nbc2hn bc2_nu vdd vss vss nmos_rvt nfin=2 $ held on, 2 fins put codes 6 to 10 around gain 8
Nbc2wn b4 b3 bc2_nw vss nmos_rvt nfin=14 $ above the 9-fin largest enable sum, so gain follows the fins
Nbc2fn bc2_nw en vss vss nmos_rvt nfin=5 $ fixed enable fins
Nbc2g0n bc2_nw en0 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nbc2g1n bc2_nw en1 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nbc2g2n bc2_nw en2 vss vss nmos_rvt nfin=1 $ one gain-code fin
Nbc2g3n bc2_nw en3 vss vss nmos_rvt nfin=1 $ one gain-code fin
Cbc2load b4 vss {5f*cspread} $ stage delay for 17 ps of input inside the cells at the fast corner
Nb5p b5 b4 vdd vdd pmos_rvt nfin=1 $ light load on the last cell
Nb5n b5 b4 vss vss nmos_rvt nfin=1 $ light load on the last cell
Nb6p out_lag b5 vdd vdd pmos_rvt nfin=4 $ drives the fine line and a flop clock
Nb6n out_lag b5 vss vss nmos_rvt nfin=4 $ drives the fine line and a flop clock

* WIRES
Cwgb0 gb0 vss {cwire*cspread}
Cwgb1 gb1 vss {cwire*cspread}
Cwgb2 gb2 vss {cwire*cspread}
Cwgb3 gb3 vss {cwire*cspread}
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
Cwen3 en3 vss {cwire*cspread}
Cwenb3 enb3 vss {cwire*cspread}
Cwa1 a1 vss {cwire*cspread}
Cwa2 a2 vss {cwire*cspread}
Cwa3 a3 vss {cwire*cspread}
Cwac1_pu ac1_pu vss {cwire*cspread}
Cwac1_pw ac1_pw vss {cwire*cspread}
Cwac1_nu ac1_nu vss {cwire*cspread}
Cwac1_nw ac1_nw vss {cwire*cspread}
Cwa4 a4 vss {cwire*cspread}
Cwac2_pu ac2_pu vss {cwire*cspread}
Cwac2_pw ac2_pw vss {cwire*cspread}
Cwac2_nu ac2_nu vss {cwire*cspread}
Cwac2_nw ac2_nw vss {cwire*cspread}
Cwa5 a5 vss {cwire*cspread}
Cwout_lead out_lead vss {cwire*cspread}
Cwb1 b1 vss {cwire*cspread}
Cwb2 b2 vss {cwire*cspread}
Cwb3 b3 vss {cwire*cspread}
Cwbc1_pu bc1_pu vss {cwire*cspread}
Cwbc1_pw bc1_pw vss {cwire*cspread}
Cwbc1_nu bc1_nu vss {cwire*cspread}
Cwbc1_nw bc1_nw vss {cwire*cspread}
Cwb4 b4 vss {cwire*cspread}
Cwbc2_pu bc2_pu vss {cwire*cspread}
Cwbc2_pw bc2_pw vss {cwire*cspread}
Cwbc2_nu bc2_nu vss {cwire*cspread}
Cwbc2_nw bc2_nw vss {cwire*cspread}
Cwb5 b5 vss {cwire*cspread}
Cwout_lag out_lag vss {cwire*cspread}
.ends
