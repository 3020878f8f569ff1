* haltrim-lna block runs for the amplifier model
.options sparse
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/cells/haltrim_lna.spice
.include @ROOT@/cells/lna_core.spice

* static top level without cells.inc, whose schematics would replace the drawn blocks of the netlist
.param c5=0 c4=0 c3=0 c2=0 c1=0 c0=0 hf=0 en=1
.include @ROOT@/benches/include/static_top.inc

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
set sourcepath = ( $sourcepath @ROOT@/benches/include )
@STEPS@
.endc
.end
