* haltrim-lna around lna_core's tunable networks, for haltrim.tune
.include @HEADER@
.include @NETLIST@
.include @STDCELLS@
.include @ROOT@/cells/haltrim_lna.spice
.include @CORE@

* static top level without cells.inc, whose schematics would replace the drawn blocks of the netlist
.param @CODE@
.include @ROOT@/benches/include/static_top.inc

* pads, as in the sparam bench; the ports are inside the core
cpadi rfin 0 80f
cpado rfout 0 80f

@TESTS@

.control
set wr_singlescale
set wr_vecnames
set sourcepath = ( $sourcepath @ROOT@/benches/include )
@STEPS@
.endc
.end
