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

* CONVERTER
Xtdc vdd 0 start stop cal g3 g2 g1 g0
+ qc11 qc10 qc9 qc8 qc7 qc6 qc5 qc4 qc3 qc2 qc1 qc0
+ qf9 qf8 qf7 qf6 qf5 qf4 qf3 qf2 qf1 qf0 tdc_mismatch

* OUTPUT LOADS
Xload_qc11 vdd 0 qc11 qc11_in code_inv
Xload_qc10 vdd 0 qc10 qc10_in code_inv
Xload_qc9 vdd 0 qc9 qc9_in code_inv
Xload_qc8 vdd 0 qc8 qc8_in code_inv
Xload_qc7 vdd 0 qc7 qc7_in code_inv
Xload_qc6 vdd 0 qc6 qc6_in code_inv
Xload_qc5 vdd 0 qc5 qc5_in code_inv
Xload_qc4 vdd 0 qc4 qc4_in code_inv
Xload_qc3 vdd 0 qc3 qc3_in code_inv
Xload_qc2 vdd 0 qc2 qc2_in code_inv
Xload_qc1 vdd 0 qc1 qc1_in code_inv
Xload_qc0 vdd 0 qc0 qc0_in code_inv
Xload_qf9 vdd 0 qf9 qf9_in code_inv
Xload_qf8 vdd 0 qf8 qf8_in code_inv
Xload_qf7 vdd 0 qf7 qf7_in code_inv
Xload_qf6 vdd 0 qf6 qf6_in code_inv
Xload_qf5 vdd 0 qf5 qf5_in code_inv
Xload_qf4 vdd 0 qf4 qf4_in code_inv
Xload_qf3 vdd 0 qf3 qf3_in code_inv
Xload_qf2 vdd 0 qf2 qf2_in code_inv
Xload_qf1 vdd 0 qf1 qf1_in code_inv
Xload_qf0 vdd 0 qf0 qf0_in code_inv
