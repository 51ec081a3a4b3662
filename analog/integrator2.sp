.subckt integrator2 x1p x1n refp refn vcm outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b ib vdda vss
Xnetwork x1p x1n refp refn vcm sump sumn outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b vdda vss integrator2_network
Xamplifier sump sumn outp outn phi1 phi1_b phi2 phi2_b vcm ib vdda vss ota2
.ends integrator2

* The loop-gain testbench breaks the loop between sump/sumn and the amplifier inputs, so the
* switches and capacitors sit in their own subcircuit.
.subckt integrator2_network x1p x1n refp refn vcm sump sumn outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b vdda vss

* POSITIVE SIDE
XCsp0 topp bsp cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsp1 topp bsp cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsp2 topp bsp cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsp3 topp bsp cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsp4 topp bsp cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsp5 topp bsp cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCdp0 topp bdp cap_cmim w=4.03u l=4.03u  $ Cd2 unit, 25 fF
XCdp1 topp bdp cap_cmim w=4.03u l=4.03u  $ Cd2 unit, 25 fF
XCdp2 topp bdp cap_cmim w=4.03u l=4.03u  $ Cd2 unit, 25 fF
XCip0 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCip1 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCip2 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCip3 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCip4 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCip5 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCip6 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCip7 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCip8 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCip9 sump outn cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XMsp1 x1p phi1 bsp vss sg13_lv_nmos w=0.3u l=0.13u  $ sample x1, transmission gate over the x1 range
XMsp2 x1p phi1_b bsp vdda sg13_lv_pmos w=0.3u l=0.13u  $ sample x1
XMsp3 vcm phi2 bsp vss sg13_lv_nmos w=0.3u l=0.13u  $ bottom plate to vcm
XMsp4 vcm phi2_b bsp vdda sg13_lv_pmos w=0.3u l=0.13u  $ bottom plate to vcm
XMdp1 vcm phi1 bdp vss sg13_lv_nmos w=0.3u l=0.13u  $ dac bottom plate to vcm
XMdp2 vcm phi1_b bdp vdda sg13_lv_pmos w=0.3u l=0.13u  $ dac bottom plate to vcm
XMdp3 dacp phi2 bdp vss sg13_lv_nmos w=0.3u l=0.13u  $ dac transfer, passes 0.3 V and 0.9 V
XMdp4 dacp phi2_b bdp vdda sg13_lv_pmos w=0.3u l=0.13u  $ dac transfer
XMdp5 refp bit_b dacp vdda sg13_lv_pmos w=0.3u l=0.13u  $ refp select, pmos alone at 0.9 V
XMdp6 refn bit_b dacp vss sg13_lv_nmos w=0.3u l=0.13u  $ refn select, nmos alone at 0.3 V
XMtp1 vcm phi1e topp vss sg13_lv_nmos w=0.3u l=0.13u  $ top plate at vcm, opens first, nmos alone
XMtp2 sumn phi2e topp vss sg13_lv_nmos w=0.5u l=0.13u  $ to the crossed summing node, wide for a pole far above crossover
XMtp3 sumn phi2e_b topp vdda sg13_lv_pmos w=0.5u l=0.13u  $ to the crossed summing node
XMrp1 sump int_rst midp vss sg13_lv_nmos w=0.3u l=0.13u  $ reset T-switch, summing side
XMrp2 sump int_rst_b midp vdda sg13_lv_pmos w=0.3u l=0.13u  $ reset T-switch, summing side
XMrp3 outn int_rst midp vss sg13_lv_nmos w=0.3u l=0.13u  $ reset T-switch, output side
XMrp4 outn int_rst_b midp vdda sg13_lv_pmos w=0.3u l=0.13u  $ reset T-switch, output side
XMrp5 vcm int_rst_b midp vss sg13_lv_nmos w=0.3u l=0.13u  $ holds the T node at vcm so the summing side sees no drain voltage

* NEGATIVE SIDE
XCsn0 topn bsn cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsn1 topn bsn cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsn2 topn bsn cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsn3 topn bsn cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsn4 topn bsn cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCsn5 topn bsn cap_cmim w=4.03u l=4.03u  $ Cs2 unit, 25 fF
XCdn0 topn bdn cap_cmim w=4.03u l=4.03u  $ Cd2 unit, 25 fF
XCdn1 topn bdn cap_cmim w=4.03u l=4.03u  $ Cd2 unit, 25 fF
XCdn2 topn bdn cap_cmim w=4.03u l=4.03u  $ Cd2 unit, 25 fF
XCin0 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCin1 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCin2 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCin3 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCin4 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCin5 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCin6 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCin7 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCin8 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XCin9 sumn outp cap_cmim w=4.03u l=4.03u  $ Ci2 unit, 25 fF
XMsn1 x1n phi1 bsn vss sg13_lv_nmos w=0.3u l=0.13u  $ sample x1, transmission gate over the x1 range
XMsn2 x1n phi1_b bsn vdda sg13_lv_pmos w=0.3u l=0.13u  $ sample x1
XMsn3 vcm phi2 bsn vss sg13_lv_nmos w=0.3u l=0.13u  $ bottom plate to vcm
XMsn4 vcm phi2_b bsn vdda sg13_lv_pmos w=0.3u l=0.13u  $ bottom plate to vcm
XMdn1 vcm phi1 bdn vss sg13_lv_nmos w=0.3u l=0.13u  $ dac bottom plate to vcm
XMdn2 vcm phi1_b bdn vdda sg13_lv_pmos w=0.3u l=0.13u  $ dac bottom plate to vcm
XMdn3 dacn phi2 bdn vss sg13_lv_nmos w=0.3u l=0.13u  $ dac transfer, passes 0.3 V and 0.9 V
XMdn4 dacn phi2_b bdn vdda sg13_lv_pmos w=0.3u l=0.13u  $ dac transfer
XMdn5 refp bit dacn vdda sg13_lv_pmos w=0.3u l=0.13u  $ refp select, pmos alone at 0.9 V
XMdn6 refn bit dacn vss sg13_lv_nmos w=0.3u l=0.13u  $ refn select, nmos alone at 0.3 V
XMtn1 vcm phi1e topn vss sg13_lv_nmos w=0.3u l=0.13u  $ top plate at vcm, opens first, nmos alone
XMtn2 sump phi2e topn vss sg13_lv_nmos w=0.5u l=0.13u  $ to the crossed summing node, wide for a pole far above crossover
XMtn3 sump phi2e_b topn vdda sg13_lv_pmos w=0.5u l=0.13u  $ to the crossed summing node
XMrn1 sumn int_rst midn vss sg13_lv_nmos w=0.3u l=0.13u  $ reset T-switch, summing side
XMrn2 sumn int_rst_b midn vdda sg13_lv_pmos w=0.3u l=0.13u  $ reset T-switch, summing side
XMrn3 outp int_rst midn vss sg13_lv_nmos w=0.3u l=0.13u  $ reset T-switch, output side
XMrn4 outp int_rst_b midn vdda sg13_lv_pmos w=0.3u l=0.13u  $ reset T-switch, output side
XMrn5 vcm int_rst_b midn vss sg13_lv_nmos w=0.3u l=0.13u  $ holds the T node at vcm so the summing side sees no drain voltage

* PARASITICS
Cbsp bsp vss 18f  $ Cs2 bottom plate and wire
Cbdp bdp vss 9f  $ Cd2 bottom plate and wire
Cdacp dacp vss 2f  $ wire
Ctopp topp vss 3f  $ wire
Csump sump vss 3f  $ wire
Coutp outp vss 30f  $ Ci2 bottom plates and wire
Cbsn bsn vss 18f  $ Cs2 bottom plate and wire
Cbdn bdn vss 9f  $ Cd2 bottom plate and wire
Cdacn dacn vss 2f  $ wire
Ctopn topn vss 3f  $ wire
Csumn sumn vss 3f  $ wire
Coutn outn vss 30f  $ Ci2 bottom plates and wire

.ends integrator2_network
