* the top level with its logic held by dc sources, set by the parameters c5 to c0, hf and en,
* and rb's bypass held open by vbp, which a bench may alter

* supplies through the application circuit
vddrf vdd_rf_source 0 {vdd}
vdd vdd_source 0 {vdd}
.include application.inc

* logic levels through 1 kohm
vc5 s5 0 {vdd*c5}
vc4 s4 0 {vdd*c4}
vc3 s3 0 {vdd*c3}
vc2 s2 0 {vdd*c2}
vc1 s1 0 {vdd*c1}
vc0 s0 0 {vdd*c0}
vhf shf 0 {vdd*hf}
ven sen 0 {vdd*en}
vbp sbp 0 0
rc5 s5 code5 1k
rc4 s4 code4 1k
rc3 s3 code3 1k
rc2 s2 code2 1k
rc1 s1 code1 1k
rc0 s0 code0 1k
rhf shf half 1k
ren sen cal_en 1k
rbp sbp bypass 1k
rst strobe 0 1k

* reference sink, 500 ua through the mirror
.include iref_sink.inc
vmiref iref sink_out 0
iiref 0 iref_in 500u
xsink sink_out iref_in 0 iref_sink

xtop vdd_rf vdd vss vss_ls rfin rfout iref code5 code4 code3 code2 code1 code0 half cal_en strobe bypass cmp haltrim_lna
xbcmp cmp_load cmp vdd 0 sg13g2_buf_1
