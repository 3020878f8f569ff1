* comparator trip point against the iref pin's current, bisection on the replica current
.include include/iref_sink.inc

.param ratio=1

vsup vdd 0 {vdd}

* cal_en, then one strobe edge through kit buffers
vcal cal_src 0 pwl(0 0 10n 0 11n {vdd})
rcal cal_src cal_in 1k
xbcal cal_en cal_in vdd 0 sg13g2_buf_1
vstb stb_src 0 pwl(0 0 200n 0 201n {vdd})
rstb stb_src stb_in 1k
xbstb strobe stb_in vdd 0 sg13g2_buf_1

* reference sink
vmiref iref sink_out 0
iiref 0 iref_in 500u
xsink sink_out iref_in 0 iref_sink

* replica stand-in, a set ratio of the pin's current at the sense level, with the replica's slope
vmrep irep rep_in 0
frep rep_in 0 vmiref {ratio}
rrep rep_in rep_level 78.5k ; replica at its calibration vg1 and vg2, irep at 0.75 vdd, tt (60.6k ss_cold, 77.1k ff_hot)
vrep rep_level 0 {0.75*vdd}

xdut irep iref cal_en strobe cmp vdd 0 comparator
xload cmp_buf cmp vdd 0 sg13g2_buf_1

.control
save v(cmp) v(vdd)
set low = 0.97
set high = 1.03
set failed = 0

* the search lives in variables, because vectors go with each plot
let step = 0
set step = 0
while $step < 13
  if $step eq 0
    set trial = $low
  end
  if $step eq 1
    set trial = $high
  end
  if $step gt 1
    let mid = ($low + $high)/2
    set trial = $&mid
  end
  alterparam ratio = $trial
  reset
  tran 0.2n 240n
  let t_last = time[length(time)-1]
  set decision = -1
  set current_ratio = 0
  if t_last ge 239e-9
    meas tran c_end FIND v(cmp) AT=235n
    meas tran vdd_end FIND v(vdd) AT=235n
    meas tran i_rep FIND i(vmrep) AT=199n
    meas tran i_pin FIND i(vmiref) AT=199n
    let decision = c_end gt 0.5*vdd_end
    set decision = $&decision
    let current_ratio = i_rep/i_pin
    set current_ratio = $&current_ratio
  end
  if $decision lt 0
    set failed = 1
  end
  if $step eq 0
    set decision_low = $decision
    set current_low = $current_ratio
  end
  if $step eq 1
    set decision_high = $decision
    set current_high = $current_ratio
  end
  if $step gt 1
    if $decision eq $decision_high
      set high = $trial
      set current_high = $current_ratio
    else
      set low = $trial
      set current_low = $current_ratio
    end
  end
  destroy all
  let step = $step + 1
  set step = $&step
end

* a replica below the pin's current keeps the bit, so cmp must be low there and high above
let bracketed = ($decision_low eq 0) and ($decision_high eq 1)
* the trip is read from the replica side's own current, since the slope moves it off the set ratio
let offset = (($current_low + $current_high)/2 - 1)*100
echo bracketed = $&bracketed
echo search_failed = $failed
echo offset_pct = $&offset
.endc
.end
