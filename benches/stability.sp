fultune stability: common-mode loops of the ladder nodes and the tuning loop
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/replica.spice
.param fast=0
.include $ROOT/benches/stability.spice
