.subckt bias vdd vss en vbn vbp

* ENABLE
Nenbp enb en vdd vdd pmos_rvt nfin=1 $ static enable, minimum
Nenbn enb en vss vss nmos_rvt nfin=1 $ static enable, minimum
Cwenb enb vss {cwire*cspread}

* BETA MULTIPLIER CORE
* Moderate inversion at about 2.5 uA a fin keeps each branch under 0.66 V at the slow corner.
Nm1 core_n core_n vss vss nmos_rvt nfin=8 $ 8 fins at about 2.5 uA a fin, moderate inversion
Nm2 core_p core_n source vss nmos_rvt nfin=32 $ 4:1 against Nm1
Rs source vss {2.5k*rspread}
Nm3 core_p core_p vdd vdd pmos_rvt nfin=8 $ mirror, 8 fins keeps vgs low enough for 0.665 V
Nm4 core_n core_p vdd vdd pmos_rvt nfin=8 $ matched to Nm3
Cwcore_n core_n vss {cwire*cspread}
Cwcore_p core_p vss {cwire*cspread}
Cwsource source vss {cwire*cspread}

* DISABLE CLAMPS
Ndisp core_p en vdd vdd pmos_rvt nfin=2 $ clamp only, 2 fins pulls the core off in well under 1 ns
Ndisn core_n enb vss vss nmos_rvt nfin=2 $ clamp only, matched to Ndisp

* START-UP
* The sense copy trips the inverter once the core carries about 14 uA, which releases the injector.
Nsense sense core_p vdd vdd pmos_rvt nfin=1 $ one eighth of the core current
Rsense sense vss {200k*rspread}
Nstartp start sense vdd vdd pmos_rvt nfin=1 $ start-up inverter, speed not needed
Nstartn start sense vss vss nmos_rvt nfin=1 $ start-up inverter, speed not needed
Ninject core_p start gate_en vss nmos_rvt nfin=1 $ one fin injects a few uA, enough to leave the zero state
Ninjecten gate_en en vss vss nmos_rvt nfin=1 $ series enable, minimum
Cwsense sense vss {cwire*cspread}
Cwstart start vss {cwire*cspread}
Cwgate_en gate_en vss {cwire*cspread}

* OUTPUT DIODES
* One fin at 10 uA puts vbn near 0.47 V, so the ring's starving devices stay close to full drive.
Nonp vbn core_p vdd vdd pmos_rvt nfin=4 $ half the core current
Nond vbn vbn vss vss nmos_rvt nfin=1 $ one fin at 10 uA sets vbn near 0.47 V
Nopn vbp vbn vss vss nmos_rvt nfin=1 $ copies the vbn current into the p diode
Nopd vbp vbp vdd vdd pmos_rvt nfin=1 $ one fin at the copied current puts vbp near 0.215 V
Noffn vbn enb vss vss nmos_rvt nfin=1 $ parks vbn while disabled, minimum
Noffp vbp en vdd vdd pmos_rvt nfin=1 $ parks vbp while disabled, minimum
Cdecapn vbn vss {0.1p*cspread}
Cdecapp vbp vdd {0.1p*cspread}
Cwvbn vbn vss {cwire*cspread}
Cwvbp vbp vss {cwire*cspread}
.ends
