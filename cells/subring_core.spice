.include subring_inmirror.spice
.include subring_starve.spice
.include subring_pfilter.spice
.include subring_ring.spice

.subckt subring_core iref en byp out n1 n2 vbn vbp vddr vssr vdd vss
Xinmirror iref vbn en byp bypass_on bypass_off dummy_gate vdd vss subring_inmirror
Xstarve vbn vbpd vcn vcp en vdd vss subring_starve
Xpfilter vbpd vbp bypass_on bypass_off dummy_gate vdd vss subring_pfilter
Xring vbn vcn vbp vcp en n1 n2 out vddr vssr vdd vss subring_ring
.ends subring_core
