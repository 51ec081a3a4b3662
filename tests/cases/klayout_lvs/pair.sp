.subckt pair inp inn outp outn bias vdda vss

* INPUT PAIR
XM1 outp inp tail vss sg13_lv_nmos w=2u l=1u  $ input
XM2 outn inn tail vss sg13_lv_nmos w=2u l=1u  $ matched half
XMT tail bias vss vss sg13_lv_nmos w=1u l=2u ng=2  $ tail

* LOAD
XMP outp outn vdda vdda sg13_lv_pmos w=0.5u l=1u  $ cross-coupled load
XMQ outn outp vdda vdda sg13_lv_pmos w=0.5u l=1u  $ matched half

.ends pair
