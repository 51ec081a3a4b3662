* First integrator input-referred noise, schematic .noise of the amplifier plus kT/C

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
btemp tempc 0 v = temper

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

* The integrator has no DC feedback, so the operating point is held by a path that opens far
* below the loop band, and the sink gates by the settled refresh balance.
rholdp outp holdp 1g
lholdp holdp xint1.vgn 1e16
rholdn outn holdn 1g
lholdn holdn xint1.vgp 1e16
ecm cmhold 0 poly(4) outp 0 outn 0 xint1.xota.nref 0 vcm 0 0 0.5 0.5 1 -1
lcm cmhold xint1.xota.cmfb 1e16

* SECOND INTEGRATOR LOAD
* Its sampling capacitors hang on x1 only in phi1; in phi2 only the open switches remain.
.subckt sample_load x vcm phi1 phi1_b vdda vss
xs1n x phi1 bot vss sg13_lv_nmos w=0.3u l=0.13u
xs1p x phi1_b bot vdda sg13_lv_pmos w=0.3u l=0.13u
rbot bot vcm 1k
.ends sample_load
xloadp outp vcm phi1 phi1_b vdda 0 sample_load
xloadn outn vcm phi1 phi1_b vdda 0 sample_load

.control
op
let kelvin = v(tempc) + 273.15

* SAMPLED AMPLIFIER NOISE
* The charge left on Ci1 each cycle follows the summing-node noise at the end of phi2, so its
* variance is the summing-node noise integrated over the closed-loop band. Integration starts
* at 1 kHz because chopping moves the flicker noise out of the conversion band.
noise v(xint1.vgp, xint1.vgn) vinp_src dec 20 1k 100meg
setplot noise2
let ota_variance = onoise_total^2

* KT/C AND CONVERSION WEIGHTS
let ktc_variance = 4 * 1.380649e-23 * kelvin / 250f
let input_noise_uvrms = 1e6 * 0.102 * sqrt(ktc_variance + ota_variance)
let ota_noise_uvrms = 1e6 * 0.102 * sqrt(ota_variance)
let ktc_noise_uvrms = 1e6 * 0.102 * sqrt(ktc_variance)
echo "input_noise_uvrms = $&input_noise_uvrms"
echo "ota_noise_uvrms = $&ota_noise_uvrms"
echo "ktc_noise_uvrms = $&ktc_noise_uvrms"
echo "input noise is an estimate from schematic .noise plus kT/C, not a transient noise run"
.endc
.end
