comparator trip point with mismatch at tt, bisection on the replica current

.lib cornerMOSlv.lib mos_tt_mismatch
.lib cornerRES.lib res_typ_mismatch
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/comparator.spice
.option seed=1

.param supply=1.2
.param iref_nom=500u
.param delta=0
.temp 27
.options method=gear reltol=1e-4

vsup vdd 0 {supply}

vcal cal_src 0 pwl(0 0 10n 0 11n {supply})
rcal cal_src cal_in 1k
xbcal cal_en cal_in vdd 0 sg13g2_buf_1
vstb stb_src 0 pwl(0 0 200n 0 201n {supply})
rstb stb_src stb_in 1k
xbstb strobe stb_in vdd 0 sg13g2_buf_1

* replica stand-in, the pin current plus delta
brep irep 0 i={iref_nom}*v(vdd)/{supply}+v(iref)/1meg+{delta}
biref iref 0 i={iref_nom}*v(vdd)/{supply}
rsink iref 0 1meg

xdut irep iref cal_en strobe cmp vdd 0 comparator
xload cmp_buf cmp vdd 0 sg13g2_buf_1

.control
save v(cmp) v(irep) v(xdut.nref)
set half = 0.6
set low = -20e-6
set high = 20e-6

* both ends of the range must decide opposite ways
alterparam delta = $low
reset
tran 0.2n 240n
meas tran c_low FIND v(cmp) AT=235n
let low_is_zero = c_low lt $half
set low_is_zero = $&low_is_zero
alterparam delta = $high
reset
tran 0.2n 240n
meas tran c_high FIND v(cmp) AT=235n
let bracket_ok = $low_is_zero and (c_high gt $half)
echo trip_bracketed = $&bracket_ok

* vectors die with each plot, so the search state lives in variables
let k = 0
set k = 0
while $k < 12
  let mid = ($low + $high)/2
  set mid = $&mid
  alterparam delta = $mid
  reset
  tran 0.2n 240n
  meas tran c_mid FIND v(cmp) AT=235n
  if c_mid gt $half
    set high = $mid
  else
    set low = $mid
  end
  let k = $k + 1
  set k = $&k
end

let trip = ($low + $high)/2
set trip = $&trip
alterparam delta = $trip
reset
tran 0.2n 240n
let input_difference = v(xdut.nref) - v(irep)
meas tran trip_diff FIND input_difference AT=195n
let trip_ua = $trip*1e6
let trip_pct = $trip/500e-6*100
let trip_mv = trip_diff*1000
echo trip_current_ua = $&trip_ua
echo trip_current_pct = $&trip_pct
echo trip_input_mv = $&trip_mv
.endc

.end
