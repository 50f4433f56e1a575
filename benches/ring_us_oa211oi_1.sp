us_oa211oi_1 ring oscillators, written by benches/make_rings.py
* ----------------------------------------------------------------------
* ring_us_oa211oi_1.sp  Ring oscillators of us_oa211oi_1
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
* Rings of the cell through each input
* ======================================================================

* us_oa211oi_1 through A, B=1 C=0 D=0
Vus_a us_a_vdd 0 {vdd}
Xus_a_0  us_a_1  us_a_0  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_1  us_a_2  us_a_1  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_2  us_a_3  us_a_2  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_3  us_a_4  us_a_3  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_4  us_a_5  us_a_4  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_5  us_a_6  us_a_5  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_6  us_a_7  us_a_6  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_7  us_a_8  us_a_7  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_8  us_a_9  us_a_8  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_9  us_a_10 us_a_9  high 0 0 us_a_vdd 0 us_oa211oi_1
Xus_a_10 us_a_0  us_a_10 high 0 0 us_a_vdd 0 us_oa211oi_1
.ic v(us_a_0)=0

* us_oa211oi_1 through B, A=1 C=0 D=0
Vus_b us_b_vdd 0 {vdd}
Xus_b_0  us_b_1  high us_b_0  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_1  us_b_2  high us_b_1  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_2  us_b_3  high us_b_2  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_3  us_b_4  high us_b_3  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_4  us_b_5  high us_b_4  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_5  us_b_6  high us_b_5  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_6  us_b_7  high us_b_6  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_7  us_b_8  high us_b_7  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_8  us_b_9  high us_b_8  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_9  us_b_10 high us_b_9  0 0 us_b_vdd 0 us_oa211oi_1
Xus_b_10 us_b_0  high us_b_10 0 0 us_b_vdd 0 us_oa211oi_1
.ic v(us_b_0)=0

* us_oa211oi_1 through C, A=1 B=0 D=0
Vus_c us_c_vdd 0 {vdd}
Xus_c_0  us_c_1  high 0 us_c_0  0 us_c_vdd 0 us_oa211oi_1
Xus_c_1  us_c_2  high 0 us_c_1  0 us_c_vdd 0 us_oa211oi_1
Xus_c_2  us_c_3  high 0 us_c_2  0 us_c_vdd 0 us_oa211oi_1
Xus_c_3  us_c_4  high 0 us_c_3  0 us_c_vdd 0 us_oa211oi_1
Xus_c_4  us_c_5  high 0 us_c_4  0 us_c_vdd 0 us_oa211oi_1
Xus_c_5  us_c_6  high 0 us_c_5  0 us_c_vdd 0 us_oa211oi_1
Xus_c_6  us_c_7  high 0 us_c_6  0 us_c_vdd 0 us_oa211oi_1
Xus_c_7  us_c_8  high 0 us_c_7  0 us_c_vdd 0 us_oa211oi_1
Xus_c_8  us_c_9  high 0 us_c_8  0 us_c_vdd 0 us_oa211oi_1
Xus_c_9  us_c_10 high 0 us_c_9  0 us_c_vdd 0 us_oa211oi_1
Xus_c_10 us_c_0  high 0 us_c_10 0 us_c_vdd 0 us_oa211oi_1
.ic v(us_c_0)=0

* us_oa211oi_1 through D, A=0 B=0 C=0
Vus_d us_d_vdd 0 {vdd}
Xus_d_0  us_d_1  0 0 0 us_d_0  us_d_vdd 0 us_oa211oi_1
Xus_d_1  us_d_2  0 0 0 us_d_1  us_d_vdd 0 us_oa211oi_1
Xus_d_2  us_d_3  0 0 0 us_d_2  us_d_vdd 0 us_oa211oi_1
Xus_d_3  us_d_4  0 0 0 us_d_3  us_d_vdd 0 us_oa211oi_1
Xus_d_4  us_d_5  0 0 0 us_d_4  us_d_vdd 0 us_oa211oi_1
Xus_d_5  us_d_6  0 0 0 us_d_5  us_d_vdd 0 us_oa211oi_1
Xus_d_6  us_d_7  0 0 0 us_d_6  us_d_vdd 0 us_oa211oi_1
Xus_d_7  us_d_8  0 0 0 us_d_7  us_d_vdd 0 us_oa211oi_1
Xus_d_8  us_d_9  0 0 0 us_d_8  us_d_vdd 0 us_oa211oi_1
Xus_d_9  us_d_10 0 0 0 us_d_9  us_d_vdd 0 us_oa211oi_1
Xus_d_10 us_d_0  0 0 0 us_d_10 us_d_vdd 0 us_oa211oi_1
.ic v(us_d_0)=0

* ======================================================================
* Nearest kit gate through its slowest input
* ======================================================================

* sg13g2_a21oi_1 through A2, A1=1 B1=0
Vkit_a2 kit_a2_vdd 0 {vdd}
Xkit_a2_0  kit_a2_1  high kit_a2_0  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_1  kit_a2_2  high kit_a2_1  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_2  kit_a2_3  high kit_a2_2  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_3  kit_a2_4  high kit_a2_3  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_4  kit_a2_5  high kit_a2_4  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_5  kit_a2_6  high kit_a2_5  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_6  kit_a2_7  high kit_a2_6  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_7  kit_a2_8  high kit_a2_7  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_8  kit_a2_9  high kit_a2_8  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_9  kit_a2_10 high kit_a2_9  0 kit_a2_vdd 0 sg13g2_a21oi_1
Xkit_a2_10 kit_a2_0  high kit_a2_10 0 kit_a2_vdd 0 sg13g2_a21oi_1
.ic v(kit_a2_0)=0

* ======================================================================
* Kit compositions through their slowest inputs
* ======================================================================

* sg13g2_or2_1 into sg13g2_a21oi_1 (us_oa211oi_1) through B, A=1 C=0 D=0
Vor2_a21oi_b or2_a21oi_b_vdd 0 {vdd}
Xor2_a21oi_b_0a  or2_a21oi_b_m0  or2_a21oi_b_0  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_1a  or2_a21oi_b_m1  or2_a21oi_b_1  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_2a  or2_a21oi_b_m2  or2_a21oi_b_2  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_3a  or2_a21oi_b_m3  or2_a21oi_b_3  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_4a  or2_a21oi_b_m4  or2_a21oi_b_4  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_5a  or2_a21oi_b_m5  or2_a21oi_b_5  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_6a  or2_a21oi_b_m6  or2_a21oi_b_6  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_7a  or2_a21oi_b_m7  or2_a21oi_b_7  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_8a  or2_a21oi_b_m8  or2_a21oi_b_8  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_9a  or2_a21oi_b_m9  or2_a21oi_b_9  0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_10a or2_a21oi_b_m10 or2_a21oi_b_10 0 or2_a21oi_b_vdd 0 sg13g2_or2_1
Xor2_a21oi_b_0b  or2_a21oi_b_1  high or2_a21oi_b_m0  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_1b  or2_a21oi_b_2  high or2_a21oi_b_m1  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_2b  or2_a21oi_b_3  high or2_a21oi_b_m2  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_3b  or2_a21oi_b_4  high or2_a21oi_b_m3  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_4b  or2_a21oi_b_5  high or2_a21oi_b_m4  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_5b  or2_a21oi_b_6  high or2_a21oi_b_m5  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_6b  or2_a21oi_b_7  high or2_a21oi_b_m6  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_7b  or2_a21oi_b_8  high or2_a21oi_b_m7  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_8b  or2_a21oi_b_9  high or2_a21oi_b_m8  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_9b  or2_a21oi_b_10 high or2_a21oi_b_m9  0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b_10b or2_a21oi_b_0  high or2_a21oi_b_m10 0 or2_a21oi_b_vdd 0 sg13g2_a21oi_1
.ic v(or2_a21oi_b_0)=0

* sg13g2_o21ai_1 into sg13g2_nor2b_1 (us_oa211oi_1) through B, A=1 C=0 D=0
Vo21ai_nor2b_b o21ai_nor2b_b_vdd 0 {vdd}
Xo21ai_nor2b_b_0a  o21ai_nor2b_b_m0  o21ai_nor2b_b_0  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_1a  o21ai_nor2b_b_m1  o21ai_nor2b_b_1  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_2a  o21ai_nor2b_b_m2  o21ai_nor2b_b_2  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_3a  o21ai_nor2b_b_m3  o21ai_nor2b_b_3  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_4a  o21ai_nor2b_b_m4  o21ai_nor2b_b_4  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_5a  o21ai_nor2b_b_m5  o21ai_nor2b_b_5  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_6a  o21ai_nor2b_b_m6  o21ai_nor2b_b_6  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_7a  o21ai_nor2b_b_m7  o21ai_nor2b_b_7  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_8a  o21ai_nor2b_b_m8  o21ai_nor2b_b_8  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_9a  o21ai_nor2b_b_m9  o21ai_nor2b_b_9  0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_10a o21ai_nor2b_b_m10 o21ai_nor2b_b_10 0 high o21ai_nor2b_b_vdd 0 sg13g2_o21ai_1
Xo21ai_nor2b_b_0b  o21ai_nor2b_b_1  0 o21ai_nor2b_b_m0  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_1b  o21ai_nor2b_b_2  0 o21ai_nor2b_b_m1  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_2b  o21ai_nor2b_b_3  0 o21ai_nor2b_b_m2  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_3b  o21ai_nor2b_b_4  0 o21ai_nor2b_b_m3  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_4b  o21ai_nor2b_b_5  0 o21ai_nor2b_b_m4  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_5b  o21ai_nor2b_b_6  0 o21ai_nor2b_b_m5  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_6b  o21ai_nor2b_b_7  0 o21ai_nor2b_b_m6  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_7b  o21ai_nor2b_b_8  0 o21ai_nor2b_b_m7  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_8b  o21ai_nor2b_b_9  0 o21ai_nor2b_b_m8  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_9b  o21ai_nor2b_b_10 0 o21ai_nor2b_b_m9  o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
Xo21ai_nor2b_b_10b o21ai_nor2b_b_0  0 o21ai_nor2b_b_m10 o21ai_nor2b_b_vdd 0 sg13g2_nor2b_1
.ic v(o21ai_nor2b_b_0)=0

.control
set num_threads=1
save v(us_a_0) i(vus_a) v(us_b_0) i(vus_b) v(us_c_0) i(vus_c) v(us_d_0) i(vus_d) v(kit_a2_0) i(vkit_a2) v(or2_a21oi_b_0) i(vor2_a21oi_b) v(o21ai_nor2b_b_0) i(vo21ai_nor2b_b)
tran 10p 28n 0 10p

* rise 3 to rise 6 of each ring, energy per transition in fJ
meas tran us_a_t3 when v(us_a_0)=$&half rise=3
meas tran us_a_t6 when v(us_a_0)=$&half rise=6
meas tran us_a_q integ i(vus_a) from=$&us_a_t3 to=$&us_a_t6
let us_a_mhz = 3/(us_a_t6 - us_a_t3)/1e6
let us_a_fj = -supply*us_a_q/66*1e15
meas tran us_b_t3 when v(us_b_0)=$&half rise=3
meas tran us_b_t6 when v(us_b_0)=$&half rise=6
meas tran us_b_q integ i(vus_b) from=$&us_b_t3 to=$&us_b_t6
let us_b_mhz = 3/(us_b_t6 - us_b_t3)/1e6
let us_b_fj = -supply*us_b_q/66*1e15
meas tran us_c_t3 when v(us_c_0)=$&half rise=3
meas tran us_c_t6 when v(us_c_0)=$&half rise=6
meas tran us_c_q integ i(vus_c) from=$&us_c_t3 to=$&us_c_t6
let us_c_mhz = 3/(us_c_t6 - us_c_t3)/1e6
let us_c_fj = -supply*us_c_q/66*1e15
meas tran us_d_t3 when v(us_d_0)=$&half rise=3
meas tran us_d_t6 when v(us_d_0)=$&half rise=6
meas tran us_d_q integ i(vus_d) from=$&us_d_t3 to=$&us_d_t6
let us_d_mhz = 3/(us_d_t6 - us_d_t3)/1e6
let us_d_fj = -supply*us_d_q/66*1e15
meas tran kit_a2_t3 when v(kit_a2_0)=$&half rise=3
meas tran kit_a2_t6 when v(kit_a2_0)=$&half rise=6
meas tran kit_a2_q integ i(vkit_a2) from=$&kit_a2_t3 to=$&kit_a2_t6
let kit_a2_mhz = 3/(kit_a2_t6 - kit_a2_t3)/1e6
let kit_a2_fj = -supply*kit_a2_q/66*1e15
meas tran or2_a21oi_b_t3 when v(or2_a21oi_b_0)=$&half rise=3
meas tran or2_a21oi_b_t6 when v(or2_a21oi_b_0)=$&half rise=6
meas tran or2_a21oi_b_q integ i(vor2_a21oi_b) from=$&or2_a21oi_b_t3 to=$&or2_a21oi_b_t6
let or2_a21oi_b_mhz = 3/(or2_a21oi_b_t6 - or2_a21oi_b_t3)/1e6
let or2_a21oi_b_fj = -supply*or2_a21oi_b_q/66*1e15
meas tran o21ai_nor2b_b_t3 when v(o21ai_nor2b_b_0)=$&half rise=3
meas tran o21ai_nor2b_b_t6 when v(o21ai_nor2b_b_0)=$&half rise=6
meas tran o21ai_nor2b_b_q integ i(vo21ai_nor2b_b) from=$&o21ai_nor2b_b_t3 to=$&o21ai_nor2b_b_t6
let o21ai_nor2b_b_mhz = 3/(o21ai_nor2b_b_t6 - o21ai_nor2b_b_t3)/1e6
let o21ai_nor2b_b_fj = -supply*o21ai_nor2b_b_q/66*1e15

* slowest input of the cell, faster composition
let us_mhz = us_a_mhz
let us_fj = us_a_fj
if us_b_mhz < us_mhz
  let us_mhz = us_b_mhz
  let us_fj = us_b_fj
end
if us_c_mhz < us_mhz
  let us_mhz = us_c_mhz
  let us_fj = us_c_fj
end
if us_d_mhz < us_mhz
  let us_mhz = us_d_mhz
  let us_fj = us_d_fj
end
let kit_mhz = kit_a2_mhz
let kit_fj = kit_a2_fj
let composed_mhz = or2_a21oi_b_mhz
if o21ai_nor2b_b_mhz > composed_mhz
  let composed_mhz = o21ai_nor2b_b_mhz
end
let ratio = us_mhz/kit_mhz
let composed_ratio = us_mhz/composed_mhz

print us_a_mhz
print us_b_mhz
print us_c_mhz
print us_d_mhz
print kit_a2_mhz
print or2_a21oi_b_mhz
print o21ai_nor2b_b_mhz
print us_a_fj
print us_b_fj
print us_c_fj
print us_d_fj
print kit_a2_fj
print us_mhz
print us_fj
print kit_mhz
print kit_fj
print composed_mhz
print ratio
print composed_ratio
.endc

.end
