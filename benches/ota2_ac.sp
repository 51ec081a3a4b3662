* ota2 loop gain in the integrator 2 feedback, hold and integrating phase

.include analog/integrator2.sp

* SUPPLIES AND REFERENCES
Vdda vdda 0 {vdd}
Vss vss 0 0
Vcm vcm_src 0 0.6
Rcm vcm_src vcm 2k
Vrefp refp_src 0 0.9
Rrefp refp_src refp 2k
Vrefn refn_src 0 0.3
Rrefn refn_src refn 2k
Ibias vdda ib 25n

* INTEGRATOR 1 OUTPUT AT REST
Rx1p vcm x1p 20k
Rx1n vcm x1n 20k

* STATIC PHASES, HOLD PHASE FIRST
Vphi1 phi1_src 0 {vdd}
Rphi1 phi1_src phi1 2k
Vphi1b phi1b_src 0 0
Rphi1b phi1b_src phi1_b 2k
Vphi1e phi1e_src 0 {vdd}
Rphi1e phi1e_src phi1e 2k
Vphi1eb phi1eb_src 0 0
Rphi1eb phi1eb_src phi1e_b 2k
Vphi2 phi2_src 0 0
Rphi2 phi2_src phi2 2k
Vphi2b phi2b_src 0 {vdd}
Rphi2b phi2b_src phi2_b 2k
Vphi2e phi2e_src 0 0
Rphi2e phi2e_src phi2e 2k
Vphi2eb phi2eb_src 0 {vdd}
Rphi2eb phi2eb_src phi2e_b 2k
Vclk clk_src 0 {vdd}
Rclk clk_src cmp_clk 2k
Vrst rst_src 0 0
Rrst rst_src int_rst 2k
Vrstb rstb_src 0 {vdd}
Rrstb rstb_src int_rst_b 2k
Vpre pre_src 0 0
Rpre pre_src preset 2k

* INTEGRATOR 2 WITH THE LOOP BROKEN AT THE AMPLIFIER INPUTS
Xnetwork x1p x1n refp refn vcm sump sumn outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b vdda vss integrator2_network
Vinjp gatep sump dc 0 ac 0
Vinjn gaten sumn dc 0 ac 0
Iinjp 0 gatep dc 0 ac 0
Iinjn 0 gaten dc 0 ac 0
Xota gatep gaten outp outn phi1 phi1_b phi2 phi2_b vcm ib vdda vss ota2

* COMPARATOR LOAD
Xcomparator outp outn cmp_clk preset bit bit_b vdda vss comparator

* The resistors tip the latch out of its metastable operating point into a decided state, in
* which they carry no current.
Rdecide_set xcomparator.set_b vdda 10k
Rdecide_reset xcomparator.reset_b vss 10k
.nodeset v(ib)=0.15 v(xota.cmfb)=0.15

* BENCH-ONLY DC LOOPS
* Each inductor closes a DC loop and is open at every AC frequency, so the summing nodes and
* the common-mode feedback node get a defined operating point without loading the loop.
Lsump outn sump 1e18
Lsumn outp sumn 1e18
Bcmfb cmfb_dc 0 v = max(0, min(0.8, v(ib) + 20*((v(outp)+v(outn))/2 - v(vcm))))
Lcmfb cmfb_dc xota.cmfb 1e18

.control
set wr_singlescale
set wr_vecnames
save v(vdda) v(sump) v(sumn) v(gatep) v(gaten) v(outp) v(outn) i(vinjp) i(vinjn)
op
let supply = v(vdda)
set high = $&supply

* HOLD PHASE
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
alter @vinjn[acphase] = 180
ac dec 20 0.1 100meg
let tv = -(v(sump)-v(sumn))/(v(gatep)-v(gaten))
let gain = (v(outp)-v(outn))/(v(gatep)-v(gaten))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
alter @iinjn[acphase] = 180
ac dec 20 0.1 100meg
let ireturn = -(i(vinjp)-i(vinjn))
let ti = -ireturn/(2 + ireturn)
let loop = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
let gain = ac1.gain
wrdata loop_phi1.txt loop gain

* INTEGRATING PHASE
alter vphi1 dc = 0
alter vphi1b dc = $high
alter vphi1e dc = 0
alter vphi1eb dc = $high
alter vphi2 dc = $high
alter vphi2b dc = 0
alter vphi2e dc = $high
alter vphi2eb dc = 0
alter vclk dc = 0
alter @iinjp[acmag] = 0
alter @iinjn[acmag] = 0
alter @vinjp[acmag] = 1
alter @vinjn[acmag] = 1
ac dec 20 0.1 100meg
let tv = -(v(sump)-v(sumn))/(v(gatep)-v(gaten))
let gain = (v(outp)-v(outn))/(v(gatep)-v(gaten))
alter @vinjp[acmag] = 0
alter @vinjn[acmag] = 0
alter @iinjp[acmag] = 1
alter @iinjn[acmag] = 1
ac dec 20 0.1 100meg
let ireturn = -(i(vinjp)-i(vinjn))
let ti = -ireturn/(2 + ireturn)
let loop = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let gain = ac3.gain
wrdata loop_phi2.txt loop gain
.endc

.end
