* First integrator settling and OTA1 tail voltage with the input common mode at vin_cm

.param vin_cm = 0.6

* TIMING
* Four reset cycles settle the CMFB refresh. The summing nodes drift from vcm towards
* 2 vcm - vin_cm by a seventh of the way each cycle, so 24 cycles with a zero input and an
* alternating bit (x1 steps between -0.1 V and 0) come before the measured one. The input
* steps to -0.48 V at 1402 us, in the phi1 of cycle 24, and clk stays high from 1425 us,
* so the measured phi2 lasts ten normal phases and the run ends 240 us after its edge.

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
vinp_src vinp_s 0 pwl(0 0 2u {vin_cm} 1402u {vin_cm} 1402.015u {vin_cm - 0.24})
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl(0 0 2u {vin_cm} 1402u {vin_cm} 1402.015u {vin_cm + 0.24})
rinn vinn_s vinn 1k
vbit bit_s 0 pwl(0 0 2u {vdd} 252u {vdd} 252.015u 0 302u 0 302.015u {vdd} 352u {vdd} 352.015u 0 402u 0 402.015u {vdd} 452u {vdd} 452.015u 0 502u 0 502.015u {vdd} 552u {vdd} 552.015u 0 602u 0 602.015u {vdd} 652u {vdd} 652.015u 0 702u 0 702.015u {vdd} 752u {vdd} 752.015u 0 802u 0 802.015u {vdd} 852u {vdd} 852.015u 0 902u 0 902.015u {vdd} 952u {vdd} 952.015u 0 1002u 0 1002.015u {vdd} 1052u {vdd} 1052.015u 0 1102u 0 1102.015u {vdd} 1152u {vdd} 1152.015u 0 1202u 0 1202.015u {vdd} 1252u {vdd} 1252.015u 0 1302u 0 1302.015u {vdd} 1352u {vdd} 1352.015u 0 1402u 0 1402.015u {vdd})
rbit bit_s bit 10k
vbitb bitb_s 0 pwl(0 0 252u 0 252.015u {vdd} 302u {vdd} 302.015u 0 352u 0 352.015u {vdd} 402u {vdd} 402.015u 0 452u 0 452.015u {vdd} 502u {vdd} 502.015u 0 552u 0 552.015u {vdd} 602u {vdd} 602.015u 0 652u 0 652.015u {vdd} 702u {vdd} 702.015u 0 752u 0 752.015u {vdd} 802u {vdd} 802.015u 0 852u 0 852.015u {vdd} 902u {vdd} 902.015u 0 952u 0 952.015u {vdd} 1002u {vdd} 1002.015u 0 1052u 0 1052.015u {vdd} 1102u {vdd} 1102.015u 0 1152u 0 1152.015u {vdd} 1202u {vdd} 1202.015u 0 1252u 0 1252.015u {vdd} 1302u {vdd} 1302.015u 0 1352u 0 1352.015u {vdd} 1402u {vdd} 1402.015u 0)
rbitb bitb_s bit_b 10k

* BIAS
iibias ibias 0 pwl(0 0 2u 50n)
rtrim2 vdda trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xbias ibias trim0 trim1 trim2 ib_ota1 ib_ota2 vdda 0 bias

* CLOCK AND RESET
vclk clk_s 0 pwl(0 0 25u 0 25.015u {vdd} 50u {vdd} 50.015u 0 75u 0 75.015u {vdd} 100u {vdd} 100.015u 0 125u 0 125.015u {vdd} 150u {vdd} 150.015u 0 175u 0 175.015u {vdd} 200u {vdd} 200.015u 0 225u 0 225.015u {vdd} 250u {vdd} 250.015u 0 275u 0 275.015u {vdd} 300u {vdd} 300.015u 0 325u 0 325.015u {vdd} 350u {vdd} 350.015u 0 375u 0 375.015u {vdd} 400u {vdd} 400.015u 0 425u 0 425.015u {vdd} 450u {vdd} 450.015u 0 475u 0 475.015u {vdd} 500u {vdd} 500.015u 0 525u 0 525.015u {vdd} 550u {vdd} 550.015u 0 575u 0 575.015u {vdd} 600u {vdd} 600.015u 0 625u 0 625.015u {vdd} 650u {vdd} 650.015u 0 675u 0 675.015u {vdd} 700u {vdd} 700.015u 0 725u 0 725.015u {vdd} 750u {vdd} 750.015u 0 775u 0 775.015u {vdd} 800u {vdd} 800.015u 0 825u 0 825.015u {vdd} 850u {vdd} 850.015u 0 875u 0 875.015u {vdd} 900u {vdd} 900.015u 0 925u 0 925.015u {vdd} 950u {vdd} 950.015u 0 975u 0 975.015u {vdd} 1000u {vdd} 1000.015u 0 1025u 0 1025.015u {vdd} 1050u {vdd} 1050.015u 0 1075u 0 1075.015u {vdd} 1100u {vdd} 1100.015u 0 1125u 0 1125.015u {vdd} 1150u {vdd} 1150.015u 0 1175u 0 1175.015u {vdd} 1200u {vdd} 1200.015u 0 1225u 0 1225.015u {vdd} 1250u {vdd} 1250.015u 0 1275u 0 1275.015u {vdd} 1300u {vdd} 1300.015u 0 1325u 0 1325.015u {vdd} 1350u {vdd} 1350.015u 0 1375u 0 1375.015u {vdd} 1400u {vdd} 1400.015u 0 1425u 0 1425.015u {vdd})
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
save phi2 x1p x1n xint1.vgp xint1.vgn xint1.xota.tail
tran 50n 1665u 0 0.1u
set wr_singlescale
set wr_vecnames
let x1 = v(x1p) - v(x1n)
let phi2 = v(phi2)
wrdata step.txt phi2 x1
meas tran x1_settled find x1 at=1665u
let x1_settled_mv = 1e3 * x1_settled
echo "x1_settled_mv = $&x1_settled_mv"

* TAIL AND SUMMING NODES
let sum_cm = 0.5 * (v(xint1.vgp) + v(xint1.vgn))
meas tran sum_cm_start find sum_cm at=1424.9u
meas tran tail_start find v(xint1.xota.tail) at=1424.9u
meas tran tail_least min v(xint1.xota.tail) from=1425u to=1665u
meas tran tail_end find v(xint1.xota.tail) at=1665u
let sum_cm_mv = 1e3 * sum_cm_start
let tail_vds_mv = 1e3 * tail_start
let tail_vds_least_mv = 1e3 * tail_least
let tail_vds_end_mv = 1e3 * tail_end
echo "sum_cm_mv = $&sum_cm_mv"
echo "tail_vds_mv = $&tail_vds_mv"
echo "tail_vds_least_mv = $&tail_vds_least_mv"
echo "tail_vds_end_mv = $&tail_vds_end_mv"
.endc
.end
