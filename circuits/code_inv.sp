.subckt code_inv vdd vss in out
* Logic bits change once a reference period, so speed is not needed here.
* One fin each keeps the bridge load and the code bus area small, and a p fin
* drives about 0.85 of an n fin in this kit, so the trip point stays near mid-supply.
Np out in vdd vdd pmos_rvt nfin=1 $ minimum, rise within 20 % of fall
Nn out in vss vss nmos_rvt nfin=1 $ minimum, drives one switch gate
Cwout out vss {cwire*cspread}
.ends
