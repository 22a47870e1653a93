Transconductor cell in the fast range
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ota.spice
.param fast=1
.include $ROOT/benches/cell.spice
