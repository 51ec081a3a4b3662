* Integrator 1 and 2 step responses in the first phi2 after reset, -0.48 V input against +VREF

* TIMING
* Two reset cycles from 0 to 100 us, then cycle 0 with its reset phi1 from 100 us to 125 us and
* a phi2 of normal width from 125 us. Integrator 1 takes its full feedback step there and
* integrator 2 its DAC step, and the run ends once phi2e has fallen.

* SUPPLY, REFERENCES AND INPUT
* Every source starts at 0 V and reaches its level at 2 us, as in int1_step, so the operating
* point is the unpowered circuit.
vsupply vdda 0 pwl(0 0 2u {vdd})
vcm_src vcm_s 0 pwl(0 0 2u 0.6)
rcm vcm_s vcm 1k
vrefp_src refp_s 0 pwl(0 0 2u 0.9)
rrefp refp_s refp 2k
vrefn_src refn_s 0 pwl(0 0 2u 0.3)
rrefn refn_s refn 2k
vinp_src vinp_s 0 pwl(0 0 2u 0.36)
rinp vinp_s vinp 1k
vinn_src vinn_s 0 pwl(0 0 2u 0.84)
rinn vinn_s vinn 1k
rbit vdda bit 10k
rbitb bit_b 0 10k

* BIAS
iibias ibias 0 pwl(0 0 2u 50n)
rtrim2 vdda trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k
xbias ibias trim0 trim1 trim2 ib_ota1 ib_ota2 vdda 0 bias

* CLOCK AND RESET
vclk clk_s 0 pwl(0 0 25u 0 25.015u {vdd} 50u {vdd} 50.015u 0 75u 0 75.015u {vdd} 100u {vdd} 100.015u 0 125u 0 125.015u {vdd} 150u {vdd} 150.015u 0)
rclk clk_s clk 1k
vrst rst_s 0 pwl(0 0 2u {vdd} 125.005u {vdd} 125.02u 0)
rrst rst_s rst_req 1k
xclock clk rst_req phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b cmp_clk preset int_rst int_rst_b vdda 0 clockgen

* STEP CONTROL
* A smooth waveform on a bench-only capacitor holds the step near 100 ns through the supply ramp,
* where a 1 us step diverged at ss_cold, and through the first 10 us of the measured phi2, where
* the step response is fitted. Elsewhere the step cap is 1 us.
bpace pace 0 v = sin(6.2831853 * time / 2u) * (exp(-pow((time - 2u) / 2u, 4)) + exp(-pow((time - 131u) / 6u, 4)))
cpace pace 0 10f
rpace pace 0 1g

* INTEGRATORS
.include analog/integrator1.sp
.include analog/integrator2.sp
xint1 vinp vinn refp refn vcm x1p x1n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b int_rst int_rst_b ib_ota1 vdda 0 integrator1
xint2 x1p x1n refp refn vcm x2p x2n bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b ib_ota2 vdda 0 integrator2

* COMPARATOR LOAD
* Its decisions go nowhere, so bit stays at 1 and integrator 2 takes the DAC step.
xcmp x2p x2n cmp_clk preset decision decision_b vdda 0 comparator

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
cw_x2p x2p 0 5f
cw_x2n x2n 0 5f

.control
save phi2 phi2e x1p x1n x2p x2n
tran 50n 150.15u 0 1u
set wr_singlescale
set wr_vecnames
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)
let phi2 = v(phi2)
let phi2e = v(phi2e)
wrdata steps.txt phi2 phi2e x1 x2
.endc
.end
