* First integrator settling from x1 = +0.36 V at bias trim 0, -0.48 V input against +VREF

* TIMING
* Four reset cycles settle the CMFB refresh. Cycles 0 and 1 integrate +0.48 V against -VREF,
* which takes x1 to +0.36 V, where OTA1 has least gain. The input and bit swap at 302 us, in
* the phi1 of cycle 2, and clk then stays high from 325 us, so the measured phi2 lasts ten
* normal phases and the run ends 240 us after its edge.

* SUPPLY, REFERENCES AND INPUT
* Every source starts at 0 V and reaches its level at 2 us, so the operating point is the
* unpowered circuit: the summing nodes and CMFB capacitors, which have no DC path, start
* uncharged, and the clock generator's latches take their state from its first phi2.
vsupply vdda 0 pwl(0 0 2u {vdd})
vcm_src vcm_s 0 pwl(0 0 2u 0.6)
rcm vcm_s vcm 1k
vrefp_src refp_s 0 pwl(0 0 2u 0.9)
rrefp refp_s refp 2k
vrefn_src refn_s 0 pwl(0 0 2u 0.3)
rrefn refn_s refn 2k
vinp_src vinp_s 0 pwl(0 0 2u 0.84 302u 0.84 302.015u 0.36)
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl(0 0 2u 0.36 302u 0.36 302.015u 0.84)
rinn vinn_s vinn 1k
vbit bit_s 0 pwl(0 0 302u 0 302.015u {vdd})
rbit bit_s bit 10k
vbitb bitb_s 0 pwl(0 0 2u {vdd} 302u {vdd} 302.015u 0)
rbitb bitb_s bit_b 10k

* BIAS
* Every trim pin is low, so OTA1 gets the fewest legs of the trim range and its longest tau.
iibias ibias 0 pwl(0 0 2u 50n)
rtrim2 trim2 0 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xbias ibias trim0 trim1 trim2 ib_ota1 ib_ota2 vdda 0 bias

* CLOCK AND RESET
vclk clk_s 0 pwl(0 0 25u 0 25.015u {vdd} 50u {vdd} 50.015u 0 75u 0 75.015u {vdd} 100u {vdd} 100.015u 0 125u 0 125.015u {vdd} 150u {vdd} 150.015u 0 175u 0 175.015u {vdd} 200u {vdd} 200.015u 0 225u 0 225.015u {vdd} 250u {vdd} 250.015u 0 275u 0 275.015u {vdd} 300u {vdd} 300.015u 0 325u 0 325.015u {vdd})
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 2u {vdd} 225.005u {vdd} 225.02u 0)
rrst rst_s rst_req 1k
xclock clk rst_req phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b cmp_clk preset int_rst int_rst_b vdda 0 clockgen

* INTEGRATORS
.include analog/integrator1.sp
.include analog/integrator2.sp
xint1 vinp vinn refp refn vcm x1p x1n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b int_rst int_rst_b ib_ota1 vdda 0 integrator1
xint2 x1p x1n refp refn vcm x2p x2n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b ib_ota2 vdda 0 integrator2

* WIRE LOAD ESTIMATES
cw_phi1 phi1 0 15f
cw_phi1_b phi1_b 0 15f
cw_phi1e phi1e 0 15f
cw_phi1e_b phi1e_b 0 15f
cw_phi2 phi2 0 15f
cw_phi2_b phi2_b 0 15f
cw_phi2e phi2e 0 15f
cw_phi2e_b phi2e_b 0 15f
cw_chop chop 0 8f
cw_chop_b chop_b 0 8f
cw_x1p x1p 0 5f
cw_x1n x1n 0 5f

.control
save phi2 x1p x1n
tran 50n 565u 0 0.1u
set wr_singlescale
set wr_vecnames
let x1 = v(x1p) - v(x1n)
let phi2 = v(phi2)
wrdata step.txt phi2 x1
meas tran x1_start find x1 at=324.9u
meas tran x1_settled find x1 at=565u
let x1_start_mv = 1e3 * x1_start
let x1_settled_mv = 1e3 * x1_settled
echo "x1_start_mv = $&x1_start_mv"
echo "x1_settled_mv = $&x1_settled_mv"
.endc
.end
