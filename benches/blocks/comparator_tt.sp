comparator block testbench at tt, 1.2 V, 27 C

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/comparator.spice

.param supply=1.2
.param iref_nom=500u
* 3.5 mV across the 504 ohm sensing load
.param lsb=6.94u
.temp 27
.options method=gear reltol=1e-4

* supplies
vsup vdd 0 {supply}
vmeas vdd vdd_cmp 0

* control inputs through kit buffers
vcal cal_src 0 pwl(0 0 100n 0 101n {supply} 1800n {supply} 1801n 0)
rcal cal_src cal_in 1k
xbcal cal_en cal_in vdd 0 sg13g2_buf_1
vstb stb_src 0 pulse(0 {supply} 300n 1n 1n 99n 300n 5)
rstb stb_src stb_in 1k
xbstb strobe stb_in vdd 0 sg13g2_buf_1

* replica stand-in, the pin current plus or minus one lsb on alternate strobes, off with cal_en
vrep_on rep_on 0 pwl(0 0 100n 0 101n 1 1800n 1 1801n 0)
vrep_sign rep_sign 0 pwl(0 1 450n 1 451n -1 750n -1 751n 1 1050n 1 1051n -1 1350n -1 1351n 1)
brep irep 0 i=v(rep_on)*({iref_nom}*v(vdd)/{supply}+v(iref)/1meg+{lsb}*v(rep_sign))

* reference sink, follows vdd
biref iref 0 i={iref_nom}*v(vdd)/{supply}
rsink iref 0 1meg

xdut irep iref cal_en strobe cmp vdd_cmp 0 comparator
xload cmp_buf cmp vdd 0 sg13g2_buf_1

.control
save v(vdd) v(cal_en) v(strobe) v(cmp) v(iref) v(irep) v(xdut.nref) v(xdut.shunt_on) v(xdut.series_off) i(vmeas) @n.xdut.xsh.nsg13_lv_nmos[ids]
tran 0.1n 2600n

* every figure starts at a failing value, because a measure that fails keeps it
let t_last = time[length(time)-1]
let run_complete = t_last ge 2599e-9
echo run_complete = $&run_complete
let vdd_level = -1
meas tran vdd_level FIND v(vdd) AT=50n
let half = vdd_level/2

* cmp at the end of each strobe and 50 ns later
compose sign values 1 0 1 0 1
let plus_decision = 1
let minus_decision = 0
let held = 1
let k = 0
let t_end = 398e-9
while k < 5
  let c_end = -1
  let c_hold = -1
  meas tran c_end FIND v(cmp) AT=$&t_end
  let t_hold = t_end + 50e-9
  meas tran c_hold FIND v(cmp) AT=$&t_hold
  let decision = c_end gt half
  if (run_complete eq 0) or (c_end lt 0) or (c_hold lt 0)
    let decision = -1
  end
  if (c_hold gt half) ne decision
    let held = 0
  end
  if sign[k] gt 0
    if decision lt plus_decision
      let plus_decision = decision
    end
  else
    if minus_decision eq 0
      let minus_decision = decision
    end
  end
  let k = k + 1
  let t_end = t_end + 300e-9
end
echo decision_plus = $&plus_decision
echo decision_minus = $&minus_decision
echo held_after_strobe = $&held

let input_difference = v(xdut.nref) - v(irep)
let diff_plus = 0
let diff_minus = 0
meas tran diff_plus FIND input_difference AT=398n
meas tran diff_minus FIND input_difference AT=698n
let diff_plus_mv = diff_plus*1000
let diff_minus_mv = diff_minus*1000
echo input_difference_plus_mv = $&diff_plus_mv
echo input_difference_minus_mv = $&diff_minus_mv

* strobes 2 and 3 flip cmp each way
let delay_fall = -1
let delay_rise = -1
meas tran delay_fall TRIG v(strobe) VAL=$&half RISE=1 TD=550n TARG v(cmp) VAL=$&half FALL=1 TD=550n
meas tran delay_rise TRIG v(strobe) VAL=$&half RISE=1 TD=850n TARG v(cmp) VAL=$&half RISE=1 TD=850n
let delay_fall_ns = delay_fall*1e9
let delay_rise_ns = delay_rise*1e9
echo strobe_to_cmp_fall_ns = $&delay_fall_ns
echo strobe_to_cmp_rise_ns = $&delay_rise_ns

* the shunt must close before the series switch opens
let t_shunt = 1
let t_series = 0
meas tran t_shunt WHEN v(xdut.shunt_on)=$&half RISE=1 TD=1790n
meas tran t_series WHEN v(xdut.series_off)=$&half RISE=1 TD=1790n
let lead_ns = (t_series - t_shunt)*1e9
echo shunt_lead_ns = $&lead_ns

let iref_min = -999
let iref_on = -999
let idle = 1
let cal_current = 1
let shunt_leak = 1
meas tran iref_min MIN v(iref) FROM=1800n TO=2600n
meas tran iref_on AVG v(iref) FROM=1000n TO=1100n
meas tran idle AVG i(vmeas) FROM=2300n TO=2600n
meas tran cal_current AVG i(vmeas) FROM=1000n TO=1100n
meas tran shunt_leak AVG @n.xdut.xsh.nsg13_lv_nmos[ids] FROM=1000n TO=1100n

* window measures past the end of a short run read 0 instead of failing
if run_complete eq 0
  let iref_min = -999
  let iref_on = -999
  let idle = 1
  let cal_current = 1
  let shunt_leak = 1
end
echo iref_min_after_off_v = $&iref_min
echo iref_pin_cal_v = $&iref_on
let idle_ua = idle*1e6
echo idle_current_ua = $&idle_ua
let cal_ua = cal_current*1e6
echo calibration_current_ua = $&cal_ua
let shunt_leak_ua = shunt_leak*1e6
echo shunt_leak_ua = $&shunt_leak_ua
.endc

.end
