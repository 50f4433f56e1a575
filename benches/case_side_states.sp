us_oa211oi_1 falling delay against side input states
* ----------------------------------------------------------------------
* case_side_states.sp  Falling delay of us_oa211oi_1 by side state
* ----------------------------------------------------------------------

.include build/extracted/us_oa211oi_1.spice
.lib cornerMOSlv.lib mos_tt

.param vsupply = 1.2
.param cload   = 10f
.temp 25

* supplies and side levels
Vdd   vdd  0  {vsupply}
Vss   vss  0  0
Vhigh high 0  {vsupply}
Vlow  low  0  0

* switching input, 100 ps ramp from 1 ns
Vin   in   0  pwl(0 0  1n 0  1.1n {vsupply})

* ======================================================================
* Arc A rising to Y falling, D = 0, side state (B, C)
* ======================================================================

Xa10  ya10  in   high low  low  vdd vss us_oa211oi_1
Xa01  ya01  in   low  high low  vdd vss us_oa211oi_1
Xa11  ya11  in   high high low  vdd vss us_oa211oi_1
Ca10  ya10  0    {cload}
Ca01  ya01  0    {cload}
Ca11  ya11  0    {cload}

* ======================================================================
* Arc D rising to Y falling, side state (A, B, C) with Y high
* ======================================================================

Xd000 yd000 low  low  low  in   vdd vss us_oa211oi_1
Xd001 yd001 low  low  high in   vdd vss us_oa211oi_1
Xd010 yd010 low  high low  in   vdd vss us_oa211oi_1
Xd011 yd011 low  high high in   vdd vss us_oa211oi_1
Xd100 yd100 high low  low  in   vdd vss us_oa211oi_1
Cd000 yd000 0    {cload}
Cd001 yd001 0    {cload}
Cd010 yd010 0    {cload}
Cd011 yd011 0    {cload}
Cd100 yd100 0    {cload}

.control
set num_threads=1
tran 0.1p 3n 0 0.5p

* tpHL from 50 % of the input to 50 % of Y
meas tran tphl_a_b1c0     trig v(in) val=0.6 rise=1 targ v(ya10)  val=0.6 fall=1
meas tran tphl_a_b0c1     trig v(in) val=0.6 rise=1 targ v(ya01)  val=0.6 fall=1
meas tran tphl_a_b1c1     trig v(in) val=0.6 rise=1 targ v(ya11)  val=0.6 fall=1
meas tran tphl_d_a0b0c0   trig v(in) val=0.6 rise=1 targ v(yd000) val=0.6 fall=1
meas tran tphl_d_a0b0c1   trig v(in) val=0.6 rise=1 targ v(yd001) val=0.6 fall=1
meas tran tphl_d_a0b1c0   trig v(in) val=0.6 rise=1 targ v(yd010) val=0.6 fall=1
meas tran tphl_d_a0b1c1   trig v(in) val=0.6 rise=1 targ v(yd011) val=0.6 fall=1
meas tran tphl_d_a1b0c0   trig v(in) val=0.6 rise=1 targ v(yd100) val=0.6 fall=1

* spread, slowest over fastest
let arc_a = vector(3)
let arc_a[0] = tphl_a_b1c0
let arc_a[1] = tphl_a_b0c1
let arc_a[2] = tphl_a_b1c1
let arc_d = vector(5)
let arc_d[0] = tphl_d_a0b0c0
let arc_d[1] = tphl_d_a0b0c1
let arc_d[2] = tphl_d_a0b1c0
let arc_d[3] = tphl_d_a0b1c1
let arc_d[4] = tphl_d_a1b0c0
let spread_a = vecmax(arc_a)/vecmin(arc_a)
let spread_d = vecmax(arc_d)/vecmin(arc_d)
print spread_a
print spread_d
.endc

.end
