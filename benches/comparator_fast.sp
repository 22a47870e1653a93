fultune comparator, 80 kHz range: trip point against Vth with the 2 us integration, and the chop error
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/replica.spice

* RANGE
* fast = 1 selects the 80 kHz range
.param fast=1

.include $ROOT/benches/comparator.spice
