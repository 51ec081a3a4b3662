.subckt ota2 inp inn outp outn phi1 phi1_b phi2 phi2_b vcm ib vdda vss

* BIAS FROM IB
XM0 ib ib vss vss sg13_lv_nmos w=2.5u l=6u ng=5  $ reference diode, five 0.5 um units at 5 nA each from 25 nA
XM1 vbp ib vss vss sg13_lv_nmos w=1u l=6u ng=2  $ 10 nA into the source diode, two units
XM2 vbp vbp vdda vdda sg13_lv_pmos w=0.5u l=6u  $ source diode, unit of the folding sources
XM3 vbpc ib vss vss sg13_lv_nmos w=0.5u l=6u  $ 5 nA into the cascode diode
XM4 vbpc vbpc vdda vdda sg13_lv_pmos w=0.3u l=24u  $ pmos cascode bias, narrow and long for about 0.15 V across the sources
XM5 vbnc vbp vdda vdda sg13_lv_pmos w=0.5u l=6u  $ 10 nA into the nmos cascode diode
XM6 vbnc vbnc vss vss sg13_lv_nmos w=0.3u l=24u  $ nmos cascode bias, narrow and long for about 0.15 V across the sinks

* INPUT PAIR
XM7 tail ib vss vss sg13_lv_nmos w=4u l=6u ng=8  $ tail 40 nA, eight units
XM8 foldn inp tail vss sg13_lv_nmos w=4u l=2u ng=2  $ input, weak inversion, 8 um2 for about 2 mV offset
XM9 foldp inn tail vss sg13_lv_nmos w=4u l=2u ng=2  $ input, matched to XM8

* FOLDED CASCODE
XM10 foldn vbp vdda vdda sg13_lv_pmos w=1.5u l=6u ng=3  $ source 30 nA, 20 nA to the pair and 10 nA down, three units of XM2
XM11 foldp vbp vdda vdda sg13_lv_pmos w=1.5u l=6u ng=3  $ source, matched to XM10
XM12 outn vbpc foldn vdda sg13_lv_pmos w=2u l=2u  $ pmos cascode, gm fixed by weak inversion, length for output resistance
XM13 outp vbpc foldp vdda sg13_lv_pmos w=2u l=2u  $ pmos cascode
XM14 outn vbnc sinkn vss sg13_lv_nmos w=2u l=2u  $ nmos cascode, length for output resistance
XM15 outp vbnc sinkp vss sg13_lv_nmos w=2u l=2u  $ nmos cascode
XM16 sinkn cmfb vss vss sg13_lv_nmos w=1u l=6u ng=2  $ sink 10 nA, two units of XM0 so cmfb rests near ib
XM17 sinkp cmfb vss vss sg13_lv_nmos w=1u l=6u ng=2  $ sink, matched to XM16

* SWITCHED-CAPACITOR COMMON-MODE FEEDBACK
* Every capacitor is the same 25 fF unit, so the sense to switched ratio is set by unit count.
XC0A cmfb outp cap_cmim w=4.03u l=4.03u  $ sense, 50 fF in two units, also hold-phase compensation
XC0B cmfb outp cap_cmim w=4.03u l=4.03u  $ sense, second unit
XC1A cmfb outn cap_cmim w=4.03u l=4.03u  $ sense, 50 fF in two units
XC1B cmfb outn cap_cmim w=4.03u l=4.03u  $ sense, second unit
XC2 swtop swp cap_cmim w=4.03u l=4.03u  $ switched, 25 fF, one unit
XC3 swtop swn cap_cmim w=4.03u l=4.03u  $ switched, 25 fF
XM18 outp phi1 swp vss sg13_lv_nmos w=0.3u l=0.13u  $ output switch, transmission gate
XM19 outp phi1_b swp vdda sg13_lv_pmos w=0.3u l=0.13u  $ output switch
XM20 outn phi1 swn vss sg13_lv_nmos w=0.3u l=0.13u  $ output switch
XM21 outn phi1_b swn vdda sg13_lv_pmos w=0.3u l=0.13u  $ output switch
XM22 vcm phi2 swp vss sg13_lv_nmos w=0.3u l=0.13u  $ refresh to vcm
XM23 vcm phi2_b swp vdda sg13_lv_pmos w=0.3u l=0.13u  $ refresh to vcm
XM24 vcm phi2 swn vss sg13_lv_nmos w=0.3u l=0.13u  $ refresh to vcm
XM25 vcm phi2_b swn vdda sg13_lv_pmos w=0.3u l=0.13u  $ refresh to vcm
XM26 cmfb phi1 swtop vss sg13_lv_nmos w=0.3u l=0.13u  $ low-side node, nmos alone
XM27 ib phi2 swtop vss sg13_lv_nmos w=0.3u l=0.13u  $ refresh to the sink bias, nmos alone

.ends ota2
