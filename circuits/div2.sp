.subckt div2 vdd vss clk rst q
* True single-phase clock flop with its inverted output fed back to D.
* fb is a dynamic node while clk is low, so it is buffered before the
* divider clock tree sees it.
* rst holds b low, so fb is high and q low. With the oscillator parked
* (clk high) nothing fights it, and q rises on the first rising clock after
* the restart. rst rises before the ring has parked, and a divider reset
* alone leaves the clock running, so while clk is low rst also fights the
* precharge.

* DATA STAGE
Np1 p1 fb vdd vdd pmos_rvt nfin=2 $ two p in series, 2 fins for speed
Np2 a clk p1 vdd pmos_rvt nfin=2 $ two p in series, 2 fins for speed
Nn3 a fb vss vss nmos_rvt nfin=1 $ pulls a low while clk is high

* PRECHARGE STAGE
Np4 b clk vdd vdd pmos_rvt nfin=2 $ precharge must finish in half a 10.5 GHz period
Nn5 b a n5 vss nmos_rvt nfin=2 $ evaluate stack
Nn6 n5 clk vss vss nmos_rvt nfin=2 $ evaluate stack
Nrst b rst vss vss nmos_rvt nfin=1 $ keeps fb within 80 mV of vdd against Np4 up to 13 GHz, least load on b

* OUTPUT STAGE
Np7 fb b vdd vdd pmos_rvt nfin=2 $ drives the feedback gates and the buffer
Nn8 fb clk n8 vss nmos_rvt nfin=2 $ stack, sized with Nn9
Nn9 n8 b vss vss nmos_rvt nfin=2 $ stack, sized with Nn8

* BUFFER
Np10 q fb vdd vdd pmos_rvt nfin=4 $ drives the divider clock inverter
Nn10 q fb vss vss nmos_rvt nfin=3 $ a p fin is about 0.85 of an n fin

Cwp1 p1 vss {cwire*cspread}
Cwa a vss {cwire*cspread}
Cwb b vss {cwire*cspread}
Cwn5 n5 vss {cwire*cspread}
Cwfb fb vss {cwire*cspread}
Cwn8 n8 vss {cwire*cspread}
Cwq q vss {cwire*cspread}
.ends
