* comparator decision time for 1 mV, both signs, each against the stored decision

* SUPPLY
VDD vdda 0 {vdd}
EHALF half 0 vdda 0 0.5

* INPUTS
* 0.6 V common mode behind 10 kohm. The difference is -1 mV for the first decision and +1 mV
* for the second, and changes while the latch is precharged.
VDIFF diff 0 PWL(0 -1m 4.5u -1m 4.55u 1m)
EINP inp_src 0 VOL = '0.6 + 0.5 * v(diff)'
EINN inn_src 0 VOL = '0.6 - 0.5 * v(diff)'
RINP inp_src inp 10k
RINN inn_src inn 10k

* COMPARATOR CLOCK
* The clock generator's nor drives cmp_clk. preset holds bit at 1 until 0.3 us, and cmp_clk
* is high from 1 us to 4 us and from 5 us to 8 us.
VPRESET preset_src 0 PWL(0 0 0.3u 0 0.31u {vdd})
XPN preset preset_src 0 0 sg13_lv_nmos w=0.15u l=0.5u
XPP preset preset_src vdda vdda sg13_lv_pmos w=0.3u l=0.5u
VEARLY early1_b 0 PULSE({vdd} 0 1u 20n 20n 2.98u 4u 2)
XCMN1 cmp_clk early1_b 0 0 sg13_lv_nmos w=0.15u l=0.5u
XCMN2 cmp_clk preset 0 0 sg13_lv_nmos w=0.15u l=0.5u
XCMP1 cmp_m preset vdda vdda sg13_lv_pmos w=0.3u l=0.5u
XCMP2 cmp_clk early1_b cmp_m vdda sg13_lv_pmos w=0.3u l=0.5u

XCMP inp inn cmp_clk preset bit bit_b vdda 0 comparator

* BIT LOADS
* reference switch gates of both integrators, the logic input and the bit wires
CB1 bit 0 20f
CB2 bit_b 0 20f

.control
save cmp_clk bit bit_b half
tran 1n 8u 0 5n

* the first decision takes bit from 1 to 0, the second back to 1
meas tran clock_minus when v(cmp_clk)=v(half) rise=1
meas tran bit_minus when v(bit)=v(half) fall=1
meas tran bit_b_minus when v(bit_b)=v(half) rise=1
meas tran clock_plus when v(cmp_clk)=v(half) rise=2
meas tran bit_plus when v(bit)=v(half) rise=1
meas tran bit_b_plus when v(bit_b)=v(half) fall=1

* each decision ends when the later of bit and bit_b has crossed
let minus_us = 1e6 * ((bit_minus + bit_b_minus + abs(bit_minus - bit_b_minus)) / 2 - clock_minus)
let plus_us = 1e6 * ((bit_plus + bit_b_plus + abs(bit_plus - bit_b_plus)) / 2 - clock_plus)
let decision_time_us = (minus_us + plus_us + abs(minus_us - plus_us)) / 2
print minus_us plus_us decision_time_us
.endc

.end
