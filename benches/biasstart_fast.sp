fultune biasstart in the fast range: reference start-up after enable and after a supply ramp
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/fultune.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/replica.spice
.param fast=1
.include $ROOT/benches/biasstart.spice
