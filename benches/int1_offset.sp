* First integrator residual offset over 16 chopped cycles on the clock generator, input at vcm,
* reference live

* TIMING
* clk rises at 25 us + k * 50 us, so cycle k has its phi1 from 200 us + k * 50 us, with four
* reset cycles before cycle 0 to settle the CMFB refresh. x1 is read late in the phi1 of cycle 0
* (reset still closed, chop +) and in the phi1 of cycle 16 (chop + again), so the difference is
* the charge integrated by 16 phi2 phases. bit alternates from 1 in cycle 0 and changes 300 ns
* into each phi1, as the comparator's does, so the DAC moves x1 by a sixth of VREF every cycle
* and its 16 steps cancel. The phases and chop come from the clock generator, so the row sees
* the product's chop edge and the skew between chop and chop_b.

* SUPPLY, REFERENCES AND INPUT
* Every source starts at 0 V and reaches its level at 2 us, so the operating point is the
* unpowered circuit and the clock generator's latches take their state from its first phi2.
vsupply vdda 0 pwl(0 0 2u {vdd})
vcm_src vcm_s 0 pwl(0 0 2u 0.6)
rcm vcm_s vcm 1k
vrefp_src refp_s 0 pwl(0 0 2u 0.9)
rrefp refp_s refp 1k
cdecouple_p refp 0 20p
vrefn_src refn_s 0 pwl(0 0 2u 0.3)
rrefn refn_s refn 1k
cdecouple_n refn 0 20p
rinp vcm_s vinp 1k
rinn vcm_s vinn 1k

* DECISIONS
vbit bit_s 0 pulse(0 {vdd} 0.3u 15n 15n 49.985u 100u)
rbit bit_s bit 10k
vbitb bitb_s 0 pulse({vdd} 0 0.3u 15n 15n 49.985u 100u)
rbitb bitb_s bit_b 10k
cw_bit bit 0 10f
cw_bit_b bit_b 0 10f

* BIAS
iibias ibias 0 pwl(0 0 2u 50n)
rtrim2 vdda trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xbias ibias trim0 trim1 trim2 ib_ota1 ib_ota2 vdda 0 bias

* CLOCK AND RESET
vclk clk_s 0 pulse(0 {vdd} 25u 15n 15n 24.985u 50u)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 2u {vdd} 225.005u {vdd} 225.02u 0)
rrst rst_s rst_req 1k
xclock clk rst_req phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b cmp_clk preset int_rst int_rst_b vdda 0 clockgen

* INTEGRATORS
.include analog/integrator1.sp
.include analog/integrator2.sp
xint1 vinp vinn refp refn vcm x1p x1n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b int_rst int_rst_b ib_ota1 vdda 0 integrator1
xint2 x1p x1n refp refn vcm x2p x2n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b ib_ota2 vdda 0 integrator2

* STEP CONTROL
* The converter's step bound. Without it a Newton solve diverged on a clock edge at ss_cold, and
* with the edge breakpoints alone 180 ns after one at tt.
.include benches/converter_steps.inc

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
save x1p x1n
tran 100n 1025u 0 1u
let x1 = v(x1p) - v(x1n)
let cm = 0.5 * (v(x1p) + v(x1n))
meas tran x1_start find x1 at=224.7u
meas tran x1_end find x1 at=1024.7u
meas tran x1_low min x1 from=225u to=1025u
meas tran x1_high max x1 from=225u to=1025u
meas tran cm_end find cm at=1024.7u
let residual_offset_uv = 1e6 * (x1_end - x1_start) / (16 / 6)
let x1_start_uv = 1e6 * x1_start
let x1_step_mv = 1e3 * (x1_high - x1_low)
let cm_end_mv = 1e3 * (cm_end - 0.6)
echo "residual_offset_uv = $&residual_offset_uv"
echo "x1_start_uv = $&x1_start_uv"
echo "x1_step_mv = $&x1_step_mv"
echo "cm_end_mv = $&cm_end_mv"
.endc
.end
