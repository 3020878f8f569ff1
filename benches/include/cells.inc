* the top level and its blocks
.include ../../cells/haltrim_lna.spice
.include ../../cells/lna_core.spice
.include ../../cells/coil.spice
.include ../../cells/cascode_bias.spice
.include ../../cells/bias_dac.spice
.include ../../cells/replica.spice
.include ../../cells/comparator.spice
