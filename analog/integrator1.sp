.subckt integrator1 vinp vinn refp refn vcm outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b int_rst int_rst_b ib vdda vss
xnet vinp vinn refp refn vcm vgp vgn outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b vdda vss integrator1_network
xota vgp vgn outp outn chop chop_b phi1 phi1_b phi2 phi2_b vcm ib vdda vss ota1
.ends integrator1

* The switched-capacitor network is a cell of its own so that the loop-gain testbench can
* break the loop at the amplifier inputs around exactly this netlist.
.subckt integrator1_network vinp vinn refp refn vcm vgp vgn outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b vdda vss

* REFERENCE SELECT
* Side a feeds outp through vgn, so it takes refp when bit = 1.
XDA1N da bit refp vss sg13_lv_nmos w=0.3u l=0.13u  $ bit = 1 to refp, TG for 0.3 to 0.9 V
XDA1P da bit_b refp vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XDA2N da bit_b refn vss sg13_lv_nmos w=0.3u l=0.13u  $ bit = 0 to refn
XDA2P da bit refn vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XDB1N db bit refn vss sg13_lv_nmos w=0.3u l=0.13u  $ bit = 1 to refn
XDB1P db bit_b refn vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XDB2N db bit_b refp vss sg13_lv_nmos w=0.3u l=0.13u  $ bit = 0 to refp
XDB2P db bit refp vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half

* BOTTOM-PLATE SWITCHES
XBA1N ba phi1 vinp vss sg13_lv_nmos w=0.3u l=0.13u  $ sample, 250 fF settles in tens of ns
XBA1P ba phi1_b vinp vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XBA2N ba phi2 da vss sg13_lv_nmos w=0.3u l=0.13u  $ reference in phi2
XBA2P ba phi2_b da vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XBB1N bb phi1 vinn vss sg13_lv_nmos w=0.3u l=0.13u  $ sample
XBB1P bb phi1_b vinn vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XBB2N bb phi2 db vss sg13_lv_nmos w=0.3u l=0.13u  $ reference in phi2
XBB2P bb phi2_b db vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half

* SAMPLING CAPACITORS
XCSA1 ta ba cap_cmim w=5.77u l=5.77u  $ Cs1 unit, 50 fF
XCSA2 ta ba cap_cmim w=5.77u l=5.77u  $ Cs1 unit
XCSA3 ta ba cap_cmim w=5.77u l=5.77u  $ Cs1 unit
XCSA4 ta ba cap_cmim w=5.77u l=5.77u  $ Cs1 unit
XCSA5 ta ba cap_cmim w=5.77u l=5.77u  $ Cs1 unit
XCSB1 tb bb cap_cmim w=5.77u l=5.77u  $ Cs1 unit
XCSB2 tb bb cap_cmim w=5.77u l=5.77u  $ Cs1 unit
XCSB3 tb bb cap_cmim w=5.77u l=5.77u  $ Cs1 unit
XCSB4 tb bb cap_cmim w=5.77u l=5.77u  $ Cs1 unit
XCSB5 tb bb cap_cmim w=5.77u l=5.77u  $ Cs1 unit

* TOP-PLATE SWITCHES
XTA1N ta phi1e vcm vss sg13_lv_nmos w=0.3u l=0.13u  $ top plate to vcm while sampling
XTA1P ta phi1e_b vcm vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XTA2N ta phi2e vgn vss sg13_lv_nmos w=0.3u l=0.13u  $ top plate to the virtual ground
XTA2P ta phi2e_b vgn vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XTB1N tb phi1e vcm vss sg13_lv_nmos w=0.3u l=0.13u  $ top plate to vcm while sampling
XTB1P tb phi1e_b vcm vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XTB2N tb phi2e vgp vss sg13_lv_nmos w=0.3u l=0.13u  $ top plate to the virtual ground
XTB2P tb phi2e_b vgp vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half

* INTEGRATING CAPACITORS
XCIA1 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit, 50 fF
XCIA2 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA3 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA4 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA5 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA6 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA7 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA8 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA9 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA10 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA11 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA12 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA13 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA14 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA15 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA16 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA17 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA18 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA19 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA20 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA21 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA22 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA23 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA24 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA25 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA26 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA27 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA28 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA29 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIA30 vgn outp cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB1 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB2 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB3 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB4 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB5 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB6 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB7 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB8 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB9 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB10 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB11 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB12 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB13 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB14 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB15 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB16 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB17 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB18 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB19 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB20 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB21 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB22 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB23 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB24 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB25 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB26 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB27 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB28 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB29 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit
XCIB30 vgp outn cap_cmim w=5.77u l=5.77u  $ Ci1 unit

* RESET T-SWITCHES
* The middle node goes to vcm while the reset is open, so the switch on the virtual-ground side
* sees no voltage across it and leaks nothing into the summing node.
XRA1N outp int_rst ma vss sg13_lv_nmos w=0.3u l=0.13u  $ output side of the T
XRA1P outp int_rst_b ma vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XRA2N ma int_rst vgn vss sg13_lv_nmos w=0.3u l=0.13u  $ virtual-ground side of the T
XRA2P ma int_rst_b vgn vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XRA3N ma int_rst_b vcm vss sg13_lv_nmos w=0.3u l=0.13u  $ middle node to vcm when open
XRA3P ma int_rst vcm vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XRB1N outn int_rst mb vss sg13_lv_nmos w=0.3u l=0.13u  $ output side of the T
XRB1P outn int_rst_b mb vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XRB2N mb int_rst vgp vss sg13_lv_nmos w=0.3u l=0.13u  $ virtual-ground side of the T
XRB2P mb int_rst_b vgp vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half
XRB3N mb int_rst_b vcm vss sg13_lv_nmos w=0.3u l=0.13u  $ middle node to vcm when open
XRB3P mb int_rst vcm vdda sg13_lv_pmos w=0.3u l=0.13u  $ complementary half

* PARASITIC ESTIMATES
cbp_csa ba vss 30f  $ Cs1 bottom plate, 12%
cbp_csb bb vss 30f  $ Cs1 bottom plate, 12%
cbp_cia outp vss 180f  $ Ci1 bottom plate, 12%
cbp_cib outn vss 180f  $ Ci1 bottom plate, 12%
cw_ta ta vss 5f  $ top-plate wire
cw_tb tb vss 5f  $ top-plate wire
cw_vgn vgn vss 10f  $ summing-node wire, Cs1 and Ci1 arrays to the amplifier
cw_vgp vgp vss 10f  $ summing-node wire
cw_da da vss 5f  $ reference wire
cw_db db vss 5f  $ reference wire
cw_outp outp vss 10f  $ output wire to the second integrator
cw_outn outn vss 10f  $ output wire to the second integrator

.ends integrator1_network
