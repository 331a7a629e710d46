.subckt divider vdd vss clk m3 m2 m1 m0 rst_n out s4 s3 s2 s1 s0
* Johnson counter s0..s4. Bits past the active length are held at 0, so every
* count starts from 10000 and a new M can take over at any start. Odd M drops
* the all-zero state, so the move from 0..01 back to 10..0 changes two bits
* (s0 rises as the last active bit falls). m2 is not needed to tell 6 to 10 apart.

* RESET AND CLOCK
Nprst rst rst_n vdd vdd pmos_rvt nfin=2 $ seven gates
Nnrst rst rst_n vss vss nmos_rvt nfin=2 $ seven gates
Npckb ckb clk vdd vdd pmos_rvt nfin=5 $ 37 clock fins and the ck inverter
Nnckb ckb clk vss vss nmos_rvt nfin=4 $ 37 clock fins and the ck inverter
Npck ck ckb vdd vdd pmos_rvt nfin=5 $ 37 clock fins
Nnck ck ckb vss vss nmos_rvt nfin=4 $ 37 clock fins
* ck lags ckb by one gate. The flops are clocked-inverter pairs, which pass
* nothing during either clock overlap, so this skew needs no hold margin.

* STATE
Npf0ma f0m_p d0 vdd vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Npf0mr f0m_p rst_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rst_n
Npf0mc f0_x ck f0m_p vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf0mc f0_x ckb f0m_n vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf0ma f0m_n d0 f0m_r vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf0mr f0m_r rst_n vss vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf0k0 f0_y f0_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Nnf0k1 f0_y rst vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Npf0k0 f0_y f0_x f0k_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf0k1 f0k_p0 rst vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf0fa f0f_p f0_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npf0fc f0_x ckb f0f_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnf0fc f0_x ck f0f_n vss nmos_rvt nfin=1 $ weak master feedback
Nnf0fa f0f_n f0_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npf0sa f0s_p f0_x vdd vdd pmos_rvt nfin=2 $ slave, drives q
Npf0sc s0 ckb f0s_p vdd pmos_rvt nfin=2 $ slave, drives q
Nnf0sc s0 ck f0s_n vss nmos_rvt nfin=2 $ slave, drives q
Nnf0sa f0s_n f0_x vss vss nmos_rvt nfin=2 $ slave, drives q
Npf0h0 s0b s0 vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Npf0h1 s0b rst_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Nnf0h0 s0b s0 f0h_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Nnf0h1 f0h_n0 rst_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Npf0ga f0g_p s0b vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npf0gc s0 ck f0g_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnf0gc s0 ckb f0g_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnf0ga f0g_n s0b vss vss nmos_rvt nfin=1 $ weak slave feedback

Npf1ma f1m_p s0 vdd vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Npf1mr f1m_p rst_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rst_n
Npf1mc f1_x ck f1m_p vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf1mc f1_x ckb f1m_n vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf1ma f1m_n s0 f1m_r vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf1mr f1m_r rst_n vss vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf1k0 f1_y f1_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Nnf1k1 f1_y rst vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Npf1k0 f1_y f1_x f1k_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf1k1 f1k_p0 rst vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf1fa f1f_p f1_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npf1fc f1_x ckb f1f_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnf1fc f1_x ck f1f_n vss nmos_rvt nfin=1 $ weak master feedback
Nnf1fa f1f_n f1_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npf1sa f1s_p f1_x vdd vdd pmos_rvt nfin=2 $ slave, drives q
Npf1sc s1 ckb f1s_p vdd pmos_rvt nfin=2 $ slave, drives q
Nnf1sc s1 ck f1s_n vss nmos_rvt nfin=2 $ slave, drives q
Nnf1sa f1s_n f1_x vss vss nmos_rvt nfin=2 $ slave, drives q
Npf1h0 s1b s1 vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Npf1h1 s1b rst_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Nnf1h0 s1b s1 f1h_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Nnf1h1 f1h_n0 rst_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Npf1ga f1g_p s1b vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npf1gc s1 ck f1g_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnf1gc s1 ckb f1g_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnf1ga f1g_n s1b vss vss nmos_rvt nfin=1 $ weak slave feedback

Npf2ma f2m_p s1 vdd vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Npf2mr f2m_p rst_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rst_n
Npf2mc f2_x ck f2m_p vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf2mc f2_x ckb f2m_n vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf2ma f2m_n s1 f2m_r vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf2mr f2m_r rst_n vss vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf2k0 f2_y f2_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Nnf2k1 f2_y rst vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Npf2k0 f2_y f2_x f2k_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf2k1 f2k_p0 rst vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf2fa f2f_p f2_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npf2fc f2_x ckb f2f_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnf2fc f2_x ck f2f_n vss nmos_rvt nfin=1 $ weak master feedback
Nnf2fa f2f_n f2_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npf2sa f2s_p f2_x vdd vdd pmos_rvt nfin=2 $ slave, drives q
Npf2sc s2 ckb f2s_p vdd pmos_rvt nfin=2 $ slave, drives q
Nnf2sc s2 ck f2s_n vss nmos_rvt nfin=2 $ slave, drives q
Nnf2sa f2s_n f2_x vss vss nmos_rvt nfin=2 $ slave, drives q
Npf2h0 s2b s2 vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Npf2h1 s2b rst_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Nnf2h0 s2b s2 f2h_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Nnf2h1 f2h_n0 rst_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Npf2ga f2g_p s2b vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npf2gc s2 ck f2g_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnf2gc s2 ckb f2g_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnf2ga f2g_n s2b vss vss nmos_rvt nfin=1 $ weak slave feedback

Npf3ma f3m_p d3 vdd vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Npf3mr f3m_p rst_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rst_n
Npf3mc f3_x ck f3m_p vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf3mc f3_x ckb f3m_n vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf3ma f3m_n d3 f3m_r vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf3mr f3m_r rst_n vss vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf3k0 f3_y f3_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Nnf3k1 f3_y rst vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Npf3k0 f3_y f3_x f3k_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf3k1 f3k_p0 rst vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf3fa f3f_p f3_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npf3fc f3_x ckb f3f_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnf3fc f3_x ck f3f_n vss nmos_rvt nfin=1 $ weak master feedback
Nnf3fa f3f_n f3_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npf3sa f3s_p f3_x vdd vdd pmos_rvt nfin=2 $ slave, drives q
Npf3sc s3 ckb f3s_p vdd pmos_rvt nfin=2 $ slave, drives q
Nnf3sc s3 ck f3s_n vss nmos_rvt nfin=2 $ slave, drives q
Nnf3sa f3s_n f3_x vss vss nmos_rvt nfin=2 $ slave, drives q
Npf3h0 s3b s3 vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Npf3h1 s3b rst_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Nnf3h0 s3b s3 f3h_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Nnf3h1 f3h_n0 rst_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Npf3ga f3g_p s3b vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npf3gc s3 ck f3g_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnf3gc s3 ckb f3g_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnf3ga f3g_n s3b vss vss nmos_rvt nfin=1 $ weak slave feedback

Npf4ma f4m_p d4 vdd vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Npf4mr f4m_p rst_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rst_n
Npf4mc f4_x ck f4m_p vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf4mc f4_x ckb f4m_n vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf4ma f4m_n d4 f4m_r vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf4mr f4m_r rst_n vss vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnf4k0 f4_y f4_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Nnf4k1 f4_y rst vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Npf4k0 f4_y f4_x f4k_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf4k1 f4k_p0 rst vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npf4fa f4f_p f4_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npf4fc f4_x ckb f4f_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnf4fc f4_x ck f4f_n vss nmos_rvt nfin=1 $ weak master feedback
Nnf4fa f4f_n f4_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npf4sa f4s_p f4_x vdd vdd pmos_rvt nfin=2 $ slave, drives q
Npf4sc s4 ckb f4s_p vdd pmos_rvt nfin=2 $ slave, drives q
Nnf4sc s4 ck f4s_n vss nmos_rvt nfin=2 $ slave, drives q
Nnf4sa f4s_n f4_x vss vss nmos_rvt nfin=2 $ slave, drives q
Npf4h0 s4b s4 vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Npf4h1 s4b rst_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Nnf4h0 s4b s4 f4h_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Nnf4h1 f4h_n0 rst_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Npf4ga f4g_p s4b vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npf4gc s4 ck f4g_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnf4gc s4 ckb f4g_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnf4ga f4g_n s4b vss vss nmos_rvt nfin=1 $ weak slave feedback

* RETIMED OUTPUT
* A copy of s0 in its own flop, so the stop edge sees one fixed clock-to-q.
Npfoma fom_p d0 vdd vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Npfomr fom_p rst_n vdd vdd pmos_rvt nfin=1 $ master input, forced high on rst_n
Npfomc fo_x ck fom_p vdd pmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfomc fo_x ckb fom_n vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfoma fom_n d0 fom_r vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfomr fom_r rst_n vss vss nmos_rvt nfin=2 $ master input, forced high on rst_n
Nnfok0 fo_y fo_x vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Nnfok1 fo_y rst vss vss nmos_rvt nfin=1 $ master keeper, clears on rst
Npfok0 fo_y fo_x fok_p0 vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npfok1 fok_p0 rst vdd vdd pmos_rvt nfin=2 $ master keeper, clears on rst
Npfofa fof_p fo_y vdd vdd pmos_rvt nfin=1 $ weak master feedback
Npfofc fo_x ckb fof_p vdd pmos_rvt nfin=1 $ weak master feedback
Nnfofc fo_x ck fof_n vss nmos_rvt nfin=1 $ weak master feedback
Nnfofa fof_n fo_y vss vss nmos_rvt nfin=1 $ weak master feedback
Npfosa fos_p fo_x vdd vdd pmos_rvt nfin=3 $ slave, drives q
Npfosc out ckb fos_p vdd pmos_rvt nfin=3 $ slave, drives q
Nnfosc out ck fos_n vss nmos_rvt nfin=3 $ slave, drives q
Nnfosa fos_n fo_x vss vss nmos_rvt nfin=3 $ slave, drives q
Npfoh0 outb out vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Npfoh1 outb rst_n vdd vdd pmos_rvt nfin=1 $ slave keeper, clears on rst_n
Nnfoh0 outb out foh_n0 vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Nnfoh1 foh_n0 rst_n vss vss nmos_rvt nfin=2 $ slave keeper, clears on rst_n
Npfoga fog_p outb vdd vdd pmos_rvt nfin=1 $ weak slave feedback
Npfogc out ck fog_p vdd pmos_rvt nfin=1 $ weak slave feedback
Nnfogc out ckb fog_n vss nmos_rvt nfin=1 $ weak slave feedback
Nnfoga fog_n outb vss vss nmos_rvt nfin=1 $ weak slave feedback

* LOAD OF M
* The latches are open through state 10000 and close as s1 rises. No next
* state depends on M there, so a change of m can only act from one count start on.
* They are also open in reset, which gives the operating point a defined state.
Nnstart0 start s1 vss vss nmos_rvt nfin=1 $ state 10000
Nnstart1 start s0b vss vss nmos_rvt nfin=1 $ state 10000
Npstart0 start s1 start_p0 vdd pmos_rvt nfin=2 $ state 10000
Npstart1 start_p0 s0b vdd vdd pmos_rvt nfin=2 $ state 10000
Nntcb0 tcb start vss vss nmos_rvt nfin=1 $ three latch enables
Nntcb1 tcb rst vss vss nmos_rvt nfin=1 $ three latch enables
Nptcb0 tcb start tcb_p0 vdd pmos_rvt nfin=2 $ three latch enables
Nptcb1 tcb_p0 rst vdd vdd pmos_rvt nfin=2 $ three latch enables
Nptc tc tcb vdd vdd pmos_rvt nfin=1 $ three latch enables
Nntc tc tcb vss vss nmos_rvt nfin=1 $ three latch enables
Npl0ia l0i_p m0 vdd vdd pmos_rvt nfin=1 $ latch input, timing relaxed
Npl0ic ml0b tcb l0i_p vdd pmos_rvt nfin=1 $ latch input, timing relaxed
Nnl0ic ml0b tc l0i_n vss nmos_rvt nfin=1 $ latch input, timing relaxed
Nnl0ia l0i_n m0 vss vss nmos_rvt nfin=1 $ latch input, timing relaxed
Npl0 ml0 ml0b vdd vdd pmos_rvt nfin=1 $ latch output to decode
Nnl0 ml0 ml0b vss vss nmos_rvt nfin=1 $ latch output to decode
Npl0ka l0k_p ml0 vdd vdd pmos_rvt nfin=1 $ latch keeper
Npl0kc ml0b tc l0k_p vdd pmos_rvt nfin=1 $ latch keeper
Nnl0kc ml0b tcb l0k_n vss nmos_rvt nfin=1 $ latch keeper
Nnl0ka l0k_n ml0 vss vss nmos_rvt nfin=1 $ latch keeper
Npl1ia l1i_p m1 vdd vdd pmos_rvt nfin=1 $ latch input, timing relaxed
Npl1ic ml1b tcb l1i_p vdd pmos_rvt nfin=1 $ latch input, timing relaxed
Nnl1ic ml1b tc l1i_n vss nmos_rvt nfin=1 $ latch input, timing relaxed
Nnl1ia l1i_n m1 vss vss nmos_rvt nfin=1 $ latch input, timing relaxed
Npl1 ml1 ml1b vdd vdd pmos_rvt nfin=1 $ latch output to decode
Nnl1 ml1 ml1b vss vss nmos_rvt nfin=1 $ latch output to decode
Npl1ka l1k_p ml1 vdd vdd pmos_rvt nfin=1 $ latch keeper
Npl1kc ml1b tc l1k_p vdd pmos_rvt nfin=1 $ latch keeper
Nnl1kc ml1b tcb l1k_n vss nmos_rvt nfin=1 $ latch keeper
Nnl1ka l1k_n ml1 vss vss nmos_rvt nfin=1 $ latch keeper
Npl3ia l3i_p m3 vdd vdd pmos_rvt nfin=1 $ latch input, timing relaxed
Npl3ic ml3b tcb l3i_p vdd pmos_rvt nfin=1 $ latch input, timing relaxed
Nnl3ic ml3b tc l3i_n vss nmos_rvt nfin=1 $ latch input, timing relaxed
Nnl3ia l3i_n m3 vss vss nmos_rvt nfin=1 $ latch input, timing relaxed
Npl3 ml3 ml3b vdd vdd pmos_rvt nfin=1 $ latch output to decode
Nnl3 ml3 ml3b vss vss nmos_rvt nfin=1 $ latch output to decode
Npl3ka l3k_p ml3 vdd vdd pmos_rvt nfin=1 $ latch keeper
Npl3kc ml3b tc l3k_p vdd pmos_rvt nfin=1 $ latch keeper
Nnl3kc ml3b tcb l3k_n vss nmos_rvt nfin=1 $ latch keeper
Nnl3ka l3k_n ml3 vss vss nmos_rvt nfin=1 $ latch keeper

* DECODE
Nnsel60 sel6 ml3 vss vss nmos_rvt nfin=1 $ static after load
Nnsel61 sel6 ml0 vss vss nmos_rvt nfin=1 $ static after load
Npsel60 sel6 ml3 sel6_p0 vdd pmos_rvt nfin=2 $ static after load
Npsel61 sel6_p0 ml0 vdd vdd pmos_rvt nfin=2 $ static after load
Nnsel70 sel7 ml3 vss vss nmos_rvt nfin=1 $ static after load
Nnsel71 sel7 ml0b vss vss nmos_rvt nfin=1 $ static after load
Npsel70 sel7 ml3 sel7_p0 vdd pmos_rvt nfin=2 $ static after load
Npsel71 sel7_p0 ml0b vdd vdd pmos_rvt nfin=2 $ static after load
Nnsel80 sel8 ml3b vss vss nmos_rvt nfin=1 $ static after load
Nnsel81 sel8 ml1 vss vss nmos_rvt nfin=1 $ static after load
Nnsel82 sel8 ml0 vss vss nmos_rvt nfin=1 $ static after load
Npsel80 sel8 ml3b sel8_p0 vdd pmos_rvt nfin=2 $ static after load
Npsel81 sel8_p0 ml1 sel8_p1 vdd pmos_rvt nfin=2 $ static after load
Npsel82 sel8_p1 ml0 vdd vdd pmos_rvt nfin=2 $ static after load
Nnsel90 sel9 ml3b vss vss nmos_rvt nfin=1 $ static after load
Nnsel91 sel9 ml0b vss vss nmos_rvt nfin=1 $ static after load
Npsel90 sel9 ml3b sel9_p0 vdd pmos_rvt nfin=2 $ static after load
Npsel91 sel9_p0 ml0b vdd vdd pmos_rvt nfin=2 $ static after load
Nnsel100 sel10 ml3b vss vss nmos_rvt nfin=1 $ static after load
Nnsel101 sel10 ml1b vss vss nmos_rvt nfin=1 $ static after load
Npsel100 sel10 ml3b sel10_p0 vdd pmos_rvt nfin=2 $ static after load
Npsel101 sel10_p0 ml1b vdd vdd pmos_rvt nfin=2 $ static after load
Nnen4b0 en4b sel9 vss vss nmos_rvt nfin=1 $ static after load
Nnen4b1 en4b sel10 vss vss nmos_rvt nfin=1 $ static after load
Npen4b0 en4b sel9 en4b_p0 vdd pmos_rvt nfin=2 $ static after load
Npen4b1 en4b_p0 sel10 vdd vdd pmos_rvt nfin=2 $ static after load

* FEEDBACK
Npt60 t6 s2 vdd vdd pmos_rvt nfin=1 $ state input on top of the stack
Npt61 t6 sel6 vdd vdd pmos_rvt nfin=1 $ state input on top of the stack
Nnt60 t6 s2 t6_n0 vss nmos_rvt nfin=2 $ state input on top of the stack
Nnt61 t6_n0 sel6 vss vss nmos_rvt nfin=2 $ state input on top of the stack
Npt70 t7 s2 vdd vdd pmos_rvt nfin=1 $ three in series
Npt71 t7 s3 vdd vdd pmos_rvt nfin=1 $ three in series
Npt72 t7 sel7 vdd vdd pmos_rvt nfin=1 $ three in series
Nnt70 t7 s2 t7_n0 vss nmos_rvt nfin=3 $ three in series
Nnt71 t7_n0 s3 t7_n1 vss nmos_rvt nfin=3 $ three in series
Nnt72 t7_n1 sel7 vss vss nmos_rvt nfin=3 $ three in series
Npt80 t8 s3 vdd vdd pmos_rvt nfin=1 $ state input on top of the stack
Npt81 t8 sel8 vdd vdd pmos_rvt nfin=1 $ state input on top of the stack
Nnt80 t8 s3 t8_n0 vss nmos_rvt nfin=2 $ state input on top of the stack
Nnt81 t8_n0 sel8 vss vss nmos_rvt nfin=2 $ state input on top of the stack
Npt90 t9 s3 vdd vdd pmos_rvt nfin=1 $ three in series
Npt91 t9 s4 vdd vdd pmos_rvt nfin=1 $ three in series
Npt92 t9 sel9 vdd vdd pmos_rvt nfin=1 $ three in series
Nnt90 t9 s3 t9_n0 vss nmos_rvt nfin=3 $ three in series
Nnt91 t9_n0 s4 t9_n1 vss nmos_rvt nfin=3 $ three in series
Nnt92 t9_n1 sel9 vss vss nmos_rvt nfin=3 $ three in series
Npt100 t10 s4 vdd vdd pmos_rvt nfin=1 $ state input on top of the stack
Npt101 t10 sel10 vdd vdd pmos_rvt nfin=1 $ state input on top of the stack
Nnt100 t10 s4 t10_n0 vss nmos_rvt nfin=2 $ state input on top of the stack
Nnt101 t10_n0 sel10 vss vss nmos_rvt nfin=2 $ state input on top of the stack
Npu10 u1 t6 vdd vdd pmos_rvt nfin=2 $ three in series
Npu11 u1 t7 vdd vdd pmos_rvt nfin=2 $ three in series
Npu12 u1 t8 vdd vdd pmos_rvt nfin=2 $ three in series
Nnu10 u1 t6 u1_n0 vss nmos_rvt nfin=3 $ three in series
Nnu11 u1_n0 t7 u1_n1 vss nmos_rvt nfin=3 $ three in series
Nnu12 u1_n1 t8 vss vss nmos_rvt nfin=3 $ three in series
Npu20 u2 t9 vdd vdd pmos_rvt nfin=2 $ two in series
Npu21 u2 t10 vdd vdd pmos_rvt nfin=2 $ two in series
Nnu20 u2 t9 u2_n0 vss nmos_rvt nfin=2 $ two in series
Nnu21 u2_n0 t10 vss vss nmos_rvt nfin=2 $ two in series
* A one may enter s0 only behind a full run of zeros, which leads any
* state outside the count back into it within four clocks.
Npen3 en3 sel6 vdd vdd pmos_rvt nfin=1 $ static after load
Nnen3 en3 sel6 vss vss nmos_rvt nfin=1 $ static after load
Npen4 en4 en4b vdd vdd pmos_rvt nfin=1 $ static after load
Nnen4 en4 en4b vss vss nmos_rvt nfin=1 $ static after load
Nnh1 h s1 vss vss nmos_rvt nfin=1 $ h is 1 when s1 up to the last but one active bit are 0
Nnh2 h s2 h_n2 vss nmos_rvt nfin=1 $ s2 counts from M = 7
Nnh3 h_n2 en3 vss vss nmos_rvt nfin=1 $ s2 counts from M = 7
Nnh4 h s3 h_n4 vss nmos_rvt nfin=1 $ s3 counts from M = 9
Nnh5 h_n4 en4 vss vss nmos_rvt nfin=1 $ s3 counts from M = 9
Nph1 h_p1 s1 vdd vdd pmos_rvt nfin=2 $ three in series
Nph2 h_p2 s2 h_p1 vdd pmos_rvt nfin=2 $ three in series
Nph3 h_p2 en3 h_p1 vdd pmos_rvt nfin=2 $ three in series
Nph4 h s3 h_p2 vdd pmos_rvt nfin=2 $ three in series
Nph5 h en4 h_p2 vdd pmos_rvt nfin=2 $ three in series
Nnv0 v s0 vss vss nmos_rvt nfin=1 $ blocks a one behind a one
Nnv1 v h vss vss nmos_rvt nfin=1 $ blocks a one behind a one
Npv0 v s0 v_p0 vdd pmos_rvt nfin=2 $ blocks a one behind a one
Npv1 v_p0 h vdd vdd pmos_rvt nfin=2 $ blocks a one behind a one
Nnd00 d0 u1 vss vss nmos_rvt nfin=2 $ drives two master inputs
Nnd01 d0 u2 vss vss nmos_rvt nfin=2 $ drives two master inputs
Nnd02 d0 v vss vss nmos_rvt nfin=2 $ drives two master inputs
Npd00 d0 u1 d0_p0 vdd pmos_rvt nfin=4 $ drives two master inputs
Npd01 d0_p0 u2 d0_p1 vdd pmos_rvt nfin=4 $ drives two master inputs
Npd02 d0_p1 v vdd vdd pmos_rvt nfin=4 $ drives two master inputs
Nnd30 d3 s2b vss vss nmos_rvt nfin=1 $ s3 held at 0 for M = 6
Nnd31 d3 sel6 vss vss nmos_rvt nfin=1 $ s3 held at 0 for M = 6
Npd30 d3 s2b d3_p0 vdd pmos_rvt nfin=2 $ s3 held at 0 for M = 6
Npd31 d3_p0 sel6 vdd vdd pmos_rvt nfin=2 $ s3 held at 0 for M = 6
Nnd40 d4 s3b vss vss nmos_rvt nfin=1 $ s4 held at 0 for M below 9
Nnd41 d4 en4b vss vss nmos_rvt nfin=1 $ s4 held at 0 for M below 9
Npd40 d4 s3b d4_p0 vdd pmos_rvt nfin=2 $ s4 held at 0 for M below 9
Npd41 d4_p0 en4b vdd vdd pmos_rvt nfin=2 $ s4 held at 0 for M below 9

Cwrst rst vss {cwire*cspread}
Cwckb ckb vss {cwire*cspread}
Cwck ck vss {cwire*cspread}
Cwf0mp f0m_p vss {cwire*cspread}
Cwf0mn f0m_n vss {cwire*cspread}
Cwf0mr f0m_r vss {cwire*cspread}
Cwf0x f0_x vss {cwire*cspread}
Cwf0kp0 f0k_p0 vss {cwire*cspread}
Cwf0y f0_y vss {cwire*cspread}
Cwf0fp f0f_p vss {cwire*cspread}
Cwf0fn f0f_n vss {cwire*cspread}
Cwf0sp f0s_p vss {cwire*cspread}
Cwf0sn f0s_n vss {cwire*cspread}
Cws0 s0 vss {cwire*cspread}
Cwf0hn0 f0h_n0 vss {cwire*cspread}
Cws0b s0b vss {cwire*cspread}
Cwf0gp f0g_p vss {cwire*cspread}
Cwf0gn f0g_n vss {cwire*cspread}
Cwf1mp f1m_p vss {cwire*cspread}
Cwf1mn f1m_n vss {cwire*cspread}
Cwf1mr f1m_r vss {cwire*cspread}
Cwf1x f1_x vss {cwire*cspread}
Cwf1kp0 f1k_p0 vss {cwire*cspread}
Cwf1y f1_y vss {cwire*cspread}
Cwf1fp f1f_p vss {cwire*cspread}
Cwf1fn f1f_n vss {cwire*cspread}
Cwf1sp f1s_p vss {cwire*cspread}
Cwf1sn f1s_n vss {cwire*cspread}
Cws1 s1 vss {cwire*cspread}
Cwf1hn0 f1h_n0 vss {cwire*cspread}
Cws1b s1b vss {cwire*cspread}
Cwf1gp f1g_p vss {cwire*cspread}
Cwf1gn f1g_n vss {cwire*cspread}
Cwf2mp f2m_p vss {cwire*cspread}
Cwf2mn f2m_n vss {cwire*cspread}
Cwf2mr f2m_r vss {cwire*cspread}
Cwf2x f2_x vss {cwire*cspread}
Cwf2kp0 f2k_p0 vss {cwire*cspread}
Cwf2y f2_y vss {cwire*cspread}
Cwf2fp f2f_p vss {cwire*cspread}
Cwf2fn f2f_n vss {cwire*cspread}
Cwf2sp f2s_p vss {cwire*cspread}
Cwf2sn f2s_n vss {cwire*cspread}
Cws2 s2 vss {cwire*cspread}
Cwf2hn0 f2h_n0 vss {cwire*cspread}
Cws2b s2b vss {cwire*cspread}
Cwf2gp f2g_p vss {cwire*cspread}
Cwf2gn f2g_n vss {cwire*cspread}
Cwf3mp f3m_p vss {cwire*cspread}
Cwf3mn f3m_n vss {cwire*cspread}
Cwf3mr f3m_r vss {cwire*cspread}
Cwf3x f3_x vss {cwire*cspread}
Cwf3kp0 f3k_p0 vss {cwire*cspread}
Cwf3y f3_y vss {cwire*cspread}
Cwf3fp f3f_p vss {cwire*cspread}
Cwf3fn f3f_n vss {cwire*cspread}
Cwf3sp f3s_p vss {cwire*cspread}
Cwf3sn f3s_n vss {cwire*cspread}
Cws3 s3 vss {cwire*cspread}
Cwf3hn0 f3h_n0 vss {cwire*cspread}
Cws3b s3b vss {cwire*cspread}
Cwf3gp f3g_p vss {cwire*cspread}
Cwf3gn f3g_n vss {cwire*cspread}
Cwf4mp f4m_p vss {cwire*cspread}
Cwf4mn f4m_n vss {cwire*cspread}
Cwf4mr f4m_r vss {cwire*cspread}
Cwf4x f4_x vss {cwire*cspread}
Cwf4kp0 f4k_p0 vss {cwire*cspread}
Cwf4y f4_y vss {cwire*cspread}
Cwf4fp f4f_p vss {cwire*cspread}
Cwf4fn f4f_n vss {cwire*cspread}
Cwf4sp f4s_p vss {cwire*cspread}
Cwf4sn f4s_n vss {cwire*cspread}
Cws4 s4 vss {cwire*cspread}
Cwf4hn0 f4h_n0 vss {cwire*cspread}
Cws4b s4b vss {cwire*cspread}
Cwf4gp f4g_p vss {cwire*cspread}
Cwf4gn f4g_n vss {cwire*cspread}
Cwfomp fom_p vss {cwire*cspread}
Cwfomn fom_n vss {cwire*cspread}
Cwfomr fom_r vss {cwire*cspread}
Cwfox fo_x vss {cwire*cspread}
Cwfokp0 fok_p0 vss {cwire*cspread}
Cwfoy fo_y vss {cwire*cspread}
Cwfofp fof_p vss {cwire*cspread}
Cwfofn fof_n vss {cwire*cspread}
Cwfosp fos_p vss {cwire*cspread}
Cwfosn fos_n vss {cwire*cspread}
Cwout out vss {cwire*cspread}
Cwfohn0 foh_n0 vss {cwire*cspread}
Cwoutb outb vss {cwire*cspread}
Cwfogp fog_p vss {cwire*cspread}
Cwfogn fog_n vss {cwire*cspread}
Cwstartp0 start_p0 vss {cwire*cspread}
Cwstart start vss {cwire*cspread}
Cwtcbp0 tcb_p0 vss {cwire*cspread}
Cwtcb tcb vss {cwire*cspread}
Cwtc tc vss {cwire*cspread}
Cwl0ip l0i_p vss {cwire*cspread}
Cwl0in l0i_n vss {cwire*cspread}
Cwml0b ml0b vss {cwire*cspread}
Cwml0 ml0 vss {cwire*cspread}
Cwl0kp l0k_p vss {cwire*cspread}
Cwl0kn l0k_n vss {cwire*cspread}
Cwl1ip l1i_p vss {cwire*cspread}
Cwl1in l1i_n vss {cwire*cspread}
Cwml1b ml1b vss {cwire*cspread}
Cwml1 ml1 vss {cwire*cspread}
Cwl1kp l1k_p vss {cwire*cspread}
Cwl1kn l1k_n vss {cwire*cspread}
Cwl3ip l3i_p vss {cwire*cspread}
Cwl3in l3i_n vss {cwire*cspread}
Cwml3b ml3b vss {cwire*cspread}
Cwml3 ml3 vss {cwire*cspread}
Cwl3kp l3k_p vss {cwire*cspread}
Cwl3kn l3k_n vss {cwire*cspread}
Cwsel6p0 sel6_p0 vss {cwire*cspread}
Cwsel6 sel6 vss {cwire*cspread}
Cwsel7p0 sel7_p0 vss {cwire*cspread}
Cwsel7 sel7 vss {cwire*cspread}
Cwsel8p0 sel8_p0 vss {cwire*cspread}
Cwsel8p1 sel8_p1 vss {cwire*cspread}
Cwsel8 sel8 vss {cwire*cspread}
Cwsel9p0 sel9_p0 vss {cwire*cspread}
Cwsel9 sel9 vss {cwire*cspread}
Cwsel10p0 sel10_p0 vss {cwire*cspread}
Cwsel10 sel10 vss {cwire*cspread}
Cwen4bp0 en4b_p0 vss {cwire*cspread}
Cwen4b en4b vss {cwire*cspread}
Cwt6n0 t6_n0 vss {cwire*cspread}
Cwt6 t6 vss {cwire*cspread}
Cwt7n0 t7_n0 vss {cwire*cspread}
Cwt7n1 t7_n1 vss {cwire*cspread}
Cwt7 t7 vss {cwire*cspread}
Cwt8n0 t8_n0 vss {cwire*cspread}
Cwt8 t8 vss {cwire*cspread}
Cwt9n0 t9_n0 vss {cwire*cspread}
Cwt9n1 t9_n1 vss {cwire*cspread}
Cwt9 t9 vss {cwire*cspread}
Cwt10n0 t10_n0 vss {cwire*cspread}
Cwt10 t10 vss {cwire*cspread}
Cwu1n0 u1_n0 vss {cwire*cspread}
Cwu1n1 u1_n1 vss {cwire*cspread}
Cwu1 u1 vss {cwire*cspread}
Cwu2n0 u2_n0 vss {cwire*cspread}
Cwu2 u2 vss {cwire*cspread}
Cwen3 en3 vss {cwire*cspread}
Cwen4 en4 vss {cwire*cspread}
Cwhn2 h_n2 vss {cwire*cspread}
Cwhn4 h_n4 vss {cwire*cspread}
Cwhp1 h_p1 vss {cwire*cspread}
Cwhp2 h_p2 vss {cwire*cspread}
Cwh h vss {cwire*cspread}
Cwvp0 v_p0 vss {cwire*cspread}
Cwv v vss {cwire*cspread}
Cwd0p0 d0_p0 vss {cwire*cspread}
Cwd0p1 d0_p1 vss {cwire*cspread}
Cwd0 d0 vss {cwire*cspread}
Cwd3p0 d3_p0 vss {cwire*cspread}
Cwd3 d3 vss {cwire*cspread}
Cwd4p0 d4_p0 vss {cwire*cspread}
Cwd4 d4 vss {cwire*cspread}
.ends
