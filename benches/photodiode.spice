* Monitor photodiode for the benches: photocurrent and its 5 pF junction
* The photocurrent is 1 uA for each volt on level, so a source of 50 on level is full scale.
* The junction is a linear 5 pF, as the plan takes it, because the kit's pw2nd junction
* diode of that size stops ngspice's transient with a too-small time step when the ipd
* clamp releases.
.subckt photodiode anode cathode level
gph cathode anode level 0 1u
cj anode cathode 5p
.ends photodiode
