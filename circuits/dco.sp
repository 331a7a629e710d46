.subckt dco vdd vss en vbn vbp c6 c5 c4 c3 c2 c1 c0 f47 f46 f45 f44 f43 f42 f41 f40 f39 f38 f37 f36 f35 f34 f33 f32 f31 f30 f29 f28 f27 f26 f25 f24 f23 f22 f21 f20 f19 f18 f17 f16 f15 f14 f13 f12 f11 f10 f9 f8 f7 f6 f5 f4 f3 f2 f1 f0 out

* ENABLE
* Only the first stage's pull-down is cut, and ring1 is held high, so the parked ring settles to
* ring1 = 1, ring2 = 0, ring3 = 1 with the other two stages still biased and drawing no current.
* The decap sits on vbn, not on gate1, so a restart charges only gate1 from the bias line. With
* it on gate1, a restart pulled vbn from 0.47 to 0.30 V and the ring ran slow for several ns.
Nenbp enb en vdd vdd pmos_rvt nfin=4 $ drives the wide pass gate at restart
Nenbn enb en vss vss nmos_rvt nfin=4 $ drives the wide pass gate at restart
Npassn vbn en gate1 vss nmos_rvt nfin=16 $ charges gate1 within the first ring period
Npassp vbn enb gate1 vdd pmos_rvt nfin=16 $ pairs with Npassn
Npark gate1 enb vss vss nmos_rvt nfin=2 $ only holds a static gate
Nhold ring1 en vdd vdd pmos_rvt nfin=2 $ fights leakage only, small drain load
Cdecap vbn vss {0.1p*cspread} $ holds vbn against ring kickback through the pass gate
Cwenb enb vss {cwire*cspread}
Cwgate1 gate1 vss {cwire*cspread}

* RING
* Inverters are two stacked devices of 96 fins for twice the effective length, and the
* 384-fin starving devices leave them near full drive at vbn = 0.47 V.
Nstarvep1 top1 vbp vdd vdd pmos_rvt nfin=384 $ four times the inverter, light starving
Npa1 upper1 ring3 top1 vdd pmos_rvt nfin=96 $ sets 0.55 mW at 4 GHz
Npb1 ring1 ring3 upper1 vdd pmos_rvt nfin=96 $ stacked with Npa1
Nnb1 ring1 ring3 lower1 vss nmos_rvt nfin=96 $ n and p drive alike in this kit
Nna1 lower1 ring3 bottom1 vss nmos_rvt nfin=96 $ stacked with Nnb1
Nstarven1 bottom1 gate1 vss vss nmos_rvt nfin=384 $ four times the inverter, light starving
Cwtop1 top1 vss {cwire*cspread}
Cwupper1 upper1 vss {cwire*cspread}
Cwring1 ring1 vss {cwire*cspread}
Cwlower1 lower1 vss {cwire*cspread}
Cwbottom1 bottom1 vss {cwire*cspread}

Nstarvep2 top2 vbp vdd vdd pmos_rvt nfin=384 $ four times the inverter, light starving
Npa2 upper2 ring1 top2 vdd pmos_rvt nfin=96 $ sets 0.55 mW at 4 GHz
Npb2 ring2 ring1 upper2 vdd pmos_rvt nfin=96 $ stacked with Npa2
Nnb2 ring2 ring1 lower2 vss nmos_rvt nfin=96 $ n and p drive alike in this kit
Nna2 lower2 ring1 bottom2 vss nmos_rvt nfin=96 $ stacked with Nnb2
Nstarven2 bottom2 vbn vss vss nmos_rvt nfin=384 $ four times the inverter, light starving
Cwtop2 top2 vss {cwire*cspread}
Cwupper2 upper2 vss {cwire*cspread}
Cwring2 ring2 vss {cwire*cspread}
Cwlower2 lower2 vss {cwire*cspread}
Cwbottom2 bottom2 vss {cwire*cspread}

Nstarvep3 top3 vbp vdd vdd pmos_rvt nfin=384 $ four times the inverter, light starving
Npa3 upper3 ring2 top3 vdd pmos_rvt nfin=96 $ sets 0.55 mW at 4 GHz
Npb3 ring3 ring2 upper3 vdd pmos_rvt nfin=96 $ stacked with Npa3
Nnb3 ring3 ring2 lower3 vss nmos_rvt nfin=96 $ n and p drive alike in this kit
Nna3 lower3 ring2 bottom3 vss nmos_rvt nfin=96 $ stacked with Nnb3
Nstarven3 bottom3 vbn vss vss nmos_rvt nfin=384 $ four times the inverter, light starving
Cwtop3 top3 vss {cwire*cspread}
Cwupper3 upper3 vss {cwire*cspread}
Cwring3 ring3 vss {cwire*cspread}
Cwlower3 lower3 vss {cwire*cspread}
Cwbottom3 bottom3 vss {cwire*cspread}


* FIXED LOAD
* Sets the top of the range, so the coarse LSB stays a fixed share of the smallest node load.
Cfixed1 ring1 vss {15.9f*cspread}
Cfixed2 ring2 vss {15.9f*cspread}
Cfixed3 ring3 vss {15.9f*cspread}

* COARSE BANK
* Each weight is split over the three nodes. Switch fins follow the weight so every bit has the
* same RC, and each capacitor is enlarged to cancel the wire and drain load left on its bottom plate.
Cc6_1 ring1 coarse6_1 {75.16f*cspread}
Nc6_1 coarse6_1 c6 vss vss nmos_rvt nfin=128 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse6_1 coarse6_1 vss {cwire*cspread}
Cc6_2 ring2 coarse6_2 {75.16f*cspread}
Nc6_2 coarse6_2 c6 vss vss nmos_rvt nfin=128 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse6_2 coarse6_2 vss {cwire*cspread}
Cc6_3 ring3 coarse6_3 {75.16f*cspread}
Nc6_3 coarse6_3 c6 vss vss nmos_rvt nfin=128 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse6_3 coarse6_3 vss {cwire*cspread}
Cc5_1 ring1 coarse5_1 {37.65f*cspread}
Nc5_1 coarse5_1 c5 vss vss nmos_rvt nfin=64 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse5_1 coarse5_1 vss {cwire*cspread}
Cc5_2 ring2 coarse5_2 {37.65f*cspread}
Nc5_2 coarse5_2 c5 vss vss nmos_rvt nfin=64 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse5_2 coarse5_2 vss {cwire*cspread}
Cc5_3 ring3 coarse5_3 {37.65f*cspread}
Nc5_3 coarse5_3 c5 vss vss nmos_rvt nfin=64 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse5_3 coarse5_3 vss {cwire*cspread}
Cc4_1 ring1 coarse4_1 {18.9f*cspread}
Nc4_1 coarse4_1 c4 vss vss nmos_rvt nfin=32 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse4_1 coarse4_1 vss {cwire*cspread}
Cc4_2 ring2 coarse4_2 {18.9f*cspread}
Nc4_2 coarse4_2 c4 vss vss nmos_rvt nfin=32 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse4_2 coarse4_2 vss {cwire*cspread}
Cc4_3 ring3 coarse4_3 {18.9f*cspread}
Nc4_3 coarse4_3 c4 vss vss nmos_rvt nfin=32 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse4_3 coarse4_3 vss {cwire*cspread}
Cc3_1 ring1 coarse3_1 {9.52f*cspread}
Nc3_1 coarse3_1 c3 vss vss nmos_rvt nfin=16 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse3_1 coarse3_1 vss {cwire*cspread}
Cc3_2 ring2 coarse3_2 {9.52f*cspread}
Nc3_2 coarse3_2 c3 vss vss nmos_rvt nfin=16 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse3_2 coarse3_2 vss {cwire*cspread}
Cc3_3 ring3 coarse3_3 {9.52f*cspread}
Nc3_3 coarse3_3 c3 vss vss nmos_rvt nfin=16 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse3_3 coarse3_3 vss {cwire*cspread}
Cc2_1 ring1 coarse2_1 {4.829f*cspread}
Nc2_1 coarse2_1 c2 vss vss nmos_rvt nfin=8 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse2_1 coarse2_1 vss {cwire*cspread}
Cc2_2 ring2 coarse2_2 {4.829f*cspread}
Nc2_2 coarse2_2 c2 vss vss nmos_rvt nfin=8 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse2_2 coarse2_2 vss {cwire*cspread}
Cc2_3 ring3 coarse2_3 {4.829f*cspread}
Nc2_3 coarse2_3 c2 vss vss nmos_rvt nfin=8 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse2_3 coarse2_3 vss {cwire*cspread}
Cc1_1 ring1 coarse1_1 {2.481f*cspread}
Nc1_1 coarse1_1 c1 vss vss nmos_rvt nfin=4 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse1_1 coarse1_1 vss {cwire*cspread}
Cc1_2 ring2 coarse1_2 {2.481f*cspread}
Nc1_2 coarse1_2 c1 vss vss nmos_rvt nfin=4 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse1_2 coarse1_2 vss {cwire*cspread}
Cc1_3 ring3 coarse1_3 {2.481f*cspread}
Nc1_3 coarse1_3 c1 vss vss nmos_rvt nfin=4 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse1_3 coarse1_3 vss {cwire*cspread}
Cc0_1 ring1 coarse0_1 {1.302f*cspread}
Nc0_1 coarse0_1 c0 vss vss nmos_rvt nfin=2 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse0_1 coarse0_1 vss {cwire*cspread}
Cc0_2 ring2 coarse0_2 {1.302f*cspread}
Nc0_2 coarse0_2 c0 vss vss nmos_rvt nfin=2 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse0_2 coarse0_2 vss {cwire*cspread}
Cc0_3 ring3 coarse0_3 {1.302f*cspread}
Nc0_3 coarse0_3 c0 vss vss nmos_rvt nfin=2 $ 2 fins a coarse LSB, RC about 4 ps
Cwcoarse0_3 coarse0_3 vss {cwire*cspread}

* FINE BANK
* One fin keeps the switch RC near 1 ps and adds only 11 aF to the 0.15 fF plate load, so the
* 48 units step equally and the code stays monotonic.
Cf47 ring3 fine47 {0.1964f*cspread}
Nf47 fine47 f47 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine47 fine47 vss {cwire*cspread}
Cf46 ring2 fine46 {0.1964f*cspread}
Nf46 fine46 f46 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine46 fine46 vss {cwire*cspread}
Cf45 ring1 fine45 {0.1964f*cspread}
Nf45 fine45 f45 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine45 fine45 vss {cwire*cspread}
Cf44 ring3 fine44 {0.1964f*cspread}
Nf44 fine44 f44 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine44 fine44 vss {cwire*cspread}
Cf43 ring2 fine43 {0.1964f*cspread}
Nf43 fine43 f43 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine43 fine43 vss {cwire*cspread}
Cf42 ring1 fine42 {0.1964f*cspread}
Nf42 fine42 f42 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine42 fine42 vss {cwire*cspread}
Cf41 ring3 fine41 {0.1964f*cspread}
Nf41 fine41 f41 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine41 fine41 vss {cwire*cspread}
Cf40 ring2 fine40 {0.1964f*cspread}
Nf40 fine40 f40 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine40 fine40 vss {cwire*cspread}
Cf39 ring1 fine39 {0.1964f*cspread}
Nf39 fine39 f39 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine39 fine39 vss {cwire*cspread}
Cf38 ring3 fine38 {0.1964f*cspread}
Nf38 fine38 f38 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine38 fine38 vss {cwire*cspread}
Cf37 ring2 fine37 {0.1964f*cspread}
Nf37 fine37 f37 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine37 fine37 vss {cwire*cspread}
Cf36 ring1 fine36 {0.1964f*cspread}
Nf36 fine36 f36 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine36 fine36 vss {cwire*cspread}
Cf35 ring3 fine35 {0.1964f*cspread}
Nf35 fine35 f35 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine35 fine35 vss {cwire*cspread}
Cf34 ring2 fine34 {0.1964f*cspread}
Nf34 fine34 f34 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine34 fine34 vss {cwire*cspread}
Cf33 ring1 fine33 {0.1964f*cspread}
Nf33 fine33 f33 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine33 fine33 vss {cwire*cspread}
Cf32 ring3 fine32 {0.1964f*cspread}
Nf32 fine32 f32 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine32 fine32 vss {cwire*cspread}
Cf31 ring2 fine31 {0.1964f*cspread}
Nf31 fine31 f31 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine31 fine31 vss {cwire*cspread}
Cf30 ring1 fine30 {0.1964f*cspread}
Nf30 fine30 f30 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine30 fine30 vss {cwire*cspread}
Cf29 ring3 fine29 {0.1964f*cspread}
Nf29 fine29 f29 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine29 fine29 vss {cwire*cspread}
Cf28 ring2 fine28 {0.1964f*cspread}
Nf28 fine28 f28 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine28 fine28 vss {cwire*cspread}
Cf27 ring1 fine27 {0.1964f*cspread}
Nf27 fine27 f27 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine27 fine27 vss {cwire*cspread}
Cf26 ring3 fine26 {0.1964f*cspread}
Nf26 fine26 f26 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine26 fine26 vss {cwire*cspread}
Cf25 ring2 fine25 {0.1964f*cspread}
Nf25 fine25 f25 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine25 fine25 vss {cwire*cspread}
Cf24 ring1 fine24 {0.1964f*cspread}
Nf24 fine24 f24 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine24 fine24 vss {cwire*cspread}
Cf23 ring3 fine23 {0.1964f*cspread}
Nf23 fine23 f23 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine23 fine23 vss {cwire*cspread}
Cf22 ring2 fine22 {0.1964f*cspread}
Nf22 fine22 f22 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine22 fine22 vss {cwire*cspread}
Cf21 ring1 fine21 {0.1964f*cspread}
Nf21 fine21 f21 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine21 fine21 vss {cwire*cspread}
Cf20 ring3 fine20 {0.1964f*cspread}
Nf20 fine20 f20 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine20 fine20 vss {cwire*cspread}
Cf19 ring2 fine19 {0.1964f*cspread}
Nf19 fine19 f19 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine19 fine19 vss {cwire*cspread}
Cf18 ring1 fine18 {0.1964f*cspread}
Nf18 fine18 f18 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine18 fine18 vss {cwire*cspread}
Cf17 ring3 fine17 {0.1964f*cspread}
Nf17 fine17 f17 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine17 fine17 vss {cwire*cspread}
Cf16 ring2 fine16 {0.1964f*cspread}
Nf16 fine16 f16 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine16 fine16 vss {cwire*cspread}
Cf15 ring1 fine15 {0.1964f*cspread}
Nf15 fine15 f15 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine15 fine15 vss {cwire*cspread}
Cf14 ring3 fine14 {0.1964f*cspread}
Nf14 fine14 f14 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine14 fine14 vss {cwire*cspread}
Cf13 ring2 fine13 {0.1964f*cspread}
Nf13 fine13 f13 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine13 fine13 vss {cwire*cspread}
Cf12 ring1 fine12 {0.1964f*cspread}
Nf12 fine12 f12 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine12 fine12 vss {cwire*cspread}
Cf11 ring3 fine11 {0.1964f*cspread}
Nf11 fine11 f11 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine11 fine11 vss {cwire*cspread}
Cf10 ring2 fine10 {0.1964f*cspread}
Nf10 fine10 f10 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine10 fine10 vss {cwire*cspread}
Cf9 ring1 fine9 {0.1964f*cspread}
Nf9 fine9 f9 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine9 fine9 vss {cwire*cspread}
Cf8 ring3 fine8 {0.1964f*cspread}
Nf8 fine8 f8 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine8 fine8 vss {cwire*cspread}
Cf7 ring2 fine7 {0.1964f*cspread}
Nf7 fine7 f7 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine7 fine7 vss {cwire*cspread}
Cf6 ring1 fine6 {0.1964f*cspread}
Nf6 fine6 f6 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine6 fine6 vss {cwire*cspread}
Cf5 ring3 fine5 {0.1964f*cspread}
Nf5 fine5 f5 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine5 fine5 vss {cwire*cspread}
Cf4 ring2 fine4 {0.1964f*cspread}
Nf4 fine4 f4 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine4 fine4 vss {cwire*cspread}
Cf3 ring1 fine3 {0.1964f*cspread}
Nf3 fine3 f3 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine3 fine3 vss {cwire*cspread}
Cf2 ring3 fine2 {0.1964f*cspread}
Nf2 fine2 f2 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine2 fine2 vss {cwire*cspread}
Cf1 ring2 fine1 {0.1964f*cspread}
Nf1 fine1 f1 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine1 fine1 vss {cwire*cspread}
Cf0 ring1 fine0 {0.1964f*cspread}
Nf0 fine0 f0 vss vss nmos_rvt nfin=1 $ minimum, see note
Cwfine0 fine0 vss {cwire*cspread}

* OUTPUT BUFFER
Nbp tap ring3 vdd vdd pmos_rvt nfin=8 $ about 1 % of the ring node load
Nbn tap ring3 vss vss nmos_rvt nfin=8 $ about 1 % of the ring node load
Cwtap tap vss {cwire*cspread}
Nop out tap vdd vdd pmos_rvt nfin=16 $ div2 clock and mux input, edges near 10 ps
Non out tap vss vss nmos_rvt nfin=16 $ div2 clock and mux input, edges near 10 ps
Cwout out vss {cwire*cspread}
.ends
