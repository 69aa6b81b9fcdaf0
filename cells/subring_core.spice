.include subring_inmirror.spice
.include subring_starve.spice
.include subring_ring.spice

.subckt subring_core iref en byp out n1 n2 vbn vbp vddr vssr vdd vss
Xinmirror iref vbn en byp vdd vss subring_inmirror
Xstarve vbn vbp vcn vcp en vdd vss subring_starve
Xring vbn vcn vbp vcp en n1 n2 out vddr vssr vdd vss subring_ring
.ends subring_core
