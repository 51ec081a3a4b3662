* Whole converter from a supply ramp, two conversions at +0.4 V then -0.4 V

* TIMING
* The supplies are up at 20 us and clk rises at 25 us + k * 50 us. rst_n
* rises at 100 us and the hold ends after 32 edges, so frame 1 takes its
* first decision at 1725 us and ends at 8075 us, and frame 2 ends at 14475 us.
* The run goes on through the reset phi1 that follows frame 2, and ends on the clock edge
* after its last measurement. One run that went on past that edge stopped 100 ns after it.
.param t_ramp=20u t_rst=100u t_switch=8085u
.param vin_plus=0.4 vin_minus=-0.4

* SUPPLIES AND REFERENCES
vsupply vdda 0 pwl(0 0 {t_ramp} {vdd})
vdigital vddd 0 pwl(0 0 {t_ramp} {vddd})
vrefp refp_src 0 pwl(0 0 {t_ramp} 0.9)
rrefp refp_src refp 1k
cdecouple_p refp 0 20p
vrefn refn_src 0 pwl(0 0 {t_ramp} 0.3)
rrefn refn_src refn 1k
cdecouple_n refn 0 20p
vcm vcm_src 0 pwl(0 0 {t_ramp} 0.6)
rcm vcm_src vcm 1k
cdecouple_cm vcm 0 20p
iibias ibias 0 pwl(0 0 {t_ramp} 50n)
rtrim2 vdda trim2 10k
rtrim1 trim1 0 10k
rtrim0 trim0 0 10k

* INPUT
vinp vinp_src 0 pwl(0 0 {t_ramp} {0.6+vin_plus/2} {t_switch} {0.6+vin_plus/2} {t_switch+1u} {0.6+vin_minus/2})
rinp vinp_src vinp 1k
cpad_p vinp 0 1p
vinn vinn_src 0 pwl(0 0 {t_ramp} {0.6-vin_plus/2} {t_switch} {0.6-vin_plus/2} {t_switch+1u} {0.6-vin_minus/2})
rinn vinn_src vinn 1k
cpad_n vinn 0 1p

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 25u 20n 20n 24.98u 50u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vddd})
rrst rst_src rst_n 1k

* CONVERTER
xdut vinp vinn refp refn vcm clk rst_req bit bit_b ibias trim0 trim1 trim2 vdda 0 modulator
.include analog/modulator.sp
.include analog/integrator1.sp
.include analog/integrator2.sp

* LOGIC
* the logic's own input and output stages stand in for the standard cells
.subckt logic_buffer in out vdd vss
xn1 mid in vss vss sg13_lv_nmos w=0.3u l=0.13u
xp1 mid in vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 out mid vss vss sg13_lv_nmos w=0.3u l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w=0.6u l=0.13u
.ends logic_buffer

xbuf_clk clk clk_d vddd 0 logic_buffer
xbuf_bit bit bit_d vddd 0 logic_buffer
xbuf_rst rst_n rst_n_d vddd 0 logic_buffer
xbuf_req rst_req_a rst_req vddd 0 logic_buffer
* This bench keeps 5 fF on rst_req, with which it converts at every corner. With 20 fF, as
* in the one-conversion bench, a Newton solve diverged at tt at 4575.16 us, so where the
* solver stops still moves with any change of the deck.
cload_req rst_req 0 5f

* vectors run from the most significant bit: din = {bit, rst_n, clk}
ain [bit_d rst_n_d clk_d] [dbit drst_n dclk] logic_in
alogic [dbit drst_n dclk] [dvalid drst_req dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic_model
aout [drst_req dvalid dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [rst_req_a valid c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] logic_out
.model logic_in adc_bridge in_low=0.6 in_high=0.6
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
* The 100 ns output delay stands for the logic's clock-to-output time. It is
* longer than the shell's 10 ns tick, so every output event lands ahead of
* ngspice's time and never forces a breakpoint into the past.
.model logic_model d_cosim simulation="ivlng" delay=100n sim_args=["$ROOT/build/logic/iadc_cosim.vvp"]

* STEP CONTROL
.include benches/converter_steps.inc

.control
save v(xdut.chop) i(vsupply) i(vrefp) i(vrefn) v(xdut.cmp_clk) v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
+ v(vinp) v(vinn) v(refp) v(refn) v(vcm) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
* The step cap of 1 us holds between the switching windows. With the logic in
* the run ngspice tightens trtol to 1 for every device; the usual 7 is restored.
set xtrtol=7
tran 1u 14525u 0 1u
rusage traniter tranpoints trantime

* CODES
meas tran t_plus when v(valid)=0.55 rise=1
meas tran t_minus when v(valid)=0.55 rise=2
let read_plus = t_plus + 5u
let read_minus = t_minus + 5u
meas tran b0p find v(c0) at=$&read_plus
meas tran b1p find v(c1) at=$&read_plus
meas tran b2p find v(c2) at=$&read_plus
meas tran b3p find v(c3) at=$&read_plus
meas tran b4p find v(c4) at=$&read_plus
meas tran b5p find v(c5) at=$&read_plus
meas tran b6p find v(c6) at=$&read_plus
meas tran b7p find v(c7) at=$&read_plus
meas tran b8p find v(c8) at=$&read_plus
meas tran b9p find v(c9) at=$&read_plus
meas tran b10p find v(c10) at=$&read_plus
meas tran b11p find v(c11) at=$&read_plus
meas tran b0m find v(c0) at=$&read_minus
meas tran b1m find v(c1) at=$&read_minus
meas tran b2m find v(c2) at=$&read_minus
meas tran b3m find v(c3) at=$&read_minus
meas tran b4m find v(c4) at=$&read_minus
meas tran b5m find v(c5) at=$&read_minus
meas tran b6m find v(c6) at=$&read_minus
meas tran b7m find v(c7) at=$&read_minus
meas tran b8m find v(c8) at=$&read_minus
meas tran b9m find v(c9) at=$&read_minus
meas tran b10m find v(c10) at=$&read_minus
meas tran b11m find v(c11) at=$&read_minus
let code_plus = (b0p gt 0.55) + 2*(b1p gt 0.55) + 4*(b2p gt 0.55) + 8*(b3p gt 0.55) + 16*(b4p gt 0.55) + 32*(b5p gt 0.55) + 64*(b6p gt 0.55) + 128*(b7p gt 0.55) + 256*(b8p gt 0.55) + 512*(b9p gt 0.55) + 1024*(b10p gt 0.55) + 2048*(b11p gt 0.55)
let code_minus = (b0m gt 0.55) + 2*(b1m gt 0.55) + 4*(b2m gt 0.55) + 8*(b3m gt 0.55) + 16*(b4m gt 0.55) + 32*(b5m gt 0.55) + 64*(b6m gt 0.55) + 128*(b7m gt 0.55) + 256*(b8m gt 0.55) + 512*(b9m gt 0.55) + 1024*(b10m gt 0.55) + 2048*(b11m gt 0.55)

* INPUTS AT THE PINS
let vin = v(vinp) - v(vinn)
let vref_pins = v(refp) - v(refn)
meas tran vin_plus avg vin from=1700u to=8075u
meas tran vin_minus avg vin from=8100u to=14475u
meas tran vref avg vref_pins from=1700u to=14475u

* SUPPLY CURRENT OVER FRAME 1
meas tran supply_avg avg i(vsupply) from=1700u to=8100u
let supply_current_ua = -1e6 * supply_avg

* REFERENCE CURRENTS OVER FRAME 1
* The DAC select overlaps its two sides for a gate delay at each bit change, so part of this is
* charge passed from refp to refn.
meas tran refp_avg avg i(vrefp) from=1700u to=8100u
meas tran refn_avg avg i(vrefn) from=1700u to=8100u
let refp_current_na = -1e9 * refp_avg
let refn_current_na = -1e9 * refn_avg

* INTEGRATOR SWING AND COMMON MODE
let x1 = v(xdut.x1p) - v(xdut.x1n)
let x2 = v(xdut.x2p) - v(xdut.x2n)
meas tran x1_high max x1 from=1700u to=14475u
meas tran x1_low min x1 from=1700u to=14475u
meas tran x2_high max x2 from=1700u to=14475u
meas tran x2_low min x2 from=1700u to=14475u
let cm1 = 0.5 * (v(xdut.x1p) + v(xdut.x1n)) - v(vcm)
let cm2 = 0.5 * (v(xdut.x2p) + v(xdut.x2n)) - v(vcm)
meas tran cm1_start find cm1 at=1700u
meas tran cm2_start find cm2 at=1700u
meas tran cm1_end find cm1 at=14450u
meas tran cm2_end find cm2 at=14450u
let x1_swing_v = 0.5 * (x1_high - x1_low) + 0.5 * abs(x1_high + x1_low)
let x2_swing_v = 0.5 * (x2_high - x2_low) + 0.5 * abs(x2_high + x2_low)
let cm1_start_mv = 1e3 * cm1_start
let cm2_start_mv = 1e3 * cm2_start
let cm1_drift_mv = 1e3 * (cm1_end - cm1_start)
let cm2_drift_mv = 1e3 * (cm2_end - cm2_start)

* RECOVERY FROM THE LAST CYCLE
* preset forces bit high early in the phi2 of cycle 127, so a frame that ends on a low bit
* switches the DAC while that phase integrates. The reset phi1 after it must clear x1.
meas tran x1_last_low min x1 from=14475u to=14500u
meas tran x1_last_high max x1 from=14475u to=14500u
meas tran x1_reset find x1 at=14524u
meas tran cm1_reset find cm1 at=14524u
let x1_last_peak_mv = 500 * (abs(x1_last_low) + abs(x1_last_high) + abs(abs(x1_last_low) - abs(x1_last_high)))
let x1_reset_uv = 1e6 * x1_reset
let cm1_reset_mv = 1e3 * cm1_reset

* SOLVER EFFORT OVER THE 290.5 CYCLES OF THE RUN
let time_points = length(time)
let points_per_cycle = time_points / 290.5

* WAVES FOR THE FRAME CHECK AND THE DATASHEET
let cmp_clk = v(xdut.cmp_clk)
let valid_out = v(valid)
let chop = v(xdut.chop)
set wr_singlescale
set wr_vecnames
wrdata waves.txt cmp_clk valid_out chop x1 x2

echo "code_plus = $&code_plus"
echo "code_minus = $&code_minus"
echo "supply_current_ua = $&supply_current_ua"
echo "refp_current_na = $&refp_current_na"
echo "refn_current_na = $&refn_current_na"
echo "x1_swing_v = $&x1_swing_v"
echo "x2_swing_v = $&x2_swing_v"
echo "cm1_start_mv = $&cm1_start_mv"
echo "cm2_start_mv = $&cm2_start_mv"
echo "cm1_drift_mv = $&cm1_drift_mv"
echo "cm2_drift_mv = $&cm2_drift_mv"
echo "x1_last_peak_mv = $&x1_last_peak_mv"
echo "x1_reset_uv = $&x1_reset_uv"
echo "cm1_reset_mv = $&cm1_reset_mv"
echo "time_points = $&time_points"
echo "points_per_cycle = $&points_per_cycle"
.endc
.end
