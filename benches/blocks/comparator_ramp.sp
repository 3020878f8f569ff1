comparator iref pin while vdd ramps from 0, cal_en low and cal_en high, tt

.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.include sg13g2_stdcell.spice
.include ../../cells/comparator.spice

.param supply=1.2
.param iref_nom=500u
.temp 27
.options method=gear reltol=1e-4

vsup vdd 0 pwl(0 0 20u {supply})

* cal_en held low
xbcal_low cal_low 0 vdd 0 sg13g2_buf_1
xbstb_low stb_low 0 vdd 0 sg13g2_buf_1
biref_low pin_low 0 i={iref_nom}*v(vdd)/{supply}
rsink_low pin_low 0 1meg
xlow rep_low pin_low cal_low stb_low cmp_low vdd 0 comparator

* cal_en held high, replica on as during reset
xbcal_high cal_high vdd vdd 0 sg13g2_buf_1
xbstb_high stb_high 0 vdd 0 sg13g2_buf_1
biref_high pin_high 0 i={iref_nom}*v(vdd)/{supply}
rsink_high pin_high 0 1meg
brep_high rep_high 0 i={iref_nom}*v(vdd)/{supply}
xhigh rep_high pin_high cal_high stb_high cmp_high vdd 0 comparator

.control
save v(vdd) v(pin_low) v(pin_high)
tran 10n 25u

* every figure starts at a failing value, because a measure that fails keeps it
let t_last = time[length(time)-1]
let run_complete = t_last ge 24.99e-6
echo run_complete = $&run_complete

let low_min = -999
let high_min = -999
let low_min_at = 0
let high_min_at = 0
meas tran low_min MIN v(pin_low) FROM=0 TO=25u
meas tran low_min_at MIN_AT v(pin_low) FROM=0 TO=25u
meas tran high_min MIN v(pin_high) FROM=0 TO=25u
meas tran high_min_at MIN_AT v(pin_high) FROM=0 TO=25u
let vdd_at_low_min = -1
let vdd_at_high_min = -1
meas tran vdd_at_low_min FIND v(vdd) AT=low_min_at
meas tran vdd_at_high_min FIND v(vdd) AT=high_min_at

* supply above which the pin stays above -0.1 V
let t_low_held = 25e-6
let t_high_held = 25e-6
meas tran t_low_held WHEN v(pin_low)=-0.1 RISE=LAST
meas tran t_high_held WHEN v(pin_high)=-0.1 RISE=LAST
let vdd_low_held = 99
let vdd_high_held = 99
meas tran vdd_low_held FIND v(vdd) AT=t_low_held
meas tran vdd_high_held FIND v(vdd) AT=t_high_held

let low_end = -999
let high_end = -999
meas tran low_end FIND v(pin_low) AT=25u
meas tran high_end FIND v(pin_high) AT=25u

if run_complete eq 0
  let low_min = -999
  let high_min = -999
end
echo iref_min_ramp_cal_low_v = $&low_min
echo iref_min_ramp_cal_high_v = $&high_min
echo vdd_at_min_cal_low_v = $&vdd_at_low_min
echo vdd_at_min_cal_high_v = $&vdd_at_high_min
echo vdd_pin_held_cal_low_v = $&vdd_low_held
echo vdd_pin_held_cal_high_v = $&vdd_high_held
echo iref_end_cal_low_v = $&low_end
echo iref_end_cal_high_v = $&high_end
.endc

.end
