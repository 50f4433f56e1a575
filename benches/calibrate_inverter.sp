sg13g2_inv_1 step-input delays over load for the Elmore fit
* ----------------------------------------------------------------------
* calibrate_inverter.sp  Extracted kit inverter against its load
* ----------------------------------------------------------------------

.include build/extracted/sg13g2_inv_1.spice

* corner lines, rewritten for each corner by usefulgatesynth/calibrate.py
.lib cornerMOSlv.lib mos_tt
.temp 25
.param vsupply = 1.2

.csparam vsupply = {vsupply}

* supplies
Vdd    vdd   0    {vsupply}
Vss    vss   0    0

* step input: rises at 0.2 ns and falls at 1.2 ns, 1 ps edges
Vin    in    0    pwl(0 0  0.2n 0  0.201n {vsupply}  1.2n {vsupply}  1.201n 0)

* the 10 fF copy takes its input through a sensing source
Vsense in    a10  0

* ======================================================================
* One inverter for each load (fF)
* ======================================================================

X0     y0    in   vdd vss sg13g2_inv_1
X5     y5    in   vdd vss sg13g2_inv_1
X10    y10   a10  vdd vss sg13g2_inv_1
X15    y15   in   vdd vss sg13g2_inv_1
X20    y20   in   vdd vss sg13g2_inv_1
C5     y5    0    5f
C10    y10   0    10f
C15    y15   0    15f
C20    y20   0    20f

.control
set num_threads=1
set norefvalue
tran 0.5p 2.2n 0 0.5p
let half = vsupply/2

* delays from 50 % of the input to 50 % of Y; the name carries the load
meas tran tphl_c0   trig v(in) val=$&half rise=1 targ v(y0)  val=$&half fall=1
meas tran tplh_c0   trig v(in) val=$&half fall=1 targ v(y0)  val=$&half rise=1
meas tran tphl_c5   trig v(in) val=$&half rise=1 targ v(y5)  val=$&half fall=1
meas tran tplh_c5   trig v(in) val=$&half fall=1 targ v(y5)  val=$&half rise=1
meas tran tphl_c10  trig v(in) val=$&half rise=1 targ v(y10) val=$&half fall=1
meas tran tplh_c10  trig v(in) val=$&half fall=1 targ v(y10) val=$&half rise=1
meas tran tphl_c15  trig v(in) val=$&half rise=1 targ v(y15) val=$&half fall=1
meas tran tplh_c15  trig v(in) val=$&half fall=1 targ v(y15) val=$&half rise=1
meas tran tphl_c20  trig v(in) val=$&half rise=1 targ v(y20) val=$&half fall=1
meas tran tplh_c20  trig v(in) val=$&half fall=1 targ v(y20) val=$&half rise=1

* input charge of the 10 fF copy on each edge
meas tran qin_rise  integ i(vsense) from=0.1n to=1.1n
meas tran qin_fall  integ i(vsense) from=1.1n to=2.1n
.endc

.end
