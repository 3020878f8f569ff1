* replica current against a sixteenth of m1's, same vg1 and vg2

* shared gates, m2's drain at vdd
vsup vdd 0 {vdd}
vvg1 vg1 0 0
vvg2 vg2 0 {0.98*vdd}
vd2 d2 0 {vdd}

* replica enabled, irep held at vdd - 0.3 V
ven en_n 0 0
virep irep 0 {vdd-0.3}
xrep irep vg1 vg2 en_n vdd 0 replica

* m1, 16 x 4 fingers of 2 um by 0.25 um
xm1_1 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_2 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_3 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_4 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_5 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_6 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_7 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_8 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_9 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_10 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_11 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_12 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_13 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_14 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_15 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1
xm1_16 d1 vg1 s1 0 sg13_lv_nmos w=8u l=0.25u ng=4 rfmode=1

* m1's source path at dc, ls (0.037 nh at 1.04 ohm per nh) with its strap to vss_ls,
* 0.055 ohm, a sixteenth of the replica's 0.87 ohm aim
rls s1 0 0.055

* m2, 16 x 4 fingers of 6.4 um by 0.13 um, gate at vg2 through l3 and r2 at dc
xm2_1 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_2 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_3 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_4 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_5 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_6 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_7 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_8 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_9 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_10 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_11 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_12 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_13 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_14 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_15 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1
xm2_16 d2 vg2 d1 0 sg13_lv_nmos w=25.6u l=0.13u ng=4 rfmode=1

.control
* vg1 for 8 ma in m1 from a sweep, then the operating point there
op
let vg1_top = v(vdd)
dc vvg1 0.2 $&vg1_top 2m
meas dc vg1_set find v(vg1) when i(vd2)=-8m
set vg1_value = $&vg1_set
alter vvg1 dc = $vg1_value
op

let i_m1 = -i(vd2)
let i_rep = -i(virep)
let ratio_error = 100*abs(16*i_rep/i_m1 - 1)
let i_m1_ma = 1e3*i_m1
let i_rep_ua = 1e6*i_rep

* figures only where m1 carries 8 ma within 1 %, since a failed search leaves vg1 at 0
if abs(i_m1 - 8m) < 80u
  echo "i_m1_ma = $&i_m1_ma"
  echo "i_replica_ua = $&i_rep_ua"
  echo "ratio_error_pct = $&ratio_error"
else
  echo "error: m1 carries $&i_m1_ma ma, the vg1 search found no 8 ma"
end
.endc
.end
