* haltrim-lna amplifier model, one instance a code and band, 50 ohm source and load
.options sparse
.model lna haltrim_lna

@INSTANCES@

.control
set wr_singlescale
set wr_vecnames
@STEPS@
.endc
.end
