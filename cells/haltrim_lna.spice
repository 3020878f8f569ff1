* haltrim-lna top level
.subckt haltrim_lna vdd_rf vdd vss vss_ls rfin rfout iref code5 code4 code3 code2 code1 code0 half cal_en strobe bypass cmp

* logic inputs
xbc5 c5 code5 vdd vss sg13g2_buf_1
xbc4 c4 code4 vdd vss sg13g2_buf_1
xbc3 c3 code3 vdd vss sg13g2_buf_1
xbc2 c2 code2 vdd vss sg13g2_buf_1
xbc1 c1 code1 vdd vss sg13g2_buf_1
xbc0 c0 code0 vdd vss sg13g2_buf_1
xbh h half vdd vss sg13g2_buf_1
xbe en cal_en vdd vss sg13g2_buf_1
xbb bp bypass vdd vss sg13g2_buf_1

* dac switches and rb's bypass are pmos, so they take the complements
xib5 b5_n c5 vdd vss sg13g2_inv_1
xib4 b4_n c4 vdd vss sg13g2_inv_1
xib3 b3_n c3 vdd vss sg13g2_inv_1
xib2 b2_n c2 vdd vss sg13g2_inv_1
xib1 b1_n c1 vdd vss sg13g2_inv_1
xib0 b0_n c0 vdd vss sg13g2_inv_1
xibh half_n h vdd vss sg13g2_inv_1
xien en_n en vdd vss sg13g2_inv_1
xibp bypass_n bp vdd vss sg13g2_inv_1

* latch strobe only while calibrating
xnst strobe_n strobe en vdd vss sg13g2_nand2_1
xist strobe_g strobe_n vdd vss sg13g2_inv_1

* blocks
xcore rfin rfout vg1 vg2 vdd_rf vss vss_ls lna_core
xcb vg2 vdd vss cascode_bias
xdac vg1 iref b5_n b4_n b3_n b2_n b1_n b0_n half_n bypass_n vdd vss bias_dac
xrep irep vg1 vg2 en_n vdd vss replica
xcmp irep iref en strobe_g cmp_int vdd vss comparator

* comparator decision out
xbcmp cmp cmp_int vdd vss sg13g2_buf_1

* vdd decoupling for the dac and the logic cells, half of it damped against the feed
xcvdd vdd vss cap_cmim w=115.5u l=115.5u ; 20 pF
xcvdamp vdd nvdamp cap_cmim w=115.5u l=115.5u ; 20 pF
xrvdamp nvdamp vss vss rppd w=20u l=0.5u b=0 ; 10 ohm
.ends haltrim_lna
