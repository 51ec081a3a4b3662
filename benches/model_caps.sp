* One kit cap_cmim unit of each integrator capacitor array, capacitance from AC

* The script sets each unit's width and length from the integrator netlists.
vcs1 cs1 0 dc 0 ac 1
xcs1 cs1 0 cap_cmim w={cs1_w} l={cs1_l}
vci1 ci1 0 dc 0 ac 1
xci1 ci1 0 cap_cmim w={ci1_w} l={ci1_l}
vcs2 cs2 0 dc 0 ac 1
xcs2 cs2 0 cap_cmim w={cs2_w} l={cs2_l}
vcd2 cd2 0 dc 0 ac 1
xcd2 cd2 0 cap_cmim w={cd2_w} l={cd2_l}
vci2 ci2 0 dc 0 ac 1
xci2 ci2 0 cap_cmim w={ci2_w} l={ci2_l}

.control
set wr_singlescale
set wr_vecnames
ac dec 1 1k 10k
let cs1 = -i(vcs1)
let ci1 = -i(vci1)
let cs2 = -i(vcs2)
let cd2 = -i(vcd2)
let ci2 = -i(vci2)
wrdata units.txt cs1 ci1 cs2 cd2 ci2
.endc
.end
