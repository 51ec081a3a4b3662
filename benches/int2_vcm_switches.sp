* Second integrator top plates and reset T nodes pulled to vcm by their NMOS-only switches

* TIMING
* Four reset cycles settle the CMFB refresh, and the reset ends with the rise of clk at 225 us.
* Two normal cycles follow, and the run ends in the phi2 after the second phi1.

* SUPPLY, REFERENCES AND INPUT
* Every source starts at 0 V and reaches its level at 2 us, so the operating point is the
* unpowered circuit. x1 is held at +0.36 V and bit at 0, so the phi1 kick lifts topp above
* vcm, where its switch has the least gate drive (Cs2 bottom plate up 0.18 V, Cd2 bottom plate
* up 0.3 V from refn), and pulls topn below it.
vsupply vdda 0 pwl(0 0 2u {vdd})
vcm_src vcm_s 0 pwl(0 0 2u 0.6)
rcm vcm_s vcm 1k
vrefp_src refp_s 0 pwl(0 0 2u 0.9)
rrefp refp_s refp 2k
vrefn_src refn_s 0 pwl(0 0 2u 0.3)
rrefn refn_s refn 2k
vx1p_src x1p_s 0 pwl(0 0 2u 0.78)
rx1p x1p_s x1p 1k
vx1n_src x1n_s 0 pwl(0 0 2u 0.42)
rx1n x1n_s x1n 1k
rbit bit 0 10k
rbitb vdda bit_b 10k

* BIAS
iibias ibias 0 pwl(0 0 2u 50n)
rtrim2 vdda trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xbias ibias trim0 trim1 trim2 ib_ota1 ib_ota2 vdda 0 bias
rib1 ib_ota1 0 1meg  $ OTA1 bias input stand-in, keeps its leg in saturation

* CLOCK AND RESET
vclk clk_s 0 pulse(0 {vdd} 25u 15n 15n 24.985u 50u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 2u {vdd} 225.005u {vdd} 225.02u 0)
rrst rst_s rst_req 1k
xclock clk rst_req phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b cmp_clk preset int_rst int_rst_b vdda 0 clockgen

* SECOND INTEGRATOR
.include analog/integrator2.sp
xint2 x1p x1n refp refn vcm x2p x2n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b ib_ota2 vdda 0 integrator2

* WIRE AND COMPARATOR INPUT ESTIMATES
cw_phi1 phi1 0 15f
cw_phi1_b phi1_b 0 15f
cw_phi1e phi1e 0 15f
cw_phi1e_b phi1e_b 0 15f
cw_phi2 phi2 0 15f
cw_phi2_b phi2_b 0 15f
cw_phi2e phi2e 0 15f
cw_phi2e_b phi2e_b 0 15f
cw_x2p x2p 0 10f
cw_x2n x2n 0 10f

.control
save phi1e int_rst_b vcm xint2.xnetwork.topp xint2.xnetwork.topn xint2.xnetwork.midp xint2.xnetwork.midn
tran 10n 340u 0 20n
let topp = v(xint2.xnetwork.topp) - v(vcm)
let topn = v(xint2.xnetwork.topn) - v(vcm)
let midp = v(xint2.xnetwork.midp) - v(vcm)
let midn = v(xint2.xnetwork.midn) - v(vcm)
let phi1e = v(phi1e)
let int_rst_b = v(int_rst_b)
set wr_singlescale
set wr_vecnames
wrdata vcm_nodes.txt phi1e int_rst_b topp topn midp midn
.endc
.end
