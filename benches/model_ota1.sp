* First OTA gain over its output swing, input offset and input capacitance in its integrator, phi2

* SUPPLY AND REFERENCES
vsupply vdda 0 {vdd}
vcm_src vcm_s 0 0.6
rcm vcm_s vcm 1k
vrefp_src refp_s 0 0.9
rrefp refp_s refp 2k
vrefn_src refn_s 0 0.3
rrefn refn_s refn 2k
vinp_src vinp_s 0 0.6
rinp vinp_s vinp 1k
vinn_src vinn_s 0 0.6
rinn vinn_s vinn 1k
iib vdda ib 50n

* STATIC PHI2, CHOP STATE +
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

* INTEGRATOR WITH THE LOOP BROKEN AT THE AMPLIFIER INPUTS
.include analog/integrator1.sp
xnet vinp vinn refp refn vcm vgp vgn outp outn bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b vdda 0 integrator1_network
xota gatep gaten outp outn chop chop_b phi1 phi1_b phi2 phi2_b vcm ib vdda 0 ota1

* The inductors close the loop at DC only and the 1 F capacitors carry the test signal, as in
* the loop-gain bench. The sense sources read the current into the amplifier's own inputs.
lbreakp vgp gatep 1e16
lbreakn vgn gaten 1e16
vsensep gatep pinp 0
vsensen gaten pinn 0
cinjectp pinp injectp 1
cinjectn pinn injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180
rholdp outp holdp 1g
lholdp holdp vgn 1e16
rholdn outn holdn 1g
lholdn holdn vgp 1e16

* A current through both 1 Gohm resistors holds the outputs apart, 2 V differential for each nA,
* with the summing nodes near vcm.
ishift holdn holdp 0

* The capacitors short the outputs only while the input capacitance is measured.
cshortp outp 0 1e-24
cshortn outn 0 1e-24

* Operating point aids of the loop-gain bench: the sink gates held at the settled refresh
* balance, a nodeset at vcm and a DC level for the plates between open switches. Every operating
* point needs gmin stepping, so noopiter skips the plain Newton attempt that fails first.
.include benches/ota1_cm_hold.inc
.nodeset v(outp)=0.6 v(outn)=0.6 v(vgp)=0.6 v(vgn)=0.6 v(gatep)=0.6 v(gaten)=0.6
.option rshunt=1e14 noopiter

* SECOND INTEGRATOR LOAD
.include analog/integrator2.sp
xload outp outn refp refn vcm vcm vcm vcm vcm bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b vdda 0 integrator2_network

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
* The gain is read at 10 Hz, where the loop-gain bench reads its DC gain, at points of the DC
* sweep that lie closer together where the gain falls.
* The index lives in the const plot, which every later analysis plot can read.
setplot const
let index = 0
foreach shift -0.25e-9 -0.225e-9 -0.2e-9 -0.175e-9 -0.15e-9 -0.1e-9 -0.05e-9 0 0.05e-9 0.1e-9 0.15e-9 0.175e-9 0.2e-9 0.225e-9 0.25e-9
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
