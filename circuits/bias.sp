.subckt bias vdd vss en vbn vbp

* ENABLE
Nenbp enb en vdd vdd pmos_rvt nfin=1 $ static enable, minimum
Nenbn enb en vss vss nmos_rvt nfin=1 $ static enable, minimum
Cwenb enb vss {cwire*cspread}

* BETA MULTIPLIER CORE
* Moderate inversion at about 2.5 uA a fin keeps each branch under 0.66 V at the slow corner.
* Nm4 is a stacked pair because its drain follows the supply, and the doubled length lowers
* the core current's supply sensitivity. A stacked Nm2 as well left the ring deck's first
* operating point unsolved at the fast corner.
Nm1 core_n core_n vss vss nmos_rvt nfin=8 $ 8 fins at about 2.5 uA a fin, moderate inversion
Nm2 core_p core_n source vss nmos_rvt nfin=32 $ 4:1 against Nm1
Rs source vss {2.5k*rspread}
Nm3 core_p core_p vdd vdd pmos_rvt nfin=8 $ mirror, 8 fins keeps vgs low enough for 0.665 V
Nm4a stack_p core_p vdd vdd pmos_rvt nfin=16 $ pair of 16 acts as 8 fins, matched to Nm3
Nm4b core_n core_p stack_p vdd pmos_rvt nfin=16 $ stacked with Nm4a
Cwcore_n core_n vss {cwire*cspread}
Cwcore_p core_p vss {cwire*cspread}
Cwsource source vss {cwire*cspread}
Cwstack_p stack_p vss {cwire*cspread}

* DISABLE CLAMPS
Ndisp core_p en vdd vdd pmos_rvt nfin=2 $ clamp only, 2 fins pulls the core off in well under 1 ns
Ndisn core_n enb vss vss nmos_rvt nfin=2 $ clamp only, matched to Ndisp

* START-UP
* The sense copy trips the inverter once the core carries about 9 uA, which releases the injector.
* At 200k the sense sat on the trip point at the fast corners and left the injector half on.
Nsense sense core_p vdd vdd pmos_rvt nfin=1 $ one eighth of the core current
Rsense sense vss {300k*rspread}
Nstartp start sense vdd vdd pmos_rvt nfin=1 $ start-up inverter, speed not needed
Nstartn start sense vss vss nmos_rvt nfin=1 $ start-up inverter, speed not needed
Ninject core_p start gate_en vss nmos_rvt nfin=1 $ one fin injects a few uA, enough to leave the zero state
Ninjecten gate_en en vss vss nmos_rvt nfin=1 $ series enable, minimum
Cwsense sense vss {cwire*cspread}
Cwstart start vss {cwire*cspread}
Cwgate_en gate_en vss {cwire*cspread}

* OUTPUT MIRRORS
* The copying devices are stacked pairs for the same reason as the core, because their drains
* also move with the supply. The ring's starving devices carry about 8 uA a fin at this vbn.
Nonpa mirror_p core_p vdd vdd pmos_rvt nfin=8 $ pair of 8 acts as 4 fins, half the core current
Nonpb vbn core_p mirror_p vdd pmos_rvt nfin=8 $ stacked with Nonpa
Nond vbn vbn vss vss nmos_rvt nfin=1 $ one fin sets vbn near 0.45 V
Nopnb vbp vbn mirror_n vss nmos_rvt nfin=2 $ pair of 2 copies the vbn current into the p diode
Nopna mirror_n vbn vss vss nmos_rvt nfin=2 $ stacked with Nopnb
Nopd vbp vbp vdd vdd pmos_rvt nfin=1 $ one fin at the copied current puts vbp near 0.23 V
Noffn vbn enb vss vss nmos_rvt nfin=1 $ parks vbn while disabled, minimum
Noffp vbp en vdd vdd pmos_rvt nfin=1 $ parks vbp while disabled, minimum
Cdecapn vbn vss {0.1p*cspread}
Cdecapp vbp vdd {0.1p*cspread}
Cwvbn vbn vss {cwire*cspread}
Cwvbp vbp vss {cwire*cspread}
Cwmirror_p mirror_p vss {cwire*cspread}
Cwmirror_n mirror_n vss {cwire*cspread}
.ends
