.subckt clockgen clk rst_req phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b chop chop_b cmp_clk preset int_rst int_rst_b vdda vss

* CLOCK INPUT
CW1 clk vss 20f  $ input wire estimate, the clock runs in from the logic
XIN clk_b clk vss vss sg13_lv_nmos w=0.15u l=1u  $ long, the bench edge is 15 ns
XIP clk_b clk vdda vdda sg13_lv_pmos w=0.3u l=1u  $ long, the bench edge is 15 ns

* Each NOR takes the other phase from its loaded output, so the gap holds at the switch
* gates whatever their load. The phase drivers XH and XJ sit on the slow sel and late_b
* ramps on one edge each; their 1 um channels keep that shoot-through to a few tens of fC.

* PHI1 SIDE
XA1N1 sel1 clk vss vss sg13_lv_nmos w=0.15u l=0.5u  $ nor pull-down, ends the phase within a few ns
XA1N2 sel1 phi2 vss vss sg13_lv_nmos w=0.15u l=0.5u  $ nor pull-down
XA1P1 sel1_m phi2 vdda vdda sg13_lv_pmos w=0.15u l=0.5u  $ short: little channel charge to pull on sel1_m when phi2 falls
XA1P2 sel1 clk sel1_m vdda sg13_lv_pmos w=0.15u l=24u  $ starved pull-up, sets most of the 105 ns gap; its floating source limits its charge
XB1N early1_b sel1 vss vss sg13_lv_nmos w=0.15u l=2u  $ long against shoot-through on the sel ramp
XB1P early1_b sel1 vdda vdda sg13_lv_pmos w=0.3u l=2u  $ restoring, long
XC1N late1_b sel1 vss vss sg13_lv_nmos w=0.15u l=0.5u  $ follows sel1 at the phase start
XC1P late1_b sel1 vdda vdda sg13_lv_pmos w=0.15u l=13u  $ starved pull-up, sets the 30 ns early lead
XD1N late1 late1_b vss vss sg13_lv_nmos w=0.15u l=2u  $ restoring, long
XD1P late1 late1_b vdda vdda sg13_lv_pmos w=0.3u l=2u  $ restoring, long
XG1N phi1e early1_b vss vss sg13_lv_nmos w=0.15u l=1u  $ driver, 3 uA gives 30 ns edges on 150 fF
XG1P phi1e early1_b vdda vdda sg13_lv_pmos w=0.3u l=1u  $ driver
XH1N phi1e_b sel1 vss vss sg13_lv_nmos w=0.15u l=1u  $ driver
XH1P phi1e_b sel1 vdda vdda sg13_lv_pmos w=0.3u l=1u  $ driver
XJ1N phi1 late1_b vss vss sg13_lv_nmos w=0.15u l=1u  $ driver
XJ1P phi1 late1_b vdda vdda sg13_lv_pmos w=0.3u l=1u  $ driver
XK1N phi1_b late1 vss vss sg13_lv_nmos w=0.15u l=1u  $ driver
XK1P phi1_b late1 vdda vdda sg13_lv_pmos w=0.3u l=1u  $ driver

* PHI2 SIDE
XA2N1 sel2 clk_b vss vss sg13_lv_nmos w=0.15u l=0.5u  $ nor pull-down
XA2N2 sel2 phi1 vss vss sg13_lv_nmos w=0.15u l=0.5u  $ nor pull-down
XA2P1 sel2_m phi1 vdda vdda sg13_lv_pmos w=0.15u l=0.5u  $ short: little channel charge to pull on sel2_m when phi1 falls
XA2P2 sel2 clk_b sel2_m vdda sg13_lv_pmos w=0.15u l=24u  $ starved pull-up, gap
XB2N early2_b sel2 vss vss sg13_lv_nmos w=0.15u l=2u  $ restoring, long
XB2P early2_b sel2 vdda vdda sg13_lv_pmos w=0.3u l=2u  $ restoring, long
XC2N late2_b sel2 vss vss sg13_lv_nmos w=0.15u l=0.5u  $ follows sel2 at the phase start
XC2P late2_b sel2 vdda vdda sg13_lv_pmos w=0.15u l=13u  $ starved pull-up, early lead
XD2N late2 late2_b vss vss sg13_lv_nmos w=0.15u l=2u  $ restoring, long
XD2P late2 late2_b vdda vdda sg13_lv_pmos w=0.3u l=2u  $ restoring, long
XG2N phi2e early2_b vss vss sg13_lv_nmos w=0.15u l=1u  $ driver
XG2P phi2e early2_b vdda vdda sg13_lv_pmos w=0.3u l=1u  $ driver
XH2N phi2e_b sel2 vss vss sg13_lv_nmos w=0.15u l=1u  $ driver
XH2P phi2e_b sel2 vdda vdda sg13_lv_pmos w=0.3u l=1u  $ driver
XJ2N phi2 late2_b vss vss sg13_lv_nmos w=0.15u l=1u  $ driver
XJ2P phi2 late2_b vdda vdda sg13_lv_pmos w=0.3u l=1u  $ driver
XK2N phi2_b late2 vss vss sg13_lv_nmos w=0.15u l=1u  $ driver
XK2P phi2_b late2 vdda vdda sg13_lv_pmos w=0.3u l=1u  $ driver

* LOCAL CLOCK COMPLEMENT
* The latches take their PMOS gates from this rather than from phi2_b, whose edges can cross
* the other phase's complement. A latch then stays shut for the whole gap.
XCK2N clock2_b phi2 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ follows phi2 within a few ns
XCK2P clock2_b phi2 vdda vdda sg13_lv_pmos w=0.6u l=0.13u  $ follows phi2 within a few ns

* RESET LATCH
* rst_req passes only while phi2 is high. A request that falls during the reset phi1 is
* held until the next phi2, so the comparator never fires on an integrator being reset.
XRN1 rst_req phi2 rst_s vss sg13_lv_nmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XRP1 rst_req clock2_b rst_s vdda sg13_lv_pmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XRN2 rst_lb rst_s vss vss sg13_lv_nmos w=0.15u l=0.5u  $ logic
XRP2 rst_lb rst_s vdda vdda sg13_lv_pmos w=0.3u l=0.5u  $ logic
XRN3 preset rst_lb vss vss sg13_lv_nmos w=0.15u l=0.5u  $ logic, drives the comparator presets
XRP3 preset rst_lb vdda vdda sg13_lv_pmos w=0.3u l=0.5u  $ logic
XRN4 preset clock2_b rst_s vss sg13_lv_nmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input
XRP4 preset phi2 rst_s vdda sg13_lv_pmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input

* COMPARATOR CLOCK
XCMN1 cmp_clk early1_b vss vss sg13_lv_nmos w=0.15u l=0.5u  $ nor
XCMN2 cmp_clk preset vss vss sg13_lv_nmos w=0.15u l=0.5u  $ nor
XCMP1 cmp_m preset vdda vdda sg13_lv_pmos w=0.3u l=0.5u  $ nor
XCMP2 cmp_clk early1_b cmp_m vdda sg13_lv_pmos w=0.3u l=0.5u  $ nor

* INTEGRATOR RESET
XRSN1 int_rst early1_b vss vss sg13_lv_nmos w=0.15u l=0.5u  $ nor, ends with phi1e
XRSN2 int_rst rst_lb vss vss sg13_lv_nmos w=0.15u l=0.5u  $ nor
XRSP1 int_m rst_lb vdda vdda sg13_lv_pmos w=0.3u l=0.5u  $ nor
XRSP2 int_rst early1_b int_m vdda sg13_lv_pmos w=0.3u l=0.5u  $ nor
XRSN3 int_rst_b int_rst vss vss sg13_lv_nmos w=0.15u l=1u  $ driver, switches once a frame
XRSP3 int_rst_b int_rst vdda vdda sg13_lv_pmos w=0.3u l=1u  $ driver

* CHOP COUNTER
* Two-bit twisted ring, masters open in phi2e and slaves while phi2 is low, so the state steps
* in the gap after phi2. OTA1's input has settled there: stepping as phi1 starts would swap the
* pair's gates while the Cs2 kick still holds them apart, and move that charge onto Ci1.
* preset clears the slaves' outputs and rst_lb the masters' outputs, so the state a slave
* holds when preset falls is the cleared one whatever the logic's delay.
XM01 state1_b phi2e master0 vss sg13_lv_nmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XM02 state1_b clock2e_b master0 vdda sg13_lv_pmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XM03 master0_b master0 clear0 vss sg13_lv_nmos w=1.2u l=0.13u  $ nand with clear, stack widened to drive the slave input without a dip
XM0C clear0 rst_lb vss vss sg13_lv_nmos w=1.2u l=0.13u  $ nand with clear
XM04 master0_b master0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u  $ nand with clear
XM0D master0_b rst_lb vdda vdda sg13_lv_pmos w=0.3u l=0.13u  $ clear, holds master0_b high while preset is
XM05 master0_q master0_b vss vss sg13_lv_nmos w=0.15u l=0.5u  $ logic
XM06 master0_q master0_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u  $ logic
XM07 master0_q clock2e_b master0 vss sg13_lv_nmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input
XM08 master0_q phi2e master0 vdda sg13_lv_pmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input
XM11 state0 phi2e master1 vss sg13_lv_nmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XM12 state0 clock2e_b master1 vdda sg13_lv_pmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XM13 master1_b master1 clear1 vss sg13_lv_nmos w=1.2u l=0.13u  $ nand with clear, stack widened
XM1C clear1 rst_lb vss vss sg13_lv_nmos w=1.2u l=0.13u  $ nand with clear
XM14 master1_b master1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u  $ nand with clear
XM1D master1_b rst_lb vdda vdda sg13_lv_pmos w=0.3u l=0.13u  $ clear, holds master1_b high while preset is
XM15 master1_q master1_b vss vss sg13_lv_nmos w=0.15u l=0.5u  $ logic
XM16 master1_q master1_b vdda vdda sg13_lv_pmos w=0.3u l=0.5u  $ logic
XM17 master1_q clock2e_b master1 vss sg13_lv_nmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input
XM18 master1_q phi2e master1 vdda sg13_lv_pmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input
XS01 master0_b gate2 slave0 vss sg13_lv_nmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XS02 master0_b gate2_b slave0 vdda sg13_lv_pmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XS03 state0 slave0 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ nor with clear, drives the next master
XS04 state0 preset vss vss sg13_lv_nmos w=0.3u l=0.13u  $ nor with clear
XS05 slave0_m preset vdda vdda sg13_lv_pmos w=1.2u l=0.13u  $ nor with clear
XS06 state0 slave0 slave0_m vdda sg13_lv_pmos w=1.2u l=0.13u  $ nor with clear
XS07 state0_b state0 vss vss sg13_lv_nmos w=0.6u l=0.13u  $ logic, drives the master input without a dip
XS08 state0_b state0 vdda vdda sg13_lv_pmos w=1.2u l=0.13u  $ logic, drives the master input without a dip
XS09 state0_b gate2_b slave0 vss sg13_lv_nmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input
XS00 state0_b gate2 slave0 vdda sg13_lv_pmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input
XS11 master1_b gate2 slave1 vss sg13_lv_nmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XS12 master1_b gate2_b slave1 vdda sg13_lv_pmos w=0.3u l=0.13u  $ transmission gate, overdrives the keeper
XS13 state1 slave1 vss vss sg13_lv_nmos w=0.3u l=0.13u  $ nor with clear, drives the next master
XS14 state1 preset vss vss sg13_lv_nmos w=0.3u l=0.13u  $ nor with clear
XS15 slave1_m preset vdda vdda sg13_lv_pmos w=1.2u l=0.13u  $ nor with clear
XS16 state1 slave1 slave1_m vdda sg13_lv_pmos w=1.2u l=0.13u  $ nor with clear
XS17 state1_b state1 vss vss sg13_lv_nmos w=0.6u l=0.13u  $ logic, drives the master input without a dip
XS18 state1_b state1 vdda vdda sg13_lv_pmos w=1.2u l=0.13u  $ logic, drives the master input without a dip
XS19 state1_b gate2_b slave1 vss sg13_lv_nmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input
XS10 state1_b gate2 slave1 vdda sg13_lv_pmos w=0.15u l=2u  $ feedback gate, weak keeper loses to the input

* CHOP CLOCKS
* The masters shut with phi2e, at least 20 ns before the slaves open on clock2_b. A master on
* phi2 itself was still open through its NMOS when the slave opened at ff_hot, and the ring
* stepped twice. sel2 ramps for a few hundred ns, so the slaves shut on late2_b, which falls
* early on that ramp and ahead of both phi2e and phi2.
XCK3N clock2e_b phi2e vss vss sg13_lv_nmos w=0.3u l=0.13u  $ follows phi2e within a few ns
XCK3P clock2e_b phi2e vdda vdda sg13_lv_pmos w=0.6u l=0.13u  $ follows phi2e within a few ns
XGN1 gate2_b late2_b gate2_s vss sg13_lv_nmos w=0.3u l=0.5u  $ nand, slow fall opens the slaves a few ns late
XGN2 gate2_s clock2_b vss vss sg13_lv_nmos w=0.3u l=0.5u  $ nand
XGP1 gate2_b late2_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u  $ nand, shuts the slaves as late2_b falls
XGP2 gate2_b clock2_b vdda vdda sg13_lv_pmos w=0.3u l=0.13u  $ nand
XGBN gate2 gate2_b vss vss sg13_lv_nmos w=0.3u l=0.13u  $ slave nmos gates
XGBP gate2 gate2_b vdda vdda sg13_lv_pmos w=0.6u l=0.13u  $ slave nmos gates

* CHOP DRIVERS
* chop and chop_b must cross together. Between their crossings both the straight and the crossed
* switches of OTA1's choppers conduct, and the input chopper then shorts the summing nodes while
* they hold the OTA's raw offset: a 2.8 ns skew gave -235 uV of residual offset at ff_hot, no
* skew +40 uV. Both paths start from one private inverter, so the counter's state0 sees one small
* gate, and pass one more stage each: an inverter for chop, an open transmission gate of about
* the same delay for chop_b. The drivers' PMOS is four times the NMOS, so they rise as fast as
* they fall and the skew is the same on both edges.
XCHXN chop_x state0 vss vss sg13_lv_nmos w=0.15u l=0.13u  $ private copy of state0_b, light load on the counter
XCHXP chop_x state0 vdda vdda sg13_lv_pmos w=0.3u l=0.13u  $ private copy of state0_b
XCHAN chop_a chop_x vss vss sg13_lv_nmos w=0.15u l=0.13u  $ chop's path, one inverter
XCHAP chop_a chop_x vdda vdda sg13_lv_pmos w=0.3u l=0.13u  $ chop's path, one inverter
XCHTN chop_t vdda chop_x vss sg13_lv_nmos w=0.15u l=0.13u  $ chop_b's path, open gate of the inverter's delay
XCHTP chop_t vss chop_x vdda sg13_lv_pmos w=0.3u l=0.13u  $ chop_b's path, open gate of the inverter's delay
XCHN1 chop chop_a vss vss sg13_lv_nmos w=0.15u l=1u  $ driver, long for 5 ns edges on the chopper gates
XCHP1 chop chop_a vdda vdda sg13_lv_pmos w=0.6u l=1u  $ driver, rise equal to fall: 0.45 um left 1 ns of skew
XCHN2 chop_b chop_t vss vss sg13_lv_nmos w=0.15u l=1u  $ driver, long for 5 ns edges on the chopper gates
XCHP2 chop_b chop_t vdda vdda sg13_lv_pmos w=0.6u l=1u  $ driver, rise equal to fall

* WIRE LOAD ESTIMATES
* Every gate output and latch node carries local wire, 5 fF each: the drawn leaves carry more
* than their first estimates. The solver needs them too. Without a capacitor on a latch node
* nothing bounds the step, and with 2 fF a Newton solve diverged as phi2e opened the chop
* counter's masters and kicked master0 60 mV above the supply.
cw_clk_b clk_b vss 5f
cw_sel1 sel1 vss 5f
cw_sel2 sel2 vss 5f
cw_early1_b early1_b vss 5f
cw_early2_b early2_b vss 5f
cw_late1_b late1_b vss 5f
cw_late2_b late2_b vss 5f
cw_late1 late1 vss 5f
cw_late2 late2 vss 5f
cw_clock2_b clock2_b vss 5f
cw_rst_s rst_s vss 5f
cw_rst_lb rst_lb vss 5f
cw_master0 master0 vss 5f
cw_master0_b master0_b vss 5f
cw_master0_q master0_q vss 5f
cw_master1 master1 vss 5f
cw_master1_b master1_b vss 5f
cw_master1_q master1_q vss 5f
cw_clock2e_b clock2e_b vss 5f
cw_gate2 gate2 vss 5f
cw_gate2_b gate2_b vss 5f
cw_slave0 slave0 vss 5f
cw_slave1 slave1 vss 5f
cw_state0 state0 vss 5f
cw_state0_b state0_b vss 5f
cw_chop_x chop_x vss 5f
cw_chop_a chop_a vss 5f
cw_chop_t chop_t vss 5f
cw_state1 state1 vss 5f
cw_state1_b state1_b vss 5f

.ends clockgen
