* First integrator sampled amplifier noise in phi2, schematic .noise

* SUPPLY, REFERENCES AND INPUT
vsupply vdda 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 1k
vrefp_src refp_s 0 0.9
rrefp refp_s refp 2k
vrefn_src refn_s 0 0.3
rrefn refn_s refn 2k
vinp_src vinp_s 0 dc 0.6 ac 1
rinp vinp_s vinp 1k
vinn_src vinn_s 0 0.6
rinn vinn_s vinn 1k
iib vdda ib 50n

* STATIC PHI2
rph1 phi1 0 2k
rph1e phi1e 0 2k
rph1b vdda phi1_b 2k
rph1eb vdda phi1e_b 2k
rph2 vdda phi2 2k
rph2e vdda phi2e 2k
rph2b phi2_b 0 2k
rph2eb phi2e_b 0 2k
rchop vdda chop 2k
rchopb chop_b 0 2k
rbit vdda bit 2k
rbitb bit_b 0 2k
rrst int_rst 0 2k
rrstb vdda int_rst_b 2k

* INTEGRATOR
.include analog/integrator1.sp
xint1 vinp vinn refp refn vcm outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b int_rst int_rst_b ib vdda 0 integrator1

* DC hold paths of the noise bench, open far below the loop band.
rholdp outp holdp 1g
lholdp holdp xint1.vgn 1e16
rholdn outn holdn 1g
lholdn holdn xint1.vgp 1e16
ecm cmhold 0 poly(4) outp 0 outn 0 xint1.xota.nref 0 vcm 0 0 0.5 0.5 1 -1
lcm cmhold xint1.xota.cmfb 1e16

* SECOND INTEGRATOR LOAD
.subckt sample_load x vcm phi1 phi1_b vdda vss
xs1n x phi1 bot vss sg13_lv_nmos w=0.3u l=0.13u
xs1p x phi1_b bot vdda sg13_lv_pmos w=0.3u l=0.13u
rbot bot vcm 1k
.ends sample_load
xloadp outp vcm phi1 phi1_b vdda 0 sample_load
xloadn outn vcm phi1 phi1_b vdda 0 sample_load

.control
op

* SAMPLED AMPLIFIER NOISE
* The summing-node noise integrated over the closed-loop band from 1 kHz is the noise that each
* phi2 leaves on Ci1, in volts at the input, as the noise bench adds it to kT/C. The script
* reports it per cycle, without kT/C and without the CoI weight, which the model applies.
noise v(xint1.vgp, xint1.vgn) vinp_src dec 20 1k 100meg
setplot noise2
let noise1 = onoise_total
echo "noise1 = $&noise1"
.endc
.end
