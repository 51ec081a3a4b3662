* Whole converter from a supply ramp, one conversion at the DC input vin_dc

* TIMING
* As in the two-conversion bench: rst_n rises at 100 us, the first decision
* falls at 1725 us and the frame's code is registered at 8075 us.
.param t_ramp=20u t_rst=100u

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
vinp vinp_src 0 pwl(0 0 {t_ramp} {0.6+vin_dc/2})
rinp vinp_src vinp 1k
cpad_p vinp 0 1p
vinn vinn_src 0 pwl(0 0 {t_ramp} {0.6-vin_dc/2})
rinn vinn_src vinn 1k
cpad_n vinn 0 1p

* CLOCK AND RESET
vclk clk_src 0 pulse(0 {vdd} 25u 20n 20n 24.98u 50u)
rclk clk_src clk 1k
vrst rst_src 0 pwl(0 0 {t_rst} 0 {t_rst+20n} {vddd})
rrst rst_src rst_n 1k

* CONVERTER
xdut vinp vinn refp refn vcm clk rst_req bit bit_b ibias trim0 trim1 trim2 vdda 0 modulator
.include $ROOT/analog/modulator.sp
.include $ROOT/analog/integrator1.sp
.include $ROOT/analog/integrator2.sp

* LOGIC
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
* 20 fF stands for the route from the logic to the clock generator, about 100 um. With the
* two-conversion bench's 5 fF a Newton solve diverged as rst_req fell at the start of the first
* frame (ss_hot, -0.45 V in).
cload_req rst_req 0 20f

ain [bit_d rst_n_d clk_d] [dbit drst_n dclk] logic_in
alogic [dbit drst_n dclk] [dvalid drst_req dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0] logic_model
aout [drst_req dvalid dc11 dc10 dc9 dc8 dc7 dc6 dc5 dc4 dc3 dc2 dc1 dc0]
+ [rst_req_a valid c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] logic_out
.model logic_in adc_bridge in_low=0.6 in_high=0.6
.model logic_out dac_bridge out_low=0 out_high={vddd} t_rise=5n t_fall=5n
.model logic_model d_cosim simulation="ivlng" delay=100n sim_args=["$ROOT/build/logic/iadc_cosim.vvp"]

* STEP CONTROL
.include $ROOT/benches/converter_steps.inc

.control
save v(valid) v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11)
set xtrtol=7
tran 1u 8085u 0 1u
rusage traniter tranpoints trantime

* CODE
meas tran t_valid when v(valid)=0.55 rise=1
let read_at = t_valid + 5u
meas tran b0 find v(c0) at=$&read_at
meas tran b1 find v(c1) at=$&read_at
meas tran b2 find v(c2) at=$&read_at
meas tran b3 find v(c3) at=$&read_at
meas tran b4 find v(c4) at=$&read_at
meas tran b5 find v(c5) at=$&read_at
meas tran b6 find v(c6) at=$&read_at
meas tran b7 find v(c7) at=$&read_at
meas tran b8 find v(c8) at=$&read_at
meas tran b9 find v(c9) at=$&read_at
meas tran b10 find v(c10) at=$&read_at
meas tran b11 find v(c11) at=$&read_at
let code = (b0 gt 0.55) + 2*(b1 gt 0.55) + 4*(b2 gt 0.55) + 8*(b3 gt 0.55) + 16*(b4 gt 0.55) + 32*(b5 gt 0.55) + 64*(b6 gt 0.55) + 128*(b7 gt 0.55) + 256*(b8 gt 0.55) + 512*(b9 gt 0.55) + 1024*(b10 gt 0.55) + 2048*(b11 gt 0.55)
echo "code = $&code"
.endc
.end
