us_a211oi_1 ring oscillators, written by benches/make_rings.py
* ----------------------------------------------------------------------
* ring_us_a211oi_1.sp  Ring oscillators of us_a211oi_1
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

* us_a211oi_1 through A1, A2=1 B1=0 C1=0
Vus_a1 us_a1_vdd 0 {vdd}
Xus_a1_0  us_a1_1  us_a1_0  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_1  us_a1_2  us_a1_1  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_2  us_a1_3  us_a1_2  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_3  us_a1_4  us_a1_3  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_4  us_a1_5  us_a1_4  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_5  us_a1_6  us_a1_5  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_6  us_a1_7  us_a1_6  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_7  us_a1_8  us_a1_7  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_8  us_a1_9  us_a1_8  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_9  us_a1_10 us_a1_9  high 0 0 us_a1_vdd 0 us_a211oi_1
Xus_a1_10 us_a1_0  us_a1_10 high 0 0 us_a1_vdd 0 us_a211oi_1
.ic v(us_a1_0)=0

* us_a211oi_1 through A2, A1=1 B1=0 C1=0
Vus_a2 us_a2_vdd 0 {vdd}
Xus_a2_0  us_a2_1  high us_a2_0  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_1  us_a2_2  high us_a2_1  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_2  us_a2_3  high us_a2_2  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_3  us_a2_4  high us_a2_3  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_4  us_a2_5  high us_a2_4  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_5  us_a2_6  high us_a2_5  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_6  us_a2_7  high us_a2_6  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_7  us_a2_8  high us_a2_7  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_8  us_a2_9  high us_a2_8  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_9  us_a2_10 high us_a2_9  0 0 us_a2_vdd 0 us_a211oi_1
Xus_a2_10 us_a2_0  high us_a2_10 0 0 us_a2_vdd 0 us_a211oi_1
.ic v(us_a2_0)=0

* us_a211oi_1 through B1, A1=0 A2=0 C1=0
Vus_b1 us_b1_vdd 0 {vdd}
Xus_b1_0  us_b1_1  0 0 us_b1_0  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_1  us_b1_2  0 0 us_b1_1  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_2  us_b1_3  0 0 us_b1_2  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_3  us_b1_4  0 0 us_b1_3  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_4  us_b1_5  0 0 us_b1_4  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_5  us_b1_6  0 0 us_b1_5  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_6  us_b1_7  0 0 us_b1_6  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_7  us_b1_8  0 0 us_b1_7  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_8  us_b1_9  0 0 us_b1_8  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_9  us_b1_10 0 0 us_b1_9  0 us_b1_vdd 0 us_a211oi_1
Xus_b1_10 us_b1_0  0 0 us_b1_10 0 us_b1_vdd 0 us_a211oi_1
.ic v(us_b1_0)=0

* us_a211oi_1 through C1, A1=0 A2=0 B1=0
Vus_c1 us_c1_vdd 0 {vdd}
Xus_c1_0  us_c1_1  0 0 0 us_c1_0  us_c1_vdd 0 us_a211oi_1
Xus_c1_1  us_c1_2  0 0 0 us_c1_1  us_c1_vdd 0 us_a211oi_1
Xus_c1_2  us_c1_3  0 0 0 us_c1_2  us_c1_vdd 0 us_a211oi_1
Xus_c1_3  us_c1_4  0 0 0 us_c1_3  us_c1_vdd 0 us_a211oi_1
Xus_c1_4  us_c1_5  0 0 0 us_c1_4  us_c1_vdd 0 us_a211oi_1
Xus_c1_5  us_c1_6  0 0 0 us_c1_5  us_c1_vdd 0 us_a211oi_1
Xus_c1_6  us_c1_7  0 0 0 us_c1_6  us_c1_vdd 0 us_a211oi_1
Xus_c1_7  us_c1_8  0 0 0 us_c1_7  us_c1_vdd 0 us_a211oi_1
Xus_c1_8  us_c1_9  0 0 0 us_c1_8  us_c1_vdd 0 us_a211oi_1
Xus_c1_9  us_c1_10 0 0 0 us_c1_9  us_c1_vdd 0 us_a211oi_1
Xus_c1_10 us_c1_0  0 0 0 us_c1_10 us_c1_vdd 0 us_a211oi_1
.ic v(us_c1_0)=0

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

* sg13g2_or2_1 into sg13g2_a21oi_1 (us_a211oi_1) through B1, A1=0 A2=0 C1=0
Vor2_a21oi_b1 or2_a21oi_b1_vdd 0 {vdd}
Xor2_a21oi_b1_0a  or2_a21oi_b1_m0  or2_a21oi_b1_0  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_1a  or2_a21oi_b1_m1  or2_a21oi_b1_1  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_2a  or2_a21oi_b1_m2  or2_a21oi_b1_2  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_3a  or2_a21oi_b1_m3  or2_a21oi_b1_3  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_4a  or2_a21oi_b1_m4  or2_a21oi_b1_4  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_5a  or2_a21oi_b1_m5  or2_a21oi_b1_5  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_6a  or2_a21oi_b1_m6  or2_a21oi_b1_6  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_7a  or2_a21oi_b1_m7  or2_a21oi_b1_7  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_8a  or2_a21oi_b1_m8  or2_a21oi_b1_8  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_9a  or2_a21oi_b1_m9  or2_a21oi_b1_9  0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_10a or2_a21oi_b1_m10 or2_a21oi_b1_10 0 or2_a21oi_b1_vdd 0 sg13g2_or2_1
Xor2_a21oi_b1_0b  or2_a21oi_b1_1  0 0 or2_a21oi_b1_m0  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_1b  or2_a21oi_b1_2  0 0 or2_a21oi_b1_m1  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_2b  or2_a21oi_b1_3  0 0 or2_a21oi_b1_m2  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_3b  or2_a21oi_b1_4  0 0 or2_a21oi_b1_m3  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_4b  or2_a21oi_b1_5  0 0 or2_a21oi_b1_m4  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_5b  or2_a21oi_b1_6  0 0 or2_a21oi_b1_m5  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_6b  or2_a21oi_b1_7  0 0 or2_a21oi_b1_m6  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_7b  or2_a21oi_b1_8  0 0 or2_a21oi_b1_m7  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_8b  or2_a21oi_b1_9  0 0 or2_a21oi_b1_m8  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_9b  or2_a21oi_b1_10 0 0 or2_a21oi_b1_m9  or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
Xor2_a21oi_b1_10b or2_a21oi_b1_0  0 0 or2_a21oi_b1_m10 or2_a21oi_b1_vdd 0 sg13g2_a21oi_1
.ic v(or2_a21oi_b1_0)=0

* sg13g2_a21oi_1 into sg13g2_nor2b_1 (us_a211oi_1) through A2, A1=1 B1=0 C1=0
Va21oi_nor2b_a2 a21oi_nor2b_a2_vdd 0 {vdd}
Xa21oi_nor2b_a2_0a  a21oi_nor2b_a2_m0  high a21oi_nor2b_a2_0  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_1a  a21oi_nor2b_a2_m1  high a21oi_nor2b_a2_1  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_2a  a21oi_nor2b_a2_m2  high a21oi_nor2b_a2_2  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_3a  a21oi_nor2b_a2_m3  high a21oi_nor2b_a2_3  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_4a  a21oi_nor2b_a2_m4  high a21oi_nor2b_a2_4  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_5a  a21oi_nor2b_a2_m5  high a21oi_nor2b_a2_5  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_6a  a21oi_nor2b_a2_m6  high a21oi_nor2b_a2_6  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_7a  a21oi_nor2b_a2_m7  high a21oi_nor2b_a2_7  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_8a  a21oi_nor2b_a2_m8  high a21oi_nor2b_a2_8  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_9a  a21oi_nor2b_a2_m9  high a21oi_nor2b_a2_9  0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_10a a21oi_nor2b_a2_m10 high a21oi_nor2b_a2_10 0 a21oi_nor2b_a2_vdd 0 sg13g2_a21oi_1
Xa21oi_nor2b_a2_0b  a21oi_nor2b_a2_1  0 a21oi_nor2b_a2_m0  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_1b  a21oi_nor2b_a2_2  0 a21oi_nor2b_a2_m1  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_2b  a21oi_nor2b_a2_3  0 a21oi_nor2b_a2_m2  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_3b  a21oi_nor2b_a2_4  0 a21oi_nor2b_a2_m3  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_4b  a21oi_nor2b_a2_5  0 a21oi_nor2b_a2_m4  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_5b  a21oi_nor2b_a2_6  0 a21oi_nor2b_a2_m5  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_6b  a21oi_nor2b_a2_7  0 a21oi_nor2b_a2_m6  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_7b  a21oi_nor2b_a2_8  0 a21oi_nor2b_a2_m7  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_8b  a21oi_nor2b_a2_9  0 a21oi_nor2b_a2_m8  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_9b  a21oi_nor2b_a2_10 0 a21oi_nor2b_a2_m9  a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
Xa21oi_nor2b_a2_10b a21oi_nor2b_a2_0  0 a21oi_nor2b_a2_m10 a21oi_nor2b_a2_vdd 0 sg13g2_nor2b_1
.ic v(a21oi_nor2b_a2_0)=0

.control
set num_threads=1
save v(us_a1_0) i(vus_a1) v(us_a2_0) i(vus_a2) v(us_b1_0) i(vus_b1) v(us_c1_0) i(vus_c1) v(kit_a2_0) i(vkit_a2) v(or2_a21oi_b1_0) i(vor2_a21oi_b1) v(a21oi_nor2b_a2_0) i(va21oi_nor2b_a2)
tran 10p 26n 0 10p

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
meas tran us_c1_t3 when v(us_c1_0)=$&half rise=3
meas tran us_c1_t6 when v(us_c1_0)=$&half rise=6
meas tran us_c1_q integ i(vus_c1) from=$&us_c1_t3 to=$&us_c1_t6
let us_c1_mhz = 3/(us_c1_t6 - us_c1_t3)/1e6
let us_c1_fj = -supply*us_c1_q/66*1e15
meas tran kit_a2_t3 when v(kit_a2_0)=$&half rise=3
meas tran kit_a2_t6 when v(kit_a2_0)=$&half rise=6
meas tran kit_a2_q integ i(vkit_a2) from=$&kit_a2_t3 to=$&kit_a2_t6
let kit_a2_mhz = 3/(kit_a2_t6 - kit_a2_t3)/1e6
let kit_a2_fj = -supply*kit_a2_q/66*1e15
meas tran or2_a21oi_b1_t3 when v(or2_a21oi_b1_0)=$&half rise=3
meas tran or2_a21oi_b1_t6 when v(or2_a21oi_b1_0)=$&half rise=6
meas tran or2_a21oi_b1_q integ i(vor2_a21oi_b1) from=$&or2_a21oi_b1_t3 to=$&or2_a21oi_b1_t6
let or2_a21oi_b1_mhz = 3/(or2_a21oi_b1_t6 - or2_a21oi_b1_t3)/1e6
let or2_a21oi_b1_fj = -supply*or2_a21oi_b1_q/66*1e15
meas tran a21oi_nor2b_a2_t3 when v(a21oi_nor2b_a2_0)=$&half rise=3
meas tran a21oi_nor2b_a2_t6 when v(a21oi_nor2b_a2_0)=$&half rise=6
meas tran a21oi_nor2b_a2_q integ i(va21oi_nor2b_a2) from=$&a21oi_nor2b_a2_t3 to=$&a21oi_nor2b_a2_t6
let a21oi_nor2b_a2_mhz = 3/(a21oi_nor2b_a2_t6 - a21oi_nor2b_a2_t3)/1e6
let a21oi_nor2b_a2_fj = -supply*a21oi_nor2b_a2_q/66*1e15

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
if us_c1_mhz < us_mhz
  let us_mhz = us_c1_mhz
  let us_fj = us_c1_fj
end
let kit_mhz = kit_a2_mhz
let kit_fj = kit_a2_fj
let composed_mhz = or2_a21oi_b1_mhz
if a21oi_nor2b_a2_mhz > composed_mhz
  let composed_mhz = a21oi_nor2b_a2_mhz
end
let ratio = us_mhz/kit_mhz
let composed_ratio = us_mhz/composed_mhz

print us_a1_mhz
print us_a2_mhz
print us_b1_mhz
print us_c1_mhz
print kit_a2_mhz
print or2_a21oi_b1_mhz
print a21oi_nor2b_a2_mhz
print us_a1_fj
print us_a2_fj
print us_b1_fj
print us_c1_fj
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
