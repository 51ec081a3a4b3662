* First integrator residual offset over 16 chopped cycles, input at vcm, reference live

* TIMING
* Cycle k starts at 200 us + k * 50 us with phi1 (25 us), then phi2. Four reset cycles before
* cycle 0 let the CMFB refresh settle. x1 is read late in the phi1 of cycle 0 (reset still
* closed, chop +) and in the phi1 of cycle 16 (chop + again), so the difference is the charge
* integrated by 16 phi2 phases.
* The phases come from sources behind 2 kohm with the clock generator's sequence and a 400 ns gap,
* and chop steps in the gap after phi2, as the clock generator steps it. bit alternates from 1 in
* cycle 0 and changes 300 ns into each phi1, as the comparator's does, so the DAC moves x1 by a
* sixth of VREF every cycle and its 16 steps cancel. The same run on the clock generator itself
* takes five times the CPU and runs in make offset_clockgen.

* SUPPLY, REFERENCES AND INPUT
* The supply, vcm and the bias current start from zero and reach their levels at 0.2 us, before
* the first phi1, so the operating point is the unpowered circuit and every switched-capacitor
* node starts uncharged.
vsupply vdda 0 pwl(0 0 0.2u {vdd})
vcm_src vcm_s 0 pwl(0 0 0.2u 0.6)
rcm vcm_s vcm 1k
vrefp_src refp_s 0 pwl(0 0 0.2u 0.9)
rrefp refp_s refp 1k
cdecouple_p refp 0 20p
vrefn_src refn_s 0 pwl(0 0 0.2u 0.3)
rrefn refn_s refn 1k
cdecouple_n refn 0 20p
rinp vcm_s vinp 1k
rinn vcm_s vinn 1k

* DECISIONS
vbit bit_s 0 pulse(0 {vdd} 0.6u 15n 15n 49.985u 100u)
rbit bit_s bit 10k
vbitb bitb_s vdda pulse(0 {-vdd} 0.6u 15n 15n 49.985u 100u)
rbitb bitb_s bit_b 10k
cw_bit bit 0 10f
cw_bit_b bit_b 0 10f

* BIAS
iibias ibias 0 pwl(0 0 0.2u 50n)
rtrim2 vdda trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xbias ibias trim0 trim1 trim2 ib_ota1 ib_ota2 vdda 0 bias

* PHASES
* The phases that idle high are referred to vdda, so they rise with it.
vphi1 phi1_s 0 pulse(0 {vdd} 0.3u 15n 15n 24.6u 50u)
vphi1b phi1b_s vdda pulse(0 {-vdd} 0.3u 15n 15n 24.6u 50u)
vphi1e phi1e_s 0 pulse(0 {vdd} 0.3u 15n 15n 24.5u 50u)
vphi1eb phi1eb_s vdda pulse(0 {-vdd} 0.3u 15n 15n 24.5u 50u)
vphi2 phi2_s 0 pulse(0 {vdd} 25.3u 15n 15n 24.6u 50u)
vphi2b phi2b_s vdda pulse(0 {-vdd} 25.3u 15n 15n 24.6u 50u)
vphi2e phi2e_s 0 pulse(0 {vdd} 25.3u 15n 15n 24.5u 50u)
vphi2eb phi2eb_s vdda pulse(0 {-vdd} 25.3u 15n 15n 24.5u 50u)
vchop chop_s vdda pulse(0 {-vdd} 249.95u 15n 15n 99.985u 200u)
vchopb chopb_s 0 pulse(0 {vdd} 249.95u 15n 15n 99.985u 200u)
vrst rst_s vdda pwl(0 0 224.8u 0 224.815u {-vdd})
vrstb rstb_s 0 pwl(0 0 224.8u 0 224.815u {vdd})
rphi1 phi1_s phi1 2k
rphi1b phi1b_s phi1_b 2k
rphi1e phi1e_s phi1e 2k
rphi1eb phi1eb_s phi1e_b 2k
rphi2 phi2_s phi2 2k
rphi2b phi2b_s phi2_b 2k
rphi2e phi2e_s phi2e 2k
rphi2eb phi2eb_s phi2e_b 2k
rchop chop_s chop 2k
rchopb chopb_s chop_b 2k
rrst rst_s int_rst 2k
rrstb rstb_s int_rst_b 2k

* INTEGRATORS
.include analog/integrator1.sp
.include analog/integrator2.sp
xint1 vinp vinn refp refn vcm x1p x1n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b int_rst int_rst_b ib_ota1 vdda 0 integrator1
xint2 x1p x1n refp refn vcm x2p x2n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b ib_ota2 vdda 0 integrator2

* WIRE LOAD ESTIMATES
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
