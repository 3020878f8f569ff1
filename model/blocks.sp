* haltrim-lna block runs for the amplifier model
* the static top level of benches/include/static_dut.inc, which is not included because its
* cells.inc would replace the drawn blocks of the signoff netlist with their schematics
.options sparse
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/cells/haltrim_lna.spice
.include @ROOT@/cells/lna_core.spice
.include @ROOT@/benches/include/iref_sink.inc

* supplies
vddrf vdd_rf 0 {vdd}
vdd vdd 0 {vdd}

* logic levels as fractions of vdd through 1 kohm, set by alter so that no step needs a reset
ec5 s5 0 vdd 0 0
ec4 s4 0 vdd 0 0
ec3 s3 0 vdd 0 0
ec2 s2 0 vdd 0 0
ec1 s1 0 vdd 0 0
ec0 s0 0 vdd 0 0
ehf shf 0 vdd 0 0
een sen 0 vdd 0 1
rc5 s5 code5 1k
rc4 s4 code4 1k
rc3 s3 code3 1k
rc2 s2 code2 1k
rc1 s1 code1 1k
rc0 s0 code0 1k
rhf shf half 1k
ren sen cal_en 1k
rst strobe 0 1k

* reference sink, 500 ua through the mirror
vmiref iref sink_out 0
iiref 0 iref_in 500u
xsink sink_out iref_in 0 iref_sink

xtop vdd_rf vdd 0 rfin rfout iref code5 code4 code3 code2 code1 code0 half cal_en strobe cmp haltrim_lna
xbcmp cmp_load cmp vdd 0 sg13g2_buf_1

* pads, source and load, with the source and load noiseless
* the source noise is added at 290 k in the reduction
cpadi rfin 0 80f
cpado rfout 0 80f
vsrc src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
rload rfout 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
@STEPS@
.endc
.end
