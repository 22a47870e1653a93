Transconductor saturation margins in the fast range at the slow corner and full swing
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice ss
.include ../spice/ota.spice
.param fast=1
.include $ROOT/benches/headroom.spice
