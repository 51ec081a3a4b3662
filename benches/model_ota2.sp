* Second OTA gain over its output swing, input offset and input capacitance in its integrator, phi2

* SUPPLIES AND REFERENCES
vdda vdda 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 2k
vrefp_src refp_s 0 0.9
rrefp refp_s refp 2k
vrefn_src refn_s 0 0.3
rrefn refn_s refn 2k
iib vdda ib 25n

* INTEGRATOR 1 OUTPUT AT REST
rx1p vcm x1p 20k
rx1n vcm x1n 20k

* STATIC PHI2
rph1 phi1 0 2k
rph1e phi1e 0 2k
rph1b vdda phi1_b 2k
rph1eb vdda phi1e_b 2k
rph2 vdda phi2 2k
rph2e vdda phi2e 2k
rph2b phi2_b 0 2k
rph2eb phi2e_b 0 2k
rclk cmp_clk 0 2k
rrst int_rst 0 2k
rrstb vdda int_rst_b 2k
rpre preset 0 2k

* INTEGRATOR 2 WITH THE LOOP BROKEN AT THE AMPLIFIER INPUTS
.include analog/integrator2.sp
xnet x1p x1n refp refn vcm sump sumn outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b vdda 0 integrator2_network
xota gatep gaten outp outn phi1 phi1_b phi2 phi2_b vcm ib vdda 0 ota2

* The inductors close the loop at DC only and the 1 F capacitors carry the test signal. The
* sense sources read the current into the amplifier's own inputs.
lbreakp sump gatep 1e16
lbreakn sumn gaten 1e16
vsensep gatep pinp 0
vsensen gaten pinn 0
cinjectp pinp injectp 1
cinjectn pinn injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180
rholdp outp holdp 1g
lholdp holdp sumn 1e16
rholdn outn holdn 1g
lholdn holdn sump 1e16

* A current through both 1 Gohm resistors holds the outputs apart, 2 V differential for each nA.
ishift holdn holdp 0

* The capacitors short the outputs only while the input capacitance is measured.
cshortp outp 0 1e-24
cshortn outn 0 1e-24

* COMPARATOR LOAD
* The comparator precharges in phi2. The resistors tip its SR latch to bit = 1, in which they
* carry no current.
xcomparator outp outn cmp_clk preset bit bit_b vdda 0 comparator
rbit vdda bit 10k
rbitb bit_b 0 10k

* The sink gates are held by a bench-only common-mode loop behind an inductor, as in the
* loop-gain bench. Every operating point needs gmin stepping, so noopiter skips the plain Newton
* attempt that fails first.
bcmfb cmfb_dc 0 v = max(0, min(0.8, v(ib) + 20*((v(outp)+v(outn))/2 - v(vcm))))
lcmfb cmfb_dc xota.cmfb 1e16
.nodeset v(ib)=0.15 v(xota.cmfb)=0.15 v(outp)=0.6 v(outn)=0.6
.option rshunt=1e14 noopiter

.control
save outp outn gatep gaten refp refn i(vsensep) i(vsensen)
set wr_singlescale
set wr_vecnames

* DC POINTS OVER THE SWING
* The outputs step from -0.5 V to +0.5 V differential.
dc ishift -0.25n 0.25n 0.025n
let out = v(outp) - v(outn)
let in = v(gatep) - v(gaten)
let vref = v(refp) - v(refn)
wrdata sweep.txt out in vref

* GAIN OVER THE SWING
* The gain is read at 10 Hz, where the loop-gain bench reads its DC gain, at every other point of
* the DC sweep.
* The index lives in the const plot, which every later analysis plot can read.
setplot const
let index = 0
foreach shift -0.25e-9 -0.2e-9 -0.15e-9 -0.1e-9 -0.05e-9 0 0.05e-9 0.1e-9 0.15e-9 0.2e-9 0.25e-9
  alter ishift dc = $shift
  ac dec 1 10 100
  let gain = (v(outp) - v(outn)) / (v(gatep) - v(gaten))
  let shift = 0 * real(frequency) + $shift
  wrdata gain_{$&index}.txt shift gain
  let index = index + 1
end

* INPUT CAPACITANCE
alter ishift dc = 0
alter cshortp = 1
alter cshortn = 1
ac dec 1 10k 100k
let admittance = (i(vsensen) - i(vsensep)) / (v(gatep) - v(gaten))
wrdata input.txt admittance
.endc
.end
