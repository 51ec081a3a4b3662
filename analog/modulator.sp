.subckt modulator vinp vinn refp refn vcm clk rst_req bit bit_b ibias trim0 trim1 trim2 vdda vss

* BLOCKS
xbias ibias trim0 trim1 trim2 ib_ota1 ib_ota2 vdda vss bias
xclock clk rst_req phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b cmp_clk preset int_rst int_rst_b vdda vss clockgen
xint1 vinp vinn refp refn vcm x1p x1n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b int_rst int_rst_b ib_ota1 vdda vss integrator1
xint2 x1p x1n refp refn vcm x2p x2n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b ib_ota2 vdda vss integrator2
xcmp x2p x2n cmp_clk preset bit bit_b vdda vss comparator

* WIRE LOAD ESTIMATES
* phase lines run the length of both integrators, about 150 um of Metal2 each
cw_phi1 phi1 vss 15f
cw_phi1_b phi1_b vss 15f
cw_phi1e phi1e vss 15f
cw_phi1e_b phi1e_b vss 15f
cw_phi2 phi2 vss 15f
cw_phi2_b phi2_b vss 15f
cw_phi2e phi2e vss 15f
cw_phi2e_b phi2e_b vss 15f
cw_chop chop vss 8f
cw_chop_b chop_b vss 8f
cw_int_rst int_rst vss 10f
cw_int_rst_b int_rst_b vss 10f
cw_bit bit vss 10f
cw_bit_b bit_b vss 10f
cw_x1p x1p vss 5f
cw_x1n x1n vss 5f
cw_x2p x2p vss 5f
cw_x2n x2n vss 5f

.ends modulator
