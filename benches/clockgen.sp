* clock generator: phase timing, chop sequence, forced first decision and supply current

* SUPPLIES
* The supplies, vcm and rst_req start at 0 V and reach their levels at 2 us, so the operating
* point is the unpowered circuit. The latches hold in phi1 and have no single DC solution: the
* first phi2 loads the reset request, and preset clears the chop counter and sets both
* comparators' bits.
VDD vdda 0 PWL(0 0 2u {vdd})
VCG vdda_cg 0 PWL(0 0 2u {vdd})
VCM vcm 0 PWL(0 0 2u 0.6)

* STEP CONTROL
* A bench-only source on a node of its own puts a breakpoint every 10 ns through the
* supply ramp, where the latches take their states. A long step there can make the
* Newton solve diverge, because the kit's MOS model through OSDI has no voltage limiting.
VSTEP step_ramp 0 PULSE(0 1 0 5n 5n 1f 10n 250)
RSTEP step_ramp 0 1g

* A smooth waveform on a bench-only capacitor bounds the step to about 7 ns from 30 ns to
* 330 ns after every clock edge, where the phases switch. Without it a step of some 30 ns
* across the gap failed, and the retry from the failed iterate flipped the chop counter.
.func since_edge() {time - 25u - 25u * floor((time - 25u) / 25u)}
BPACE pace 0 V = sin(6.2831853 * time / 100n) * exp(-pow((since_edge() - 180n) / 150n, 4))
CPACE pace 0 10f
RPACE pace 0 1g

* CLOCK AND RESET REQUEST
* clk rises at 25 us and every 50 us after it. rst_req rises with the supplies and falls
* 10 ns after the rising edge at 125 us, so the reset phi1 is the one from 100 to 125 us.
VCLK clk_src 0 PULSE(0 {vdd} 25u 15n 15n 24.985u 50u)
RCLK clk_src clk 1k
VRST rst_src 0 PWL(0 0 2u {vdd} 125.01u {vdd} 125.025u 0)
RRST rst_src rst_req 4.7k

XCG clk rst_req phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b cmp_clk preset int_rst int_rst_b vdda_cg 0 clockgen

* SWITCH GATE LOAD ESTIMATES
CL1 phi1 0 150f
CL2 phi1_b 0 150f
CL3 phi1e 0 150f
CL4 phi1e_b 0 150f
CL5 phi2 0 150f
CL6 phi2_b 0 150f
CL7 phi2e 0 150f
CL8 phi2e_b 0 150f
CL9 chop 0 60f
CL10 chop_b 0 60f
CL11 int_rst 0 60f
CL12 int_rst_b 0 60f

* COMPARATORS AT -5 MV AND +5 MV
VLO vcm_lo vcm 5m
RLP vcm in_lo_p 10k
RLN vcm_lo in_lo_n 10k
XLO in_lo_p in_lo_n cmp_clk preset bit_lo bit_lo_b vdda 0 comparator
VHI vcm_hi vcm 5m
RHP vcm_hi in_hi_p 10k
RHN vcm in_hi_n 10k
XHI in_hi_p in_hi_n cmp_clk preset bit_hi bit_hi_b vdda 0 comparator

* BIT WIRE AND LOGIC INPUT ESTIMATES
CB1 bit_lo 0 20f
CB2 bit_lo_b 0 20f
CB3 bit_hi 0 20f
CB4 bit_hi_b 0 20f

.control
save phi1 phi1e phi2 phi2e chop int_rst bit_lo bit_hi i(vcg)
tran 1u 475u 0 250n

* Six whole cycles from the first phi1 after the reset phase
meas tran clockgen_current avg i(vcg) from=150u to=450u
let supply_current_na = -1e9 * clockgen_current
print supply_current_na

set wr_singlescale
set wr_vecnames
wrdata phases.txt phi1 phi1e phi2 phi2e chop int_rst bit_lo bit_hi
.endc

.end
