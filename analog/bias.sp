.subckt bias ibias trim0 trim1 trim2 ib_ota1 ib_ota2 vdda vss

* MASTER DIODE
* Every mirror is made of the same w=0.5u l=10u finger, and the diode has 24 of them, so the
* trim legs are whole fingers for both outputs. Weak inversion keeps the outputs flat from
* 0.3 V to 0.8 V of ib diode voltage without cascodes.
XMD ibias ibias vdda vdda sg13_lv_pmos w=12u l=10u ng=24  $ 24 units, weak inversion, Vsd 0.3 V

* OTA1 OUTPUT
XM10 ib_ota1 ibias vdda vdda sg13_lv_pmos w=8u l=10u ng=16  $ fixed 16 units, long channel holds over the ib diode
XM11 d11 ibias vdda vdda sg13_lv_pmos w=1u l=10u ng=2  $ trim0 leg, 2 units
XM12 d12 ibias vdda vdda sg13_lv_pmos w=2u l=10u ng=4  $ trim1 leg, 4 units
XM14 d14 ibias vdda vdda sg13_lv_pmos w=4u l=10u ng=8  $ trim2 leg, 8 units
XS11 ib_ota1 trim0_b d11 vdda sg13_lv_pmos w=0.3u l=2u  $ leg switch, long so an open leg leaks little at ff_hot
XS12 ib_ota1 trim1_b d12 vdda sg13_lv_pmos w=0.3u l=2u  $ leg switch
XS14 ib_ota1 trim2_b d14 vdda sg13_lv_pmos w=0.3u l=2u  $ leg switch

* OTA2 OUTPUT
XM20 ib_ota2 ibias vdda vdda sg13_lv_pmos w=4u l=10u ng=8  $ fixed 8 units
XM21 d21 ibias vdda vdda sg13_lv_pmos w=0.5u l=10u ng=1  $ trim0 leg, 1 unit
XM22 d22 ibias vdda vdda sg13_lv_pmos w=1u l=10u ng=2  $ trim1 leg, 2 units
XM24 d24 ibias vdda vdda sg13_lv_pmos w=2u l=10u ng=4  $ trim2 leg, 4 units
XS21 ib_ota2 trim0_b d21 vdda sg13_lv_pmos w=0.3u l=2u  $ leg switch
XS22 ib_ota2 trim1_b d22 vdda sg13_lv_pmos w=0.3u l=2u  $ leg switch
XS24 ib_ota2 trim2_b d24 vdda sg13_lv_pmos w=0.3u l=2u  $ leg switch

* TRIM DECODE
XN0 trim0_b trim0 vss vss sg13_lv_nmos w=0.15u l=0.13u  $ short nmos leaks least, long ones lose the halo Vt
XP0 trim0_b trim0 vdda vdda sg13_lv_pmos w=0.15u l=2u  $ static inverter, long pmos against leakage
XN1 trim1_b trim1 vss vss sg13_lv_nmos w=0.15u l=0.13u  $ static inverter
XP1 trim1_b trim1 vdda vdda sg13_lv_pmos w=0.15u l=2u  $ static inverter, long pmos against leakage
XN2 trim2_b trim2 vss vss sg13_lv_nmos w=0.15u l=0.13u  $ static inverter
XP2 trim2_b trim2 vdda vdda sg13_lv_pmos w=0.15u l=2u  $ static inverter, long pmos against leakage

.ends bias
