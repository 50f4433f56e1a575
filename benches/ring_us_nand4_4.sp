us_nand4_4 ring oscillators, written by benches/make_rings.py
* ----------------------------------------------------------------------
* ring_us_nand4_4.sp  Ring oscillators of us_nand4_4
* ----------------------------------------------------------------------
* Written by benches/make_rings.py from cells/catalog.toml, the about texts
* of signoff/usefulgatesynth.limits.toml and the survey table of
* doc/rings.md; change those and run it again.
*
* Of the side states under which a ring's output follows its switching
* input, the one with the fewest inputs high is taken, and of those the
* one whose high inputs come first in port order.

.param vdd = 1.2
.csparam half   = {vdd/2}
.csparam supply = {vdd}

Vhigh high 0 {vdd}

* ======================================================================
* Cell through its slowest input
* ======================================================================

* us_nand4_4 through D, A=1 B=1 C=1
Vus_d us_d_vdd 0 {vdd}
Xus_d_0  us_d_1  high high high us_d_0  us_d_vdd 0 us_nand4_4
Xus_d_1  us_d_2  high high high us_d_1  us_d_vdd 0 us_nand4_4
Xus_d_2  us_d_3  high high high us_d_2  us_d_vdd 0 us_nand4_4
Xus_d_3  us_d_4  high high high us_d_3  us_d_vdd 0 us_nand4_4
Xus_d_4  us_d_5  high high high us_d_4  us_d_vdd 0 us_nand4_4
Xus_d_5  us_d_6  high high high us_d_5  us_d_vdd 0 us_nand4_4
Xus_d_6  us_d_7  high high high us_d_6  us_d_vdd 0 us_nand4_4
Xus_d_7  us_d_8  high high high us_d_7  us_d_vdd 0 us_nand4_4
Xus_d_8  us_d_9  high high high us_d_8  us_d_vdd 0 us_nand4_4
Xus_d_9  us_d_10 high high high us_d_9  us_d_vdd 0 us_nand4_4
Xus_d_10 us_d_0  high high high us_d_10 us_d_vdd 0 us_nand4_4
.ic v(us_d_0)=0

* ======================================================================
* Nearest kit gate through its slowest input
* ======================================================================

* sg13g2_nand4_1 through D, A=1 B=1 C=1
Vkit_d kit_d_vdd 0 {vdd}
Xkit_d_0  kit_d_1  high high high kit_d_0  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_1  kit_d_2  high high high kit_d_1  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_2  kit_d_3  high high high kit_d_2  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_3  kit_d_4  high high high kit_d_3  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_4  kit_d_5  high high high kit_d_4  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_5  kit_d_6  high high high kit_d_5  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_6  kit_d_7  high high high kit_d_6  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_7  kit_d_8  high high high kit_d_7  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_8  kit_d_9  high high high kit_d_8  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_9  kit_d_10 high high high kit_d_9  kit_d_vdd 0 sg13g2_nand4_1
Xkit_d_10 kit_d_0  high high high kit_d_10 kit_d_vdd 0 sg13g2_nand4_1
.ic v(kit_d_0)=0

* ======================================================================
* Kit compositions through their slowest inputs
* ======================================================================

* sg13g2_nand4_1 into sg13g2_buf_4 (us_nand4_4) through D, A=1 B=1 C=1
Vnand4_buf_d nand4_buf_d_vdd 0 {vdd}
Xnand4_buf_d_0a  nand4_buf_d_m0  high high high nand4_buf_d_0  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_1a  nand4_buf_d_m1  high high high nand4_buf_d_1  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_2a  nand4_buf_d_m2  high high high nand4_buf_d_2  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_3a  nand4_buf_d_m3  high high high nand4_buf_d_3  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_4a  nand4_buf_d_m4  high high high nand4_buf_d_4  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_5a  nand4_buf_d_m5  high high high nand4_buf_d_5  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_6a  nand4_buf_d_m6  high high high nand4_buf_d_6  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_7a  nand4_buf_d_m7  high high high nand4_buf_d_7  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_8a  nand4_buf_d_m8  high high high nand4_buf_d_8  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_9a  nand4_buf_d_m9  high high high nand4_buf_d_9  nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_10a nand4_buf_d_m10 high high high nand4_buf_d_10 nand4_buf_d_vdd 0 sg13g2_nand4_1
Xnand4_buf_d_0b  nand4_buf_d_1  nand4_buf_d_m0  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_1b  nand4_buf_d_2  nand4_buf_d_m1  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_2b  nand4_buf_d_3  nand4_buf_d_m2  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_3b  nand4_buf_d_4  nand4_buf_d_m3  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_4b  nand4_buf_d_5  nand4_buf_d_m4  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_5b  nand4_buf_d_6  nand4_buf_d_m5  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_6b  nand4_buf_d_7  nand4_buf_d_m6  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_7b  nand4_buf_d_8  nand4_buf_d_m7  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_8b  nand4_buf_d_9  nand4_buf_d_m8  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_9b  nand4_buf_d_10 nand4_buf_d_m9  nand4_buf_d_vdd 0 sg13g2_buf_4
Xnand4_buf_d_10b nand4_buf_d_0  nand4_buf_d_m10 nand4_buf_d_vdd 0 sg13g2_buf_4
Cnand4_buf_d_0  nand4_buf_d_1  0 20f
Cnand4_buf_d_1  nand4_buf_d_2  0 20f
Cnand4_buf_d_2  nand4_buf_d_3  0 20f
Cnand4_buf_d_3  nand4_buf_d_4  0 20f
Cnand4_buf_d_4  nand4_buf_d_5  0 20f
Cnand4_buf_d_5  nand4_buf_d_6  0 20f
Cnand4_buf_d_6  nand4_buf_d_7  0 20f
Cnand4_buf_d_7  nand4_buf_d_8  0 20f
Cnand4_buf_d_8  nand4_buf_d_9  0 20f
Cnand4_buf_d_9  nand4_buf_d_10 0 20f
Cnand4_buf_d_10 nand4_buf_d_0  0 20f
.ic v(nand4_buf_d_0)=0

* ======================================================================
* Cell through its slowest input, loaded as the compositions
* ======================================================================

* us_nand4_4 with 20fF through D, A=1 B=1 C=1
Vloaded_d loaded_d_vdd 0 {vdd}
Xloaded_d_0  loaded_d_1  high high high loaded_d_0  loaded_d_vdd 0 us_nand4_4
Xloaded_d_1  loaded_d_2  high high high loaded_d_1  loaded_d_vdd 0 us_nand4_4
Xloaded_d_2  loaded_d_3  high high high loaded_d_2  loaded_d_vdd 0 us_nand4_4
Xloaded_d_3  loaded_d_4  high high high loaded_d_3  loaded_d_vdd 0 us_nand4_4
Xloaded_d_4  loaded_d_5  high high high loaded_d_4  loaded_d_vdd 0 us_nand4_4
Xloaded_d_5  loaded_d_6  high high high loaded_d_5  loaded_d_vdd 0 us_nand4_4
Xloaded_d_6  loaded_d_7  high high high loaded_d_6  loaded_d_vdd 0 us_nand4_4
Xloaded_d_7  loaded_d_8  high high high loaded_d_7  loaded_d_vdd 0 us_nand4_4
Xloaded_d_8  loaded_d_9  high high high loaded_d_8  loaded_d_vdd 0 us_nand4_4
Xloaded_d_9  loaded_d_10 high high high loaded_d_9  loaded_d_vdd 0 us_nand4_4
Xloaded_d_10 loaded_d_0  high high high loaded_d_10 loaded_d_vdd 0 us_nand4_4
Cloaded_d_0  loaded_d_1  0 20f
Cloaded_d_1  loaded_d_2  0 20f
Cloaded_d_2  loaded_d_3  0 20f
Cloaded_d_3  loaded_d_4  0 20f
Cloaded_d_4  loaded_d_5  0 20f
Cloaded_d_5  loaded_d_6  0 20f
Cloaded_d_6  loaded_d_7  0 20f
Cloaded_d_7  loaded_d_8  0 20f
Cloaded_d_8  loaded_d_9  0 20f
Cloaded_d_9  loaded_d_10 0 20f
Cloaded_d_10 loaded_d_0  0 20f
.ic v(loaded_d_0)=0

.control
set num_threads=1
save v(us_d_0) i(vus_d) v(kit_d_0) i(vkit_d) v(nand4_buf_d_0) i(vnand4_buf_d) v(loaded_d_0) i(vloaded_d)
tran 10p 33n 0 10p

* rise 3 to rise 6 of each ring, energy per transition in fJ
meas tran us_d_t3 when v(us_d_0)=$&half rise=3
meas tran us_d_t6 when v(us_d_0)=$&half rise=6
meas tran us_d_q integ i(vus_d) from=$&us_d_t3 to=$&us_d_t6
let us_d_mhz = 3/(us_d_t6 - us_d_t3)/1e6
let us_d_fj = -supply*us_d_q/66*1e15
meas tran kit_d_t3 when v(kit_d_0)=$&half rise=3
meas tran kit_d_t6 when v(kit_d_0)=$&half rise=6
meas tran kit_d_q integ i(vkit_d) from=$&kit_d_t3 to=$&kit_d_t6
let kit_d_mhz = 3/(kit_d_t6 - kit_d_t3)/1e6
let kit_d_fj = -supply*kit_d_q/66*1e15
meas tran nand4_buf_d_t3 when v(nand4_buf_d_0)=$&half rise=3
meas tran nand4_buf_d_t6 when v(nand4_buf_d_0)=$&half rise=6
meas tran nand4_buf_d_q integ i(vnand4_buf_d) from=$&nand4_buf_d_t3 to=$&nand4_buf_d_t6
let nand4_buf_d_mhz = 3/(nand4_buf_d_t6 - nand4_buf_d_t3)/1e6
let nand4_buf_d_fj = -supply*nand4_buf_d_q/66*1e15
meas tran loaded_d_t3 when v(loaded_d_0)=$&half rise=3
meas tran loaded_d_t6 when v(loaded_d_0)=$&half rise=6
meas tran loaded_d_q integ i(vloaded_d) from=$&loaded_d_t3 to=$&loaded_d_t6
let loaded_d_mhz = 3/(loaded_d_t6 - loaded_d_t3)/1e6
let loaded_d_fj = -supply*loaded_d_q/66*1e15

* slowest input of the cell, faster composition
let us_mhz = us_d_mhz
let us_fj = us_d_fj
let kit_mhz = kit_d_mhz
let kit_fj = kit_d_fj
let composed_mhz = nand4_buf_d_mhz
let loaded_mhz = loaded_d_mhz
let ratio = us_mhz/kit_mhz
let composed_ratio = loaded_mhz/composed_mhz

print us_d_mhz
print kit_d_mhz
print nand4_buf_d_mhz
print loaded_d_mhz
print us_d_fj
print kit_d_fj
print us_mhz
print us_fj
print kit_mhz
print kit_fj
print composed_mhz
print loaded_mhz
print ratio
print composed_ratio
.endc

.end
