* START AND STOP DRIVERS
Ndstart1p start_mid start_src vdd vdd pmos_rvt nfin=2 $ source impedance of a small buffer
Ndstart1n start_mid start_src 0 0 nmos_rvt nfin=2 $ source impedance of a small buffer
Ndstart2p start start_mid vdd vdd pmos_rvt nfin=2 $ real edge into the start input
Ndstart2n start start_mid 0 0 nmos_rvt nfin=2 $ real edge into the start input
Ndstop1p stop_mid stop_src vdd vdd pmos_rvt nfin=2 $ same as the start side
Ndstop1n stop_mid stop_src 0 0 nmos_rvt nfin=2 $ same as the start side
Ndstop2p stop stop_mid vdd vdd pmos_rvt nfin=2 $ same as the start side
Ndstop2n stop stop_mid 0 0 nmos_rvt nfin=2 $ same as the start side
Cwstart_mid start_mid 0 {cwire*cspread}
Cwstart start 0 {cwire*cspread}
Cwstop_mid stop_mid 0 {cwire*cspread}
Cwstop stop 0 {cwire*cspread}

* LOGIC BITS
* The logic holds the complement of each port bit, as in the system.
Xcal vdd 0 cal_logic cal code_inv
Xg3 vdd 0 g3_logic g3 code_inv
Xg2 vdd 0 g2_logic g2 code_inv
Xg1 vdd 0 g1_logic g1 code_inv
Xg0 vdd 0 g0_logic g0 code_inv
