* First OTA loop gain in its integrator feedback, phi1 and phi2 configurations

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

* STATIC PHASES
* Every switch control is a DC level behind 2 kohm; the phases are swapped between the runs.
vph1 ph1_s 0 {vdd}
vph1b ph1b_s 0 0
vph2 ph2_s 0 0
vph2b ph2b_s 0 {vdd}
rph1 ph1_s phi1 2k
rph1e ph1_s phi1e 2k
rph1b ph1b_s phi1_b 2k
rph1eb ph1b_s phi1e_b 2k
rph2 ph2_s phi2 2k
rph2e ph2_s phi2e 2k
rph2b ph2b_s phi2_b 2k
rph2eb ph2b_s phi2e_b 2k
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

* The inductors close the loop at DC only and the 1 F capacitors carry the test signal; both
* are far outside the loop band. The 1 Gohm in the DC path lets the phi2 operating point
* converge at ss_cold.
lbreakp vgp gatep 1e16
lbreakn vgn gaten 1e16
cinjectp gatep injectp 1
cinjectn gaten injectn 1
vinjectp injectp 0 dc 0 ac 0.5
vinjectn injectn 0 dc 0 ac 0.5 180
rholdp outp holdp 1g
lholdp holdp vgn 1e16
rholdn outn holdn 1g
lholdn holdn vgp 1e16

* A current through each 1 Gohm offsets the held summing node from its output, 1 V for each nA.
* The operating points here converge only by gmin stepping, and a series source spoils that.
ishiftp 0 holdp 0
ishiftn 0 holdn 0

* The sense capacitors leave the sink gates without a DC path in either static phase. A source
* through an inductor sets them as the settled refresh does, v(cmfb) - v(nref) = cm - vcm.
.include benches/ota1_cm_hold.inc

* The operating points start with the outputs and summing nodes at vcm, and 100 Tohm from every
* node gives the capacitor plates between open switches a DC level. Without them gmin stepping
* failed at ss_hot and ss_cold, or found a latched state with the outputs held apart. The 10 fA
* a volt is far below the gate tunnelling at the summing nodes.
.nodeset v(outp)=0.6 v(outn)=0.6 v(vgp)=0.6 v(vgn)=0.6 v(gatep)=0.6 v(gaten)=0.6
.option rshunt=1e14

* SECOND INTEGRATOR LOAD
* The second integrator's own switch and capacitor network samples x1 in phi1. Its summing nodes
* and outputs sit at vcm, where the second OTA holds them.
.include analog/integrator2.sp
xload outp outn refp refn vcm vcm vcm vcm vcm bit bit_b phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b int_rst int_rst_b vdda 0 integrator2_network

.control
save outp outn vgp vgn gatep gaten vdda
set wr_singlescale
set wr_vecnames

* PHI1 CONFIGURATION
* The sweep starts at 10 Hz. Gate-overlap tunneling of the off switches puts a few pS on each
* summing node, so below about 2 Hz (ff_hot) the feedback factor rolls off and the return ratio
* no longer starts real and positive.
op
let vhigh = v(vdda)
set vhigh = "$&vhigh"
let cm_mv = 1e3 * (0.5 * (v(outp) + v(outn)) - 0.6)
echo "cm_phi1_mv = $&cm_mv"
ac dec 20 10 100meg
let loop = -(v(vgp) - v(vgn)) / (v(gatep) - v(gaten))
let gain = (v(outp) - v(outn)) / (v(gatep) - v(gaten))
wrdata loop_phi1.txt loop gain

* PHI2 CONFIGURATION
alter vph1 dc = 0
alter vph1b dc = $vhigh
alter vph2 dc = $vhigh
alter vph2b dc = 0
op
let cm_mv = 1e3 * (0.5 * (v(outp) + v(outn)) - 0.6)
echo "cm_phi2_mv = $&cm_mv"
ac dec 20 10 100meg
let loop = -(v(vgp) - v(vgn)) / (v(gatep) - v(gaten))
let gain = (v(outp) - v(outn)) / (v(gatep) - v(gaten))
wrdata loop_phi2.txt loop gain

* GAIN OVER THE SWING
* Offsets in the DC hold paths put the outputs at +0.18 V and -0.18 V per side, in each phase.
foreach phase phi2 phi1
  strcmp other $phase phi2
  if $other <> 0
    alter vph1 dc = $vhigh
    alter vph1b dc = 0
    alter vph2 dc = 0
    alter vph2b dc = $vhigh
  end
  foreach side plus minus
    let shift = -0.18n
    strcmp other $side plus
    if $other <> 0
      let shift = 0.18n
    end
    let opposite = -shift
    alter ishiftp dc = $&shift
    alter ishiftn dc = $&opposite
    op
    let swing_v = v(outp) - v(outn)
    echo "swing_{$phase}_{$side}_v = $&swing_v"
    ac dec 10 10 100
    let gain = (v(outp) - v(outn)) / (v(gatep) - v(gaten))
    wrdata swing_{$phase}_{$side}.txt gain
  end
end
.endc
.end
