name = "crossings"
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[corner]]
name = "ff_lowv"
process = "ff"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
hbt = "bcs"

[[spec]]
name = "s21_5g2"
figure = "sparam.s21_5g2_db"
min = 10
unit = "dB"
about = "S21 at 5.2 GHz after calibration"

[[spec]]
name = "nf_2g44"
figure = "noise.nf_2g44_db"
max = 5.0
unit = "dB"
about = "noise figure at 2.44 GHz"

[[spec]]
name = "drift_current"
figure = "drift.i_drift_pct"
stretch = true
unit = "%"
about = "largest change of M1's current"
