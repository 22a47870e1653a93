Transconductor cell in the slow range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ota.spice
.param fast=0
.include $ROOT/benches/cell.spice
