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
set failed = 0
set decision = -1

* the search state lives in variables, because vectors die with each plot
* a run that stops short is repeated once with trapezoidal integration
let step = 0
set step = 0
while $step < 14
  if $step eq 0
    set delta = $low
  end
  if $step eq 1
    set delta = $high
  end
  if $step gt 1
    let mid = ($low + $high)/2
    set delta = $&mid
  end
  alterparam delta = $delta
  let attempt = 0
  set attempt = 0
  set decision = -1
  while $attempt < 2
    reset
    if $attempt eq 1
      option method=trap
    end
    tran 0.2n 240n
    let t_last = time[length(time)-1]
    if t_last ge 239e-9
      meas tran c_end FIND v(cmp) AT=235n
      let decision = c_end gt $half
      set decision = $&decision
      break
    end
    let attempt = $attempt + 1
    set attempt = $&attempt
  end
  option method=gear
  if $decision lt 0
    set failed = 1
  end
  if $step eq 0
    set decision_low = $decision
  end
  if $step eq 1
    set decision_high = $decision
  end
  if $step gt 1
    if $decision gt 0
      set high = $delta
    else
      set low = $delta
    end
  end
  let step = $step + 1
  set step = $&step
end

let bracketed = ($decision_low eq 0) and ($decision_high eq 1)
echo trip_bracketed = $&bracketed
echo trip_search_failed = $failed

let trip = ($low + $high)/2
set trip = $&trip
alterparam delta = $trip
reset
tran 0.2n 240n
let input_difference = v(xdut.nref) - v(irep)
let trip_diff = 1
meas tran trip_diff FIND input_difference AT=195n
let trip_ua = $trip*1e6
let trip_pct = $trip/500e-6*100
let trip_mv = trip_diff*1000
echo trip_current_ua = $&trip_ua
echo trip_current_pct = $&trip_pct
echo trip_input_mv = $&trip_mv
.endc

.end
