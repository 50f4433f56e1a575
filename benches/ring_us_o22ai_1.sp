us_o22ai_1 ring oscillators, written by benches/make_rings.py
* ----------------------------------------------------------------------
* ring_us_o22ai_1.sp  Ring oscillators of us_o22ai_1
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

* us_o22ai_1 through A1, A2=0 B1=1 B2=0
Vus_a1 us_a1_vdd 0 {vdd}
Xus_a1_0  us_a1_1  us_a1_0  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_1  us_a1_2  us_a1_1  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_2  us_a1_3  us_a1_2  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_3  us_a1_4  us_a1_3  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_4  us_a1_5  us_a1_4  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_5  us_a1_6  us_a1_5  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_6  us_a1_7  us_a1_6  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_7  us_a1_8  us_a1_7  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_8  us_a1_9  us_a1_8  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_9  us_a1_10 us_a1_9  0 high 0 us_a1_vdd 0 us_o22ai_1
Xus_a1_10 us_a1_0  us_a1_10 0 high 0 us_a1_vdd 0 us_o22ai_1
.ic v(us_a1_0)=0

* us_o22ai_1 through A2, A1=0 B1=1 B2=0
Vus_a2 us_a2_vdd 0 {vdd}
Xus_a2_0  us_a2_1  0 us_a2_0  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_1  us_a2_2  0 us_a2_1  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_2  us_a2_3  0 us_a2_2  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_3  us_a2_4  0 us_a2_3  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_4  us_a2_5  0 us_a2_4  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_5  us_a2_6  0 us_a2_5  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_6  us_a2_7  0 us_a2_6  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_7  us_a2_8  0 us_a2_7  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_8  us_a2_9  0 us_a2_8  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_9  us_a2_10 0 us_a2_9  high 0 us_a2_vdd 0 us_o22ai_1
Xus_a2_10 us_a2_0  0 us_a2_10 high 0 us_a2_vdd 0 us_o22ai_1
.ic v(us_a2_0)=0

* us_o22ai_1 through B1, A1=1 A2=0 B2=0
Vus_b1 us_b1_vdd 0 {vdd}
Xus_b1_0  us_b1_1  high 0 us_b1_0  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_1  us_b1_2  high 0 us_b1_1  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_2  us_b1_3  high 0 us_b1_2  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_3  us_b1_4  high 0 us_b1_3  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_4  us_b1_5  high 0 us_b1_4  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_5  us_b1_6  high 0 us_b1_5  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_6  us_b1_7  high 0 us_b1_6  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_7  us_b1_8  high 0 us_b1_7  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_8  us_b1_9  high 0 us_b1_8  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_9  us_b1_10 high 0 us_b1_9  0 us_b1_vdd 0 us_o22ai_1
Xus_b1_10 us_b1_0  high 0 us_b1_10 0 us_b1_vdd 0 us_o22ai_1
.ic v(us_b1_0)=0

* us_o22ai_1 through B2, A1=1 A2=0 B1=0
Vus_b2 us_b2_vdd 0 {vdd}
Xus_b2_0  us_b2_1  high 0 0 us_b2_0  us_b2_vdd 0 us_o22ai_1
Xus_b2_1  us_b2_2  high 0 0 us_b2_1  us_b2_vdd 0 us_o22ai_1
Xus_b2_2  us_b2_3  high 0 0 us_b2_2  us_b2_vdd 0 us_o22ai_1
Xus_b2_3  us_b2_4  high 0 0 us_b2_3  us_b2_vdd 0 us_o22ai_1
Xus_b2_4  us_b2_5  high 0 0 us_b2_4  us_b2_vdd 0 us_o22ai_1
Xus_b2_5  us_b2_6  high 0 0 us_b2_5  us_b2_vdd 0 us_o22ai_1
Xus_b2_6  us_b2_7  high 0 0 us_b2_6  us_b2_vdd 0 us_o22ai_1
Xus_b2_7  us_b2_8  high 0 0 us_b2_7  us_b2_vdd 0 us_o22ai_1
Xus_b2_8  us_b2_9  high 0 0 us_b2_8  us_b2_vdd 0 us_o22ai_1
Xus_b2_9  us_b2_10 high 0 0 us_b2_9  us_b2_vdd 0 us_o22ai_1
Xus_b2_10 us_b2_0  high 0 0 us_b2_10 us_b2_vdd 0 us_o22ai_1
.ic v(us_b2_0)=0

* ======================================================================
* Nearest kit gate through its slowest input
* ======================================================================

* sg13g2_o21ai_1 through A1, A2=0 B1=1
Vkit_a1 kit_a1_vdd 0 {vdd}
Xkit_a1_0  kit_a1_1  kit_a1_0  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_1  kit_a1_2  kit_a1_1  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_2  kit_a1_3  kit_a1_2  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_3  kit_a1_4  kit_a1_3  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_4  kit_a1_5  kit_a1_4  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_5  kit_a1_6  kit_a1_5  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_6  kit_a1_7  kit_a1_6  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_7  kit_a1_8  kit_a1_7  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_8  kit_a1_9  kit_a1_8  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_9  kit_a1_10 kit_a1_9  0 high kit_a1_vdd 0 sg13g2_o21ai_1
Xkit_a1_10 kit_a1_0  kit_a1_10 0 high kit_a1_vdd 0 sg13g2_o21ai_1
.ic v(kit_a1_0)=0

* ======================================================================
* Kit compositions through their slowest inputs
* ======================================================================

* sg13g2_or2_1 into sg13g2_o21ai_1 (us_o22ai_1) through B1, A1=1 A2=0 B2=0
Vor2_o21ai_b1 or2_o21ai_b1_vdd 0 {vdd}
Xor2_o21ai_b1_0a  or2_o21ai_b1_m0  or2_o21ai_b1_0  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_1a  or2_o21ai_b1_m1  or2_o21ai_b1_1  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_2a  or2_o21ai_b1_m2  or2_o21ai_b1_2  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_3a  or2_o21ai_b1_m3  or2_o21ai_b1_3  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_4a  or2_o21ai_b1_m4  or2_o21ai_b1_4  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_5a  or2_o21ai_b1_m5  or2_o21ai_b1_5  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_6a  or2_o21ai_b1_m6  or2_o21ai_b1_6  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_7a  or2_o21ai_b1_m7  or2_o21ai_b1_7  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_8a  or2_o21ai_b1_m8  or2_o21ai_b1_8  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_9a  or2_o21ai_b1_m9  or2_o21ai_b1_9  0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_10a or2_o21ai_b1_m10 or2_o21ai_b1_10 0 or2_o21ai_b1_vdd 0 sg13g2_or2_1
Xor2_o21ai_b1_0b  or2_o21ai_b1_1  high 0 or2_o21ai_b1_m0  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_1b  or2_o21ai_b1_2  high 0 or2_o21ai_b1_m1  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_2b  or2_o21ai_b1_3  high 0 or2_o21ai_b1_m2  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_3b  or2_o21ai_b1_4  high 0 or2_o21ai_b1_m3  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_4b  or2_o21ai_b1_5  high 0 or2_o21ai_b1_m4  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_5b  or2_o21ai_b1_6  high 0 or2_o21ai_b1_m5  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_6b  or2_o21ai_b1_7  high 0 or2_o21ai_b1_m6  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_7b  or2_o21ai_b1_8  high 0 or2_o21ai_b1_m7  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_8b  or2_o21ai_b1_9  high 0 or2_o21ai_b1_m8  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_9b  or2_o21ai_b1_10 high 0 or2_o21ai_b1_m9  or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
Xor2_o21ai_b1_10b or2_o21ai_b1_0  high 0 or2_o21ai_b1_m10 or2_o21ai_b1_vdd 0 sg13g2_o21ai_1
.ic v(or2_o21ai_b1_0)=0

.control
set num_threads=1
save v(us_a1_0) i(vus_a1) v(us_a2_0) i(vus_a2) v(us_b1_0) i(vus_b1) v(us_b2_0) i(vus_b2) v(kit_a1_0) i(vkit_a1) v(or2_o21ai_b1_0) i(vor2_o21ai_b1)
tran 10p 23n 0 10p

* rise 3 to rise 6 of each ring, energy per transition in fJ
meas tran us_a1_t3 when v(us_a1_0)=$&half rise=3
meas tran us_a1_t6 when v(us_a1_0)=$&half rise=6
meas tran us_a1_q integ i(vus_a1) from=$&us_a1_t3 to=$&us_a1_t6
let us_a1_mhz = 3/(us_a1_t6 - us_a1_t3)/1e6
let us_a1_fj = -supply*us_a1_q/66*1e15
meas tran us_a2_t3 when v(us_a2_0)=$&half rise=3
meas tran us_a2_t6 when v(us_a2_0)=$&half rise=6
meas tran us_a2_q integ i(vus_a2) from=$&us_a2_t3 to=$&us_a2_t6
let us_a2_mhz = 3/(us_a2_t6 - us_a2_t3)/1e6
let us_a2_fj = -supply*us_a2_q/66*1e15
meas tran us_b1_t3 when v(us_b1_0)=$&half rise=3
meas tran us_b1_t6 when v(us_b1_0)=$&half rise=6
meas tran us_b1_q integ i(vus_b1) from=$&us_b1_t3 to=$&us_b1_t6
let us_b1_mhz = 3/(us_b1_t6 - us_b1_t3)/1e6
let us_b1_fj = -supply*us_b1_q/66*1e15
meas tran us_b2_t3 when v(us_b2_0)=$&half rise=3
meas tran us_b2_t6 when v(us_b2_0)=$&half rise=6
meas tran us_b2_q integ i(vus_b2) from=$&us_b2_t3 to=$&us_b2_t6
let us_b2_mhz = 3/(us_b2_t6 - us_b2_t3)/1e6
let us_b2_fj = -supply*us_b2_q/66*1e15
meas tran kit_a1_t3 when v(kit_a1_0)=$&half rise=3
meas tran kit_a1_t6 when v(kit_a1_0)=$&half rise=6
meas tran kit_a1_q integ i(vkit_a1) from=$&kit_a1_t3 to=$&kit_a1_t6
let kit_a1_mhz = 3/(kit_a1_t6 - kit_a1_t3)/1e6
let kit_a1_fj = -supply*kit_a1_q/66*1e15
meas tran or2_o21ai_b1_t3 when v(or2_o21ai_b1_0)=$&half rise=3
meas tran or2_o21ai_b1_t6 when v(or2_o21ai_b1_0)=$&half rise=6
meas tran or2_o21ai_b1_q integ i(vor2_o21ai_b1) from=$&or2_o21ai_b1_t3 to=$&or2_o21ai_b1_t6
let or2_o21ai_b1_mhz = 3/(or2_o21ai_b1_t6 - or2_o21ai_b1_t3)/1e6
let or2_o21ai_b1_fj = -supply*or2_o21ai_b1_q/66*1e15

* slowest input of the cell, faster composition
let us_mhz = us_a1_mhz
let us_fj = us_a1_fj
if us_a2_mhz < us_mhz
  let us_mhz = us_a2_mhz
  let us_fj = us_a2_fj
end
if us_b1_mhz < us_mhz
  let us_mhz = us_b1_mhz
  let us_fj = us_b1_fj
end
if us_b2_mhz < us_mhz
  let us_mhz = us_b2_mhz
  let us_fj = us_b2_fj
end
let kit_mhz = kit_a1_mhz
let kit_fj = kit_a1_fj
let composed_mhz = or2_o21ai_b1_mhz
let ratio = us_mhz/kit_mhz
let composed_ratio = us_mhz/composed_mhz

print us_a1_mhz
print us_a2_mhz
print us_b1_mhz
print us_b2_mhz
print kit_a1_mhz
print or2_o21ai_b1_mhz
print us_a1_fj
print us_a2_fj
print us_b1_fj
print us_b2_fj
print kit_a1_fj
print us_mhz
print us_fj
print kit_mhz
print kit_fj
print composed_mhz
print ratio
print composed_ratio
.endc

.end
