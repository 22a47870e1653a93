fultune comparator: trip point against Vth at two time-step limits, and the replica node's fixed capacitance
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/replica.spice

* RANGE
* fast = 1 selects the 80 kHz range
.param fast=0

.include $ROOT/benches/comparator.spice
