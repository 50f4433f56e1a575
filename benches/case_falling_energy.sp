us_oa211oi_1 supply energy on both output edges
* ----------------------------------------------------------------------
* case_falling_energy.sp  Supply energy of us_oa211oi_1 per D edge
* ----------------------------------------------------------------------

.include build/extracted/us_oa211oi_1.spice
.lib cornerMOSlv.lib mos_tt

.param vsupply = 1.2
.param cload   = 300f
.temp 25
.option reltol=1e-4
.csparam supply = {vsupply}
.csparam cv2    = {cload*vsupply*vsupply}

* supplies and tied inputs
Vdd   vdd  0  {vsupply}
Vss   vss  0  0
Vlow  low  0  0

* D rises at 2 ns (Y falls) and falls at 22 ns (Y rises), 100 ps ramps
Vd    d    0  pwl(0 0  2n 0  2.1n {vsupply}  22n {vsupply}  22.1n 0)

Xdut  y low low low d vdd vss us_oa211oi_1
Cload y    0  {cload}

.control
set num_threads=1
tran 1p 44n 0 2p

* supply power
let psupply = -supply*i(vdd)

* leakage in each static state
meas tran pleak_low     avg   psupply from=14n to=21n
meas tran pleak_high    avg   psupply from=34n to=43n

* edge windows of 10 ns from the start of each input ramp
meas tran esupply_fall  integ psupply from=2n  to=12n
meas tran esupply_rise  integ psupply from=22n to=32n
meas tran esupply_cycle integ psupply from=2n  to=32n
meas tran vy_fall_end   find  v(y)    at=12n
meas tran vy_rise_end   find  v(y)    at=32n

* leakage removed
let efall  = esupply_fall  - pleak_low*10n
let erise  = esupply_rise  - pleak_high*10n
let ecycle = esupply_cycle - pleak_low*20n - pleak_high*10n

* internal energy, CV2 taken off both edges or the rising edge only
let eint_rise_both = erise - cv2
let eint_fall_both = efall - cv2
let eint_rise_only = erise - cv2
let eint_fall_only = efall
let sum_both       = eint_rise_both + eint_fall_both + cv2
let sum_only       = eint_rise_only + eint_fall_only + cv2

print efall
print erise
print ecycle
print cv2
print eint_rise_both
print eint_fall_both
print sum_both
print eint_rise_only
print eint_fall_only
print sum_only
.endc

.end
