.subckt comparator inp inn cmp_clk preset bit bit_b vdda vss

* STRONGARM LATCH
XM0 tail cmp_clk vss vss sg13_lv_nmos w=0.3u l=3u ng=1  $ tail, weak so the pair integrates long before the latch regenerates
XM1 dp inp tail vss sg13_lv_nmos w=2u l=0.5u ng=2  $ input pair, 1 um2 each for an offset sigma near 5 mV
XM2 dn inn tail vss sg13_lv_nmos w=2u l=0.5u ng=2  $ input pair, matched to XM1
XM3 set_b reset_b dp vss sg13_lv_nmos w=0.5u l=0.3u ng=2  $ latch nmos, offset divided by the pair gain
XM4 reset_b set_b dn vss sg13_lv_nmos w=0.5u l=0.3u ng=2  $ latch nmos, matched to XM3
XM5 set_b reset_b vdda vdda sg13_lv_pmos w=1u l=0.3u ng=2  $ latch pmos
XM6 reset_b set_b vdda vdda sg13_lv_pmos w=1u l=0.3u ng=2  $ latch pmos, matched to XM5

* PRECHARGE
XM7 set_b cmp_clk vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ output precharge, long against leakage
XM8 reset_b cmp_clk vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ output precharge
XM9 dp cmp_clk vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ inner node precharge clears the last decision
XM10 dn cmp_clk vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ inner node precharge

* OUTPUT BUFFERS
XM11 set_i set_b vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ equal loads on both latch nodes, whatever the stored bit
XM12 set_i set_b vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1  $ buffer
XM13 reset_i reset_b vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ buffer, matched to XM11
XM14 reset_i reset_b vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1  $ buffer, matched to XM12
XM15 set_o set_i vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ logic, low leakage
XM16 set_o set_i vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1  $ logic
XM17 reset_o reset_i vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ logic
XM18 reset_o reset_i vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1  $ logic

* PRESET INVERTER
XM19 preset_b preset vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ logic
XM20 preset_b preset vss vss sg13_lv_nmos w=0.3u l=0.3u ng=1  $ logic

* NAND SR LATCH
XM21 bit set_o vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ logic
XM22 bit bit_b vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ logic
XM23 bit preset_b vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ logic
XM24 bit set_o set1 vss sg13_lv_nmos w=0.5u l=0.3u ng=1  $ stack of three, widened
XM25 set1 bit_b set2 vss sg13_lv_nmos w=0.5u l=0.3u ng=1  $ stack of three
XM26 set2 preset_b vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1  $ stack of three
XM27 bit_b reset_o vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ logic
XM28 bit_b bit vdda vdda sg13_lv_pmos w=0.3u l=0.3u ng=1  $ logic
XM29 bit_b reset_o reset1 vss sg13_lv_nmos w=0.5u l=0.3u ng=1  $ logic, widened as the set side
XM30 reset1 bit vss vss sg13_lv_nmos w=0.5u l=0.3u ng=1  $ logic

.ends comparator
