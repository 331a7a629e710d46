.subckt clk_mux vdd vss clk_dco clk_ref sel lor rst_n out
* Each side enables on the falling edge of its own clock, through two flops to
* let a late enable settle, and only once the other side's gating enable is 0.
* lor selects the DCO and clears the reference side at once.

* CONTROL
Nprst rst rst_n vdd vdd pmos_rvt nfin=2 $ two keeper gates
Nnrst rst rst_n vss vss nmos_rvt nfin=1 $ two keeper gates
Nplorb lorb lor vdd vdd pmos_rvt nfin=1 $ static control
Nnlorb lorb lor vss vss nmos_rvt nfin=1 $ static control
Nprstr0 rstr rst_n vdd vdd pmos_rvt nfin=1 $ reference side clear, high active
Nprstr1 rstr lorb vdd vdd pmos_rvt nfin=1 $ reference side clear, high active
Nnrstr0 rstr rst_n rstr_n0 vss nmos_rvt nfin=1 $ reference side clear, high active
Nnrstr1 rstr_n0 lorb vss vss nmos_rvt nfin=1 $ reference side clear, high active
Nprstrn rstr_n rstr vdd vdd pmos_rvt nfin=1 $ reference side clear, low active
Nnrstrn rstr_n rstr vss vss nmos_rvt nfin=1 $ reference side clear, low active
Nnseld0 seld_n sel vss vss nmos_rvt nfin=1 $ DCO chosen by sel or lor
Nnseld1 seld_n lor vss vss nmos_rvt nfin=1 $ DCO chosen by sel or lor
Npseld0 seld_n sel seld_p0 vdd pmos_rvt nfin=2 $ DCO chosen by sel or lor
Npseld1 seld_p0 lor vdd vdd pmos_rvt nfin=2 $ DCO chosen by sel or lor

* DCO SIDE
Npdc1 dck clk_dco vdd vdd pmos_rvt nfin=2 $ ten clock fins
Nndc1 dck clk_dco vss vss nmos_rvt nfin=2 $ ten clock fins
Npdc2 dckb dck vdd vdd pmos_rvt nfin=2 $ ten clock fins
Nndc2 dckb dck vss vss nmos_rvt nfin=2 $ ten clock fins
Nnda0 da seld_n vss vss nmos_rvt nfin=1 $ enable request
Nnda1 da qr vss vss nmos_rvt nfin=1 $ enable request
Npda0 da seld_n da_p0 vdd pmos_rvt nfin=2 $ enable request
Npda1 da_p0 qr vdd vdd pmos_rvt nfin=2 $ enable request
Npfa1ma fa1m_p da vdd vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Npfa1mr fa1m_p rst_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rst_n
Npfa1mc fa1_x dck fa1m_p vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfa1mc fa1_x dckb fa1m_n vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfa1ma fa1m_n da fa1m_r vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfa1mr fa1m_r rst_n vss vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfa1k0 fa1_y fa1_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Nnfa1k1 fa1_y rst vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Npfa1k0 fa1_y fa1_x fa1k_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npfa1k1 fa1k_p0 rst vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npfa1fa fa1f_p fa1_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npfa1fc fa1_x dckb fa1f_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnfa1fc fa1_x dck fa1f_n vss nmos_rvt nfin=1 $ weak master feedback
Nnfa1fa fa1f_n fa1_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npfa1sa fa1s_p fa1_x vdd vdd pmos_rvt nfin=1 $ slave, drives q
Npfa1sc qa1 dckb fa1s_p vdd pmos_rvt nfin=1 $ slave, drives q
Nnfa1sc qa1 dck fa1s_n vss nmos_rvt nfin=1 $ slave, drives q
Nnfa1sa fa1s_n fa1_x vss vss nmos_rvt nfin=1 $ slave, drives q
Npfa1h0 qa1b qa1 vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Npfa1h1 qa1b rst_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Nnfa1h0 qa1b qa1 fa1h_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Nnfa1h1 fa1h_n0 rst_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Npfa1ga fa1g_p qa1b vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npfa1gc qa1 dck fa1g_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnfa1gc qa1 dckb fa1g_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnfa1ga fa1g_n qa1b vss vss nmos_rvt nfin=1 $ weak slave feedback
Npfa2ma fa2m_p qa1 vdd vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Npfa2mr fa2m_p rst_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rst_n
Npfa2mc fa2_x dck fa2m_p vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfa2mc fa2_x dckb fa2m_n vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfa2ma fa2m_n qa1 fa2m_r vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfa2mr fa2m_r rst_n vss vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfa2k0 fa2_y fa2_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Nnfa2k1 fa2_y rst vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Npfa2k0 fa2_y fa2_x fa2k_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npfa2k1 fa2k_p0 rst vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npfa2fa fa2f_p fa2_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npfa2fc fa2_x dckb fa2f_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnfa2fc fa2_x dck fa2f_n vss nmos_rvt nfin=1 $ weak master feedback
Nnfa2fa fa2f_n fa2_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npfa2sa fa2s_p fa2_x vdd vdd pmos_rvt nfin=1 $ slave, drives q
Npfa2sc qd dckb fa2s_p vdd pmos_rvt nfin=1 $ slave, drives q
Nnfa2sc qd dck fa2s_n vss nmos_rvt nfin=1 $ slave, drives q
Nnfa2sa fa2s_n fa2_x vss vss nmos_rvt nfin=1 $ slave, drives q
Npfa2h0 qdb qd vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Npfa2h1 qdb rst_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Nnfa2h0 qdb qd fa2h_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Nnfa2h1 fa2h_n0 rst_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Npfa2ga fa2g_p qdb vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npfa2gc qd dck fa2g_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnfa2gc qd dckb fa2g_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnfa2ga fa2g_n qdb vss vss nmos_rvt nfin=1 $ weak slave feedback

* REFERENCE SIDE
Nprc1 rck clk_ref vdd vdd pmos_rvt nfin=2 $ ten clock fins
Nnrc1 rck clk_ref vss vss nmos_rvt nfin=2 $ ten clock fins
Nprc2 rckb rck vdd vdd pmos_rvt nfin=2 $ ten clock fins
Nnrc2 rckb rck vss vss nmos_rvt nfin=2 $ ten clock fins
Nnra0 ra sel vss vss nmos_rvt nfin=1 $ enable request
Nnra1 ra lor vss vss nmos_rvt nfin=1 $ enable request
Nnra2 ra qd vss vss nmos_rvt nfin=1 $ enable request
Npra0 ra sel ra_p0 vdd pmos_rvt nfin=2 $ enable request
Npra1 ra_p0 lor ra_p1 vdd pmos_rvt nfin=2 $ enable request
Npra2 ra_p1 qd vdd vdd pmos_rvt nfin=2 $ enable request
Npfr1ma fr1m_p ra vdd vdd pmos_rvt nfin=2 $ master input, forced high on rstr_n
Npfr1mr fr1m_p rstr_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rstr_n
Npfr1mc fr1_x rck fr1m_p vdd pmos_rvt nfin=2 $ master input, forced high on rstr_n
Nnfr1mc fr1_x rckb fr1m_n vss nmos_rvt nfin=2 $ master input, forced high on rstr_n
Nnfr1ma fr1m_n ra fr1m_r vss nmos_rvt nfin=2 $ master input, forced high on rstr_n
Nnfr1mr fr1m_r rstr_n vss vss nmos_rvt nfin=2 $ master input, forced high on rstr_n
Nnfr1k0 fr1_y fr1_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rstr
Nnfr1k1 fr1_y rstr vss vss nmos_rvt nfin=1 $ master keeper, clears on rstr
Npfr1k0 fr1_y fr1_x fr1k_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rstr
Npfr1k1 fr1k_p0 rstr vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rstr
Npfr1fa fr1f_p fr1_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npfr1fc fr1_x rckb fr1f_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnfr1fc fr1_x rck fr1f_n vss nmos_rvt nfin=1 $ weak master feedback
Nnfr1fa fr1f_n fr1_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npfr1sa fr1s_p fr1_x vdd vdd pmos_rvt nfin=1 $ slave, drives q
Npfr1sc qr1 rckb fr1s_p vdd pmos_rvt nfin=1 $ slave, drives q
Nnfr1sc qr1 rck fr1s_n vss nmos_rvt nfin=1 $ slave, drives q
Nnfr1sa fr1s_n fr1_x vss vss nmos_rvt nfin=1 $ slave, drives q
Npfr1h0 qr1b qr1 vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rstr_n
Npfr1h1 qr1b rstr_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rstr_n
Nnfr1h0 qr1b qr1 fr1h_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rstr_n
Nnfr1h1 fr1h_n0 rstr_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rstr_n
Npfr1ga fr1g_p qr1b vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npfr1gc qr1 rck fr1g_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnfr1gc qr1 rckb fr1g_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnfr1ga fr1g_n qr1b vss vss nmos_rvt nfin=1 $ weak slave feedback
Npfr2ma fr2m_p qr1 vdd vdd pmos_rvt nfin=2 $ master input, forced high on rstr_n
Npfr2mr fr2m_p rstr_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rstr_n
Npfr2mc fr2_x rck fr2m_p vdd pmos_rvt nfin=2 $ master input, forced high on rstr_n
Nnfr2mc fr2_x rckb fr2m_n vss nmos_rvt nfin=2 $ master input, forced high on rstr_n
Nnfr2ma fr2m_n qr1 fr2m_r vss nmos_rvt nfin=2 $ master input, forced high on rstr_n
Nnfr2mr fr2m_r rstr_n vss vss nmos_rvt nfin=2 $ master input, forced high on rstr_n
Nnfr2k0 fr2_y fr2_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rstr
Nnfr2k1 fr2_y rstr vss vss nmos_rvt nfin=1 $ master keeper, clears on rstr
Npfr2k0 fr2_y fr2_x fr2k_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rstr
Npfr2k1 fr2k_p0 rstr vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rstr
Npfr2fa fr2f_p fr2_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npfr2fc fr2_x rckb fr2f_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnfr2fc fr2_x rck fr2f_n vss nmos_rvt nfin=1 $ weak master feedback
Nnfr2fa fr2f_n fr2_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npfr2sa fr2s_p fr2_x vdd vdd pmos_rvt nfin=1 $ slave, drives q
Npfr2sc qr rckb fr2s_p vdd pmos_rvt nfin=1 $ slave, drives q
Nnfr2sc qr rck fr2s_n vss nmos_rvt nfin=1 $ slave, drives q
Nnfr2sa fr2s_n fr2_x vss vss nmos_rvt nfin=1 $ slave, drives q
Npfr2h0 qrb qr vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rstr_n
Npfr2h1 qrb rstr_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rstr_n
Nnfr2h0 qrb qr fr2h_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rstr_n
Nnfr2h1 fr2h_n0 rstr_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rstr_n
Npfr2ga fr2g_p qrb vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npfr2gc qr rck fr2g_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnfr2gc qr rckb fr2g_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnfr2ga fr2g_n qrb vss vss nmos_rvt nfin=1 $ weak slave feedback

* OUTPUT GATE
Npod0 gd clk_dco vdd vdd pmos_rvt nfin=2 $ clock input on top, balanced edges
Npod1 gd qd vdd vdd pmos_rvt nfin=2 $ clock input on top, balanced edges
Nnod0 gd clk_dco od_n0 vss nmos_rvt nfin=2 $ clock input on top, balanced edges
Nnod1 od_n0 qd vss vss nmos_rvt nfin=2 $ clock input on top, balanced edges
Npor0 gr clk_ref vdd vdd pmos_rvt nfin=2 $ clock input on top, balanced edges
Npor1 gr qr vdd vdd pmos_rvt nfin=2 $ clock input on top, balanced edges
Nnor0 gr clk_ref or_n0 vss nmos_rvt nfin=2 $ clock input on top, balanced edges
Nnor1 or_n0 qr vss vss nmos_rvt nfin=2 $ clock input on top, balanced edges
Npout0 out gd vdd vdd pmos_rvt nfin=2 $ drives the clock driver input
Npout1 out gr vdd vdd pmos_rvt nfin=2 $ drives the clock driver input
Nnout0 out gd out_n0 vss nmos_rvt nfin=2 $ drives the clock driver input
Nnout1 out_n0 gr vss vss nmos_rvt nfin=2 $ drives the clock driver input

Cwrst rst vss {cwire*cspread}
Cwlorb lorb vss {cwire*cspread}
Cwrstrn0 rstr_n0 vss {cwire*cspread}
Cwrstr rstr vss {cwire*cspread}
Cwrstrn rstr_n vss {cwire*cspread}
Cwseldp0 seld_p0 vss {cwire*cspread}
Cwseldn seld_n vss {cwire*cspread}
Cwdck dck vss {cwire*cspread}
Cwdckb dckb vss {cwire*cspread}
Cwdap0 da_p0 vss {cwire*cspread}
Cwda da vss {cwire*cspread}
Cwfa1mp fa1m_p vss {cwire*cspread}
Cwfa1mn fa1m_n vss {cwire*cspread}
Cwfa1mr fa1m_r vss {cwire*cspread}
Cwfa1x fa1_x vss {cwire*cspread}
Cwfa1kp0 fa1k_p0 vss {cwire*cspread}
Cwfa1y fa1_y vss {cwire*cspread}
Cwfa1fp fa1f_p vss {cwire*cspread}
Cwfa1fn fa1f_n vss {cwire*cspread}
Cwfa1sp fa1s_p vss {cwire*cspread}
Cwfa1sn fa1s_n vss {cwire*cspread}
Cwqa1 qa1 vss {cwire*cspread}
Cwfa1hn0 fa1h_n0 vss {cwire*cspread}
Cwqa1b qa1b vss {cwire*cspread}
Cwfa1gp fa1g_p vss {cwire*cspread}
Cwfa1gn fa1g_n vss {cwire*cspread}
Cwfa2mp fa2m_p vss {cwire*cspread}
Cwfa2mn fa2m_n vss {cwire*cspread}
Cwfa2mr fa2m_r vss {cwire*cspread}
Cwfa2x fa2_x vss {cwire*cspread}
Cwfa2kp0 fa2k_p0 vss {cwire*cspread}
Cwfa2y fa2_y vss {cwire*cspread}
Cwfa2fp fa2f_p vss {cwire*cspread}
Cwfa2fn fa2f_n vss {cwire*cspread}
Cwfa2sp fa2s_p vss {cwire*cspread}
Cwfa2sn fa2s_n vss {cwire*cspread}
Cwqd qd vss {cwire*cspread}
Cwfa2hn0 fa2h_n0 vss {cwire*cspread}
Cwqdb qdb vss {cwire*cspread}
Cwfa2gp fa2g_p vss {cwire*cspread}
Cwfa2gn fa2g_n vss {cwire*cspread}
Cwrck rck vss {cwire*cspread}
Cwrckb rckb vss {cwire*cspread}
Cwrap0 ra_p0 vss {cwire*cspread}
Cwrap1 ra_p1 vss {cwire*cspread}
Cwra ra vss {cwire*cspread}
Cwfr1mp fr1m_p vss {cwire*cspread}
Cwfr1mn fr1m_n vss {cwire*cspread}
Cwfr1mr fr1m_r vss {cwire*cspread}
Cwfr1x fr1_x vss {cwire*cspread}
Cwfr1kp0 fr1k_p0 vss {cwire*cspread}
Cwfr1y fr1_y vss {cwire*cspread}
Cwfr1fp fr1f_p vss {cwire*cspread}
Cwfr1fn fr1f_n vss {cwire*cspread}
Cwfr1sp fr1s_p vss {cwire*cspread}
Cwfr1sn fr1s_n vss {cwire*cspread}
Cwqr1 qr1 vss {cwire*cspread}
Cwfr1hn0 fr1h_n0 vss {cwire*cspread}
Cwqr1b qr1b vss {cwire*cspread}
Cwfr1gp fr1g_p vss {cwire*cspread}
Cwfr1gn fr1g_n vss {cwire*cspread}
Cwfr2mp fr2m_p vss {cwire*cspread}
Cwfr2mn fr2m_n vss {cwire*cspread}
Cwfr2mr fr2m_r vss {cwire*cspread}
Cwfr2x fr2_x vss {cwire*cspread}
Cwfr2kp0 fr2k_p0 vss {cwire*cspread}
Cwfr2y fr2_y vss {cwire*cspread}
Cwfr2fp fr2f_p vss {cwire*cspread}
Cwfr2fn fr2f_n vss {cwire*cspread}
Cwfr2sp fr2s_p vss {cwire*cspread}
Cwfr2sn fr2s_n vss {cwire*cspread}
Cwqr qr vss {cwire*cspread}
Cwfr2hn0 fr2h_n0 vss {cwire*cspread}
Cwqrb qrb vss {cwire*cspread}
Cwfr2gp fr2g_p vss {cwire*cspread}
Cwfr2gn fr2g_n vss {cwire*cspread}
Cwodn0 od_n0 vss {cwire*cspread}
Cwgd gd vss {cwire*cspread}
Cworn0 or_n0 vss {cwire*cspread}
Cwgr gr vss {cwire*cspread}
Cwoutn0 out_n0 vss {cwire*cspread}
Cwout out vss {cwire*cspread}
.ends
