.subckt tda vdd vss in_lead in_lag g3 g2 g1 g0 out_lead out_lag
* Outputs are rising edges, out_lag later than out_lead by the gain times the input.
* Both chains run on their wide legs until en falls, a fixed time after the lag edge,
* so each edge's fast stretch carries the same delay and the offset cancels.
* Enable devices sit at the rails so an enabled leg puts no channel on the output,
* and the wide legs share one input device so a disabled group adds one node, not five.

* GAIN CODE
Ngb0p gb0 g0 vdd vdd pmos_rvt nfin=1 $ static
Ngb0n gb0 g0 vss vss nmos_rvt nfin=1 $ static
Ngb1p gb1 g1 vdd vdd pmos_rvt nfin=1 $ static
Ngb1n gb1 g1 vss vss nmos_rvt nfin=1 $ static
Ngb2p gb2 g2 vdd vdd pmos_rvt nfin=1 $ static
Ngb2n gb2 g2 vss vss nmos_rvt nfin=1 $ static
Ngb3p gb3 g3 vdd vdd pmos_rvt nfin=1 $ static
Ngb3n gb3 g3 vss vss nmos_rvt nfin=1 $ static

* ENABLE GENERATOR
Ngaap ga_a in_lag vdd vdd pmos_rvt nfin=4 $ same in both generators, so the inputs load alike
Ngaan ga_a in_lag vss vss nmos_rvt nfin=4 $ same in both generators, so the inputs load alike
Ngabp ga_x ga_a vdd vdd pmos_rvt nfin=3 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngabn ga_x ga_a vss vss nmos_rvt nfin=3 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngatn ga_a vdd ga_y vss nmos_rvt nfin=3 $ always on, matches the x inverter
Ngatp ga_a vss ga_y vdd pmos_rvt nfin=1 $ sets enb against en within half a picosecond
Ngafdx en_fix ga_x vss vss nmos_rvt nfin=7 $ 70 enable fins on both chains
Ngafds en_fix vss vss vss nmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngafus ga_f_m vss vdd vdd pmos_rvt nfin=4 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngafux en_fix ga_x ga_f_m vdd pmos_rvt nfin=4 $ en back high within 0.15 ns
Ngahuy enb_fix ga_y vdd vdd pmos_rvt nfin=6 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngahus enb_fix vdd vdd vdd pmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngahds ga_h_m vdd vss vss nmos_rvt nfin=4 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngahdy enb_fix ga_y ga_h_m vss nmos_rvt nfin=4 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngae0dx en0 ga_x vss vss nmos_rvt nfin=1 $ gates one leg's enable with its code bit, minimum for a static path
Ngae0ds en0 gb0 vss vss nmos_rvt nfin=1 $ gates one leg's enable with its code bit, minimum for a static path
Ngae0us ga_e0_m gb0 vdd vdd pmos_rvt nfin=2 $ gates one leg's enable with its code bit, minimum for a static path
Ngae0ux en0 ga_x ga_e0_m vdd pmos_rvt nfin=2 $ gates one leg's enable with its code bit, minimum for a static path
Ngab0uy enb0 ga_y vdd vdd pmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab0us enb0 g0 vdd vdd pmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab0ds ga_b0_m g0 vss vss nmos_rvt nfin=2 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab0dy enb0 ga_y ga_b0_m vss nmos_rvt nfin=2 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngae1dx en1 ga_x vss vss nmos_rvt nfin=1 $ gates one leg's enable with its code bit, minimum for a static path
Ngae1ds en1 gb1 vss vss nmos_rvt nfin=1 $ gates one leg's enable with its code bit, minimum for a static path
Ngae1us ga_e1_m gb1 vdd vdd pmos_rvt nfin=2 $ gates one leg's enable with its code bit, minimum for a static path
Ngae1ux en1 ga_x ga_e1_m vdd pmos_rvt nfin=2 $ gates one leg's enable with its code bit, minimum for a static path
Ngab1uy enb1 ga_y vdd vdd pmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab1us enb1 g1 vdd vdd pmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab1ds ga_b1_m g1 vss vss nmos_rvt nfin=2 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab1dy enb1 ga_y ga_b1_m vss nmos_rvt nfin=2 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngae2dx en2 ga_x vss vss nmos_rvt nfin=1 $ gates one leg's enable with its code bit, minimum for a static path
Ngae2ds en2 gb2 vss vss nmos_rvt nfin=1 $ gates one leg's enable with its code bit, minimum for a static path
Ngae2us ga_e2_m gb2 vdd vdd pmos_rvt nfin=2 $ gates one leg's enable with its code bit, minimum for a static path
Ngae2ux en2 ga_x ga_e2_m vdd pmos_rvt nfin=2 $ gates one leg's enable with its code bit, minimum for a static path
Ngab2uy enb2 ga_y vdd vdd pmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab2us enb2 g2 vdd vdd pmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab2ds ga_b2_m g2 vss vss nmos_rvt nfin=2 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab2dy enb2 ga_y ga_b2_m vss nmos_rvt nfin=2 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngae3dx en3 ga_x vss vss nmos_rvt nfin=1 $ gates one leg's enable with its code bit, minimum for a static path
Ngae3ds en3 gb3 vss vss nmos_rvt nfin=1 $ gates one leg's enable with its code bit, minimum for a static path
Ngae3us ga_e3_m gb3 vdd vdd pmos_rvt nfin=2 $ gates one leg's enable with its code bit, minimum for a static path
Ngae3ux en3 ga_x ga_e3_m vdd pmos_rvt nfin=2 $ gates one leg's enable with its code bit, minimum for a static path
Ngab3uy enb3 ga_y vdd vdd pmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab3us enb3 g3 vdd vdd pmos_rvt nfin=1 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab3ds ga_b3_m g3 vss vss nmos_rvt nfin=2 $ enable generator, sized so en and enb switch within 0.4 ps of each other
Ngab3dy enb3 ga_y ga_b3_m vss nmos_rvt nfin=2 $ enable generator, sized so en and enb switch within 0.4 ps of each other

* DUMMY GENERATOR
* outputs held off, x and y loaded as in the real one
Ngdap gd_a in_lead vdd vdd pmos_rvt nfin=4 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdan gd_a in_lead vss vss nmos_rvt nfin=4 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdbp gd_x gd_a vdd vdd pmos_rvt nfin=3 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdbn gd_x gd_a vss vss nmos_rvt nfin=3 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdtn gd_a vdd gd_y vss nmos_rvt nfin=3 $ always on, matches the x inverter
Ngdtp gd_a vss gd_y vdd pmos_rvt nfin=1 $ always on, matches the x inverter
Ngdfdx dn_fix gd_x vss vss nmos_rvt nfin=7 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdfds dn_fix vdd vss vss nmos_rvt nfin=1 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdfus gd_f_m vdd vdd vdd pmos_rvt nfin=4 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdfux dn_fix gd_x gd_f_m vdd pmos_rvt nfin=4 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdhuy dnb_fix gd_y vdd vdd pmos_rvt nfin=6 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdhus dnb_fix vss vdd vdd pmos_rvt nfin=1 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdhds gd_h_m vss vss vss nmos_rvt nfin=4 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdhdy dnb_fix gd_y gd_h_m vss nmos_rvt nfin=4 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdedx dn0 gd_x vss vss nmos_rvt nfin=4 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdeds dn0 vdd vss vss nmos_rvt nfin=1 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdeus gd_e_m vdd vdd vdd pmos_rvt nfin=8 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdeux dn0 gd_x gd_e_m vdd pmos_rvt nfin=8 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdbuy dnb0 gd_y vdd vdd pmos_rvt nfin=4 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdbus dnb0 vss vdd vdd pmos_rvt nfin=1 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdbds gd_b_m vss vss vss nmos_rvt nfin=8 $ dummy generator, loads in_lead as the real one loads in_lag
Ngdbdy dnb0 gd_y gd_b_m vss nmos_rvt nfin=8 $ dummy generator, loads in_lead as the real one loads in_lag

* LEAD CHAIN
* restoring stages, an inverter then a cell held on at code 8
Nar1p a1 in_lead vdd vdd pmos_rvt nfin=3 $ sets how far both edges get before en falls
Nar1n a1 in_lead vss vss nmos_rvt nfin=3 $ sets how far both edges get before en falls
Nar2up a2 a1 ar2_pu vdd pmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nar2ue ar2_pu vss vdd vdd pmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nar2un a2 a1 ar2_nu vss nmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nar2uf ar2_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nar2wp a2 a1 ar2_pw vdd pmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nar2wn a2 a1 ar2_nw vss nmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nar2fp ar2_pw vss vdd vdd pmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nar2fn ar2_nw vdd vss vss nmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nar2g0p ar2_pw vss vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nar2g0n ar2_nw vdd vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nar2g1p ar2_pw vss vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nar2g1n ar2_nw vdd vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nar2g2p ar2_pw vdd vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nar2g2n ar2_nw vss vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nar2g3p ar2_pw vdd vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nar2g3n ar2_nw vss vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
* main stages
Nas1up a3 a2 as1_pu vdd pmos_rvt nfin=1 $ unit leg, input next to the output
Nas1ue as1_pu vss vdd vdd pmos_rvt nfin=1 $ enable held on, stack matches the wide legs
Nas1un a3 a2 as1_nu vss nmos_rvt nfin=1 $ unit leg, input next to the output
Nas1uf as1_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nas1wp a3 a2 as1_pw vdd pmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas1wn a3 a2 as1_nw vss nmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas1fp as1_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed five fins
Nas1fn as1_nw en_fix vss vss nmos_rvt nfin=5 $ fixed five fins
Nas1g0p as1_pw enb0 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas1g0n as1_nw en0 vss vss nmos_rvt nfin=1 $ gain leg
Nas1g1p as1_pw enb1 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas1g1n as1_nw en1 vss vss nmos_rvt nfin=1 $ gain leg
Nas1g2p as1_pw enb2 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas1g2n as1_nw en2 vss vss nmos_rvt nfin=1 $ gain leg
Nas1g3p as1_pw enb3 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas1g3n as1_nw en3 vss vss nmos_rvt nfin=1 $ gain leg
Nas2up a4 a3 as2_pu vdd pmos_rvt nfin=1 $ unit leg, input next to the output
Nas2ue as2_pu vss vdd vdd pmos_rvt nfin=1 $ enable held on, stack matches the wide legs
Nas2un a4 a3 as2_nu vss nmos_rvt nfin=1 $ unit leg, input next to the output
Nas2uf as2_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nas2wp a4 a3 as2_pw vdd pmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas2wn a4 a3 as2_nw vss nmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas2fp as2_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed five fins
Nas2fn as2_nw en_fix vss vss nmos_rvt nfin=5 $ fixed five fins
Nas2g0p as2_pw enb0 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas2g0n as2_nw en0 vss vss nmos_rvt nfin=1 $ gain leg
Nas2g1p as2_pw enb1 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas2g1n as2_nw en1 vss vss nmos_rvt nfin=1 $ gain leg
Nas2g2p as2_pw enb2 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas2g2n as2_nw en2 vss vss nmos_rvt nfin=1 $ gain leg
Nas2g3p as2_pw enb3 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas2g3n as2_nw en3 vss vss nmos_rvt nfin=1 $ gain leg
Nas3up a5 a4 as3_pu vdd pmos_rvt nfin=1 $ unit leg, input next to the output
Nas3ue as3_pu vss vdd vdd pmos_rvt nfin=1 $ enable held on, stack matches the wide legs
Nas3un a5 a4 as3_nu vss nmos_rvt nfin=1 $ unit leg, input next to the output
Nas3uf as3_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nas3wp a5 a4 as3_pw vdd pmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas3wn a5 a4 as3_nw vss nmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas3fp as3_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed five fins
Nas3fn as3_nw en_fix vss vss nmos_rvt nfin=5 $ fixed five fins
Nas3g0p as3_pw enb0 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas3g0n as3_nw en0 vss vss nmos_rvt nfin=1 $ gain leg
Nas3g1p as3_pw enb1 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas3g1n as3_nw en1 vss vss nmos_rvt nfin=1 $ gain leg
Nas3g2p as3_pw enb2 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas3g2n as3_nw en2 vss vss nmos_rvt nfin=1 $ gain leg
Nas3g3p as3_pw enb3 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas3g3n as3_nw en3 vss vss nmos_rvt nfin=1 $ gain leg
Nas4up a6 a5 as4_pu vdd pmos_rvt nfin=1 $ unit leg, input next to the output
Nas4ue as4_pu vss vdd vdd pmos_rvt nfin=1 $ enable held on, stack matches the wide legs
Nas4un a6 a5 as4_nu vss nmos_rvt nfin=1 $ unit leg, input next to the output
Nas4uf as4_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nas4wp a6 a5 as4_pw vdd pmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas4wn a6 a5 as4_nw vss nmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas4fp as4_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed five fins
Nas4fn as4_nw en_fix vss vss nmos_rvt nfin=5 $ fixed five fins
Nas4g0p as4_pw enb0 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas4g0n as4_nw en0 vss vss nmos_rvt nfin=1 $ gain leg
Nas4g1p as4_pw enb1 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas4g1n as4_nw en1 vss vss nmos_rvt nfin=1 $ gain leg
Nas4g2p as4_pw enb2 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas4g2n as4_nw en2 vss vss nmos_rvt nfin=1 $ gain leg
Nas4g3p as4_pw enb3 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas4g3n as4_nw en3 vss vss nmos_rvt nfin=1 $ gain leg
Nas5up a7 a6 as5_pu vdd pmos_rvt nfin=1 $ unit leg, input next to the output
Nas5ue as5_pu vss vdd vdd pmos_rvt nfin=1 $ enable held on, stack matches the wide legs
Nas5un a7 a6 as5_nu vss nmos_rvt nfin=1 $ unit leg, input next to the output
Nas5uf as5_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nas5wp a7 a6 as5_pw vdd pmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas5wn a7 a6 as5_nw vss nmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas5fp as5_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed five fins
Nas5fn as5_nw en_fix vss vss nmos_rvt nfin=5 $ fixed five fins
Nas5g0p as5_pw enb0 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas5g0n as5_nw en0 vss vss nmos_rvt nfin=1 $ gain leg
Nas5g1p as5_pw enb1 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas5g1n as5_nw en1 vss vss nmos_rvt nfin=1 $ gain leg
Nas5g2p as5_pw enb2 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas5g2n as5_nw en2 vss vss nmos_rvt nfin=1 $ gain leg
Nas5g3p as5_pw enb3 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas5g3n as5_nw en3 vss vss nmos_rvt nfin=1 $ gain leg
Nas6up a8 a7 as6_pu vdd pmos_rvt nfin=1 $ unit leg, input next to the output
Nas6ue as6_pu vss vdd vdd pmos_rvt nfin=1 $ enable held on, stack matches the wide legs
Nas6un a8 a7 as6_nu vss nmos_rvt nfin=1 $ unit leg, input next to the output
Nas6uf as6_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nas6wp a8 a7 as6_pw vdd pmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas6wn a8 a7 as6_nw vss nmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas6fp as6_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed five fins
Nas6fn as6_nw en_fix vss vss nmos_rvt nfin=5 $ fixed five fins
Nas6g0p as6_pw enb0 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas6g0n as6_nw en0 vss vss nmos_rvt nfin=1 $ gain leg
Nas6g1p as6_pw enb1 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas6g1n as6_nw en1 vss vss nmos_rvt nfin=1 $ gain leg
Nas6g2p as6_pw enb2 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas6g2n as6_nw en2 vss vss nmos_rvt nfin=1 $ gain leg
Nas6g3p as6_pw enb3 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas6g3n as6_nw en3 vss vss nmos_rvt nfin=1 $ gain leg
Nas7up a9 a8 as7_pu vdd pmos_rvt nfin=1 $ unit leg, input next to the output
Nas7ue as7_pu vss vdd vdd pmos_rvt nfin=1 $ enable held on, stack matches the wide legs
Nas7un a9 a8 as7_nu vss nmos_rvt nfin=1 $ unit leg, input next to the output
Nas7uf as7_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nas7wp a9 a8 as7_pw vdd pmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas7wn a9 a8 as7_nw vss nmos_rvt nfin=7 $ shared by the wide legs, gain 8 at code 8
Nas7fp as7_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed five fins
Nas7fn as7_nw en_fix vss vss nmos_rvt nfin=5 $ fixed five fins
Nas7g0p as7_pw enb0 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas7g0n as7_nw en0 vss vss nmos_rvt nfin=1 $ gain leg
Nas7g1p as7_pw enb1 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas7g1n as7_nw en1 vss vss nmos_rvt nfin=1 $ gain leg
Nas7g2p as7_pw enb2 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas7g2n as7_nw en2 vss vss nmos_rvt nfin=1 $ gain leg
Nas7g3p as7_pw enb3 vdd vdd pmos_rvt nfin=1 $ gain leg
Nas7g3n as7_nw en3 vss vss nmos_rvt nfin=1 $ gain leg
Naop out_lead a9 vdd vdd pmos_rvt nfin=3 $ drives the fine line and a flop clock
Naon out_lead a9 vss vss nmos_rvt nfin=3 $ drives the fine line and a flop clock

* LAG CHAIN
Nbr1p b1 in_lag vdd vdd pmos_rvt nfin=3 $ input inverter, same on both chains
Nbr1n b1 in_lag vss vss nmos_rvt nfin=3 $ input inverter, same on both chains
Nbr2up b2 b1 br2_pu vdd pmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbr2ue br2_pu vss vdd vdd pmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbr2un b2 b1 br2_nu vss nmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbr2uf br2_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbr2wp b2 b1 br2_pw vdd pmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbr2wn b2 b1 br2_nw vss nmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbr2fp br2_pw vss vdd vdd pmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbr2fn br2_nw vdd vss vss nmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbr2g0p br2_pw vss vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbr2g0n br2_nw vdd vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbr2g1p br2_pw vss vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbr2g1n br2_nw vdd vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbr2g2p br2_pw vdd vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbr2g2n br2_nw vss vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbr2g3p br2_pw vdd vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbr2g3n br2_nw vss vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs1up b3 b2 bs1_pu vdd pmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs1ue bs1_pu vss vdd vdd pmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs1un b3 b2 bs1_nu vss nmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs1uf bs1_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs1wp b3 b2 bs1_pw vdd pmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs1wn b3 b2 bs1_nw vss nmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs1fp bs1_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs1fn bs1_nw en_fix vss vss nmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs1g0p bs1_pw enb0 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs1g0n bs1_nw en0 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs1g1p bs1_pw enb1 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs1g1n bs1_nw en1 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs1g2p bs1_pw enb2 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs1g2n bs1_nw en2 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs1g3p bs1_pw enb3 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs1g3n bs1_nw en3 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs2up b4 b3 bs2_pu vdd pmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs2ue bs2_pu vss vdd vdd pmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs2un b4 b3 bs2_nu vss nmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs2uf bs2_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs2wp b4 b3 bs2_pw vdd pmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs2wn b4 b3 bs2_nw vss nmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs2fp bs2_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs2fn bs2_nw en_fix vss vss nmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs2g0p bs2_pw enb0 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs2g0n bs2_nw en0 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs2g1p bs2_pw enb1 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs2g1n bs2_nw en1 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs2g2p bs2_pw enb2 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs2g2n bs2_nw en2 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs2g3p bs2_pw enb3 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs2g3n bs2_nw en3 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs3up b5 b4 bs3_pu vdd pmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs3ue bs3_pu vss vdd vdd pmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs3un b5 b4 bs3_nu vss nmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs3uf bs3_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs3wp b5 b4 bs3_pw vdd pmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs3wn b5 b4 bs3_nw vss nmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs3fp bs3_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs3fn bs3_nw en_fix vss vss nmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs3g0p bs3_pw enb0 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs3g0n bs3_nw en0 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs3g1p bs3_pw enb1 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs3g1n bs3_nw en1 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs3g2p bs3_pw enb2 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs3g2n bs3_nw en2 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs3g3p bs3_pw enb3 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs3g3n bs3_nw en3 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs4up b6 b5 bs4_pu vdd pmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs4ue bs4_pu vss vdd vdd pmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs4un b6 b5 bs4_nu vss nmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs4uf bs4_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs4wp b6 b5 bs4_pw vdd pmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs4wn b6 b5 bs4_nw vss nmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs4fp bs4_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs4fn bs4_nw en_fix vss vss nmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs4g0p bs4_pw enb0 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs4g0n bs4_nw en0 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs4g1p bs4_pw enb1 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs4g1n bs4_nw en1 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs4g2p bs4_pw enb2 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs4g2n bs4_nw en2 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs4g3p bs4_pw enb3 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs4g3n bs4_nw en3 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs5up b7 b6 bs5_pu vdd pmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs5ue bs5_pu vss vdd vdd pmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs5un b7 b6 bs5_nu vss nmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs5uf bs5_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs5wp b7 b6 bs5_pw vdd pmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs5wn b7 b6 bs5_nw vss nmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs5fp bs5_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs5fn bs5_nw en_fix vss vss nmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs5g0p bs5_pw enb0 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs5g0n bs5_nw en0 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs5g1p bs5_pw enb1 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs5g1n bs5_nw en1 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs5g2p bs5_pw enb2 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs5g2n bs5_nw en2 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs5g3p bs5_pw enb3 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs5g3n bs5_nw en3 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs6up b8 b7 bs6_pu vdd pmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs6ue bs6_pu vss vdd vdd pmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs6un b8 b7 bs6_nu vss nmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs6uf bs6_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs6wp b8 b7 bs6_pw vdd pmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs6wn b8 b7 bs6_nw vss nmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs6fp bs6_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs6fn bs6_nw en_fix vss vss nmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs6g0p bs6_pw enb0 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs6g0n bs6_nw en0 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs6g1p bs6_pw enb1 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs6g1n bs6_nw en1 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs6g2p bs6_pw enb2 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs6g2n bs6_nw en2 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs6g3p bs6_pw enb3 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs6g3n bs6_nw en3 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs7up b9 b8 bs7_pu vdd pmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs7ue bs7_pu vss vdd vdd pmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs7un b9 b8 bs7_nu vss nmos_rvt nfin=1 $ unit leg, 1 fin as in the plan
Nbs7uf bs7_nu vdd vss vss nmos_rvt nfin=1 $ unit leg's enable, held on, same fin as the leg
Nbs7wp b9 b8 bs7_pw vdd pmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs7wn b9 b8 bs7_nw vss nmos_rvt nfin=7 $ one input device shared by all wide legs, so a disabled leg adds no node
Nbs7fp bs7_pw enb_fix vdd vdd pmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs7fn bs7_nw en_fix vss vss nmos_rvt nfin=5 $ fixed 5-fin enable, gain 6 with the unit fin
Nbs7g0p bs7_pw enb0 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs7g0n bs7_nw en0 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs7g1p bs7_pw enb1 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs7g1n bs7_nw en1 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs7g2p bs7_pw enb2 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs7g2n bs7_nw en2 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs7g3p bs7_pw enb3 vdd vdd pmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbs7g3n bs7_nw en3 vss vss nmos_rvt nfin=1 $ one whole fin of a gain-code leg
Nbop out_lag b9 vdd vdd pmos_rvt nfin=3 $ drives the fine line and a flop clock
Nbon out_lag b9 vss vss nmos_rvt nfin=3 $ drives the fine line and a flop clock

* WIRES
Cwgb0 gb0 vss {cwire*cspread}
Cwgb1 gb1 vss {cwire*cspread}
Cwgb2 gb2 vss {cwire*cspread}
Cwgb3 gb3 vss {cwire*cspread}
Cwga_a ga_a vss {cwire*cspread}
Cwga_x ga_x vss {cwire*cspread}
Cwga_y ga_y vss {cwire*cspread}
Cwen_fix en_fix vss {cwire*cspread}
Cwenb_fix enb_fix vss {cwire*cspread}
Cwga_f_m ga_f_m vss {cwire*cspread}
Cwga_h_m ga_h_m vss {cwire*cspread}
Cwen0 en0 vss {cwire*cspread}
Cwenb0 enb0 vss {cwire*cspread}
Cwga_e0_m ga_e0_m vss {cwire*cspread}
Cwga_b0_m ga_b0_m vss {cwire*cspread}
Cwen1 en1 vss {cwire*cspread}
Cwenb1 enb1 vss {cwire*cspread}
Cwga_e1_m ga_e1_m vss {cwire*cspread}
Cwga_b1_m ga_b1_m vss {cwire*cspread}
Cwen2 en2 vss {cwire*cspread}
Cwenb2 enb2 vss {cwire*cspread}
Cwga_e2_m ga_e2_m vss {cwire*cspread}
Cwga_b2_m ga_b2_m vss {cwire*cspread}
Cwen3 en3 vss {cwire*cspread}
Cwenb3 enb3 vss {cwire*cspread}
Cwga_e3_m ga_e3_m vss {cwire*cspread}
Cwga_b3_m ga_b3_m vss {cwire*cspread}
Cwgd_a gd_a vss {cwire*cspread}
Cwgd_x gd_x vss {cwire*cspread}
Cwgd_y gd_y vss {cwire*cspread}
Cwdn_fix dn_fix vss {cwire*cspread}
Cwdnb_fix dnb_fix vss {cwire*cspread}
Cwgd_f_m gd_f_m vss {cwire*cspread}
Cwgd_h_m gd_h_m vss {cwire*cspread}
Cwdn0 dn0 vss {cwire*cspread}
Cwdnb0 dnb0 vss {cwire*cspread}
Cwgd_e_m gd_e_m vss {cwire*cspread}
Cwgd_b_m gd_b_m vss {cwire*cspread}
Cwa1 a1 vss {cwire*cspread}
Cwa2 a2 vss {cwire*cspread}
Cwar2_nu ar2_nu vss {cwire*cspread}
Cwar2_pu ar2_pu vss {cwire*cspread}
Cwar2_nw ar2_nw vss {cwire*cspread}
Cwar2_pw ar2_pw vss {cwire*cspread}
Cwa3 a3 vss {cwire*cspread}
Cwas1_nu as1_nu vss {cwire*cspread}
Cwas1_pu as1_pu vss {cwire*cspread}
Cwas1_nw as1_nw vss {cwire*cspread}
Cwas1_pw as1_pw vss {cwire*cspread}
Cwa4 a4 vss {cwire*cspread}
Cwas2_nu as2_nu vss {cwire*cspread}
Cwas2_pu as2_pu vss {cwire*cspread}
Cwas2_nw as2_nw vss {cwire*cspread}
Cwas2_pw as2_pw vss {cwire*cspread}
Cwa5 a5 vss {cwire*cspread}
Cwas3_nu as3_nu vss {cwire*cspread}
Cwas3_pu as3_pu vss {cwire*cspread}
Cwas3_nw as3_nw vss {cwire*cspread}
Cwas3_pw as3_pw vss {cwire*cspread}
Cwa6 a6 vss {cwire*cspread}
Cwas4_nu as4_nu vss {cwire*cspread}
Cwas4_pu as4_pu vss {cwire*cspread}
Cwas4_nw as4_nw vss {cwire*cspread}
Cwas4_pw as4_pw vss {cwire*cspread}
Cwa7 a7 vss {cwire*cspread}
Cwas5_nu as5_nu vss {cwire*cspread}
Cwas5_pu as5_pu vss {cwire*cspread}
Cwas5_nw as5_nw vss {cwire*cspread}
Cwas5_pw as5_pw vss {cwire*cspread}
Cwa8 a8 vss {cwire*cspread}
Cwas6_nu as6_nu vss {cwire*cspread}
Cwas6_pu as6_pu vss {cwire*cspread}
Cwas6_nw as6_nw vss {cwire*cspread}
Cwas6_pw as6_pw vss {cwire*cspread}
Cwa9 a9 vss {cwire*cspread}
Cwas7_nu as7_nu vss {cwire*cspread}
Cwas7_pu as7_pu vss {cwire*cspread}
Cwas7_nw as7_nw vss {cwire*cspread}
Cwas7_pw as7_pw vss {cwire*cspread}
Cwout_lead out_lead vss {cwire*cspread}
Cwb1 b1 vss {cwire*cspread}
Cwb2 b2 vss {cwire*cspread}
Cwbr2_nu br2_nu vss {cwire*cspread}
Cwbr2_pu br2_pu vss {cwire*cspread}
Cwbr2_nw br2_nw vss {cwire*cspread}
Cwbr2_pw br2_pw vss {cwire*cspread}
Cwb3 b3 vss {cwire*cspread}
Cwbs1_nu bs1_nu vss {cwire*cspread}
Cwbs1_pu bs1_pu vss {cwire*cspread}
Cwbs1_nw bs1_nw vss {cwire*cspread}
Cwbs1_pw bs1_pw vss {cwire*cspread}
Cwb4 b4 vss {cwire*cspread}
Cwbs2_nu bs2_nu vss {cwire*cspread}
Cwbs2_pu bs2_pu vss {cwire*cspread}
Cwbs2_nw bs2_nw vss {cwire*cspread}
Cwbs2_pw bs2_pw vss {cwire*cspread}
Cwb5 b5 vss {cwire*cspread}
Cwbs3_nu bs3_nu vss {cwire*cspread}
Cwbs3_pu bs3_pu vss {cwire*cspread}
Cwbs3_nw bs3_nw vss {cwire*cspread}
Cwbs3_pw bs3_pw vss {cwire*cspread}
Cwb6 b6 vss {cwire*cspread}
Cwbs4_nu bs4_nu vss {cwire*cspread}
Cwbs4_pu bs4_pu vss {cwire*cspread}
Cwbs4_nw bs4_nw vss {cwire*cspread}
Cwbs4_pw bs4_pw vss {cwire*cspread}
Cwb7 b7 vss {cwire*cspread}
Cwbs5_nu bs5_nu vss {cwire*cspread}
Cwbs5_pu bs5_pu vss {cwire*cspread}
Cwbs5_nw bs5_nw vss {cwire*cspread}
Cwbs5_pw bs5_pw vss {cwire*cspread}
Cwb8 b8 vss {cwire*cspread}
Cwbs6_nu bs6_nu vss {cwire*cspread}
Cwbs6_pu bs6_pu vss {cwire*cspread}
Cwbs6_nw bs6_nw vss {cwire*cspread}
Cwbs6_pw bs6_pw vss {cwire*cspread}
Cwb9 b9 vss {cwire*cspread}
Cwbs7_nu bs7_nu vss {cwire*cspread}
Cwbs7_pu bs7_pu vss {cwire*cspread}
Cwbs7_nw bs7_nw vss {cwire*cspread}
Cwbs7_pw bs7_pw vss {cwire*cspread}
Cwout_lag out_lag vss {cwire*cspread}
.ends
