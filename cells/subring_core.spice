.include subring_inmirror.spice
.include subring_starve.spice
.include subring_pfilter.spice
.include subring_ring.spice
.include subring_trim.spice

.subckt subring_core iref en byp trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] out n1 n2 vbn vbp vddr vssr vdd vss
Xinmirror iref vbn en byp bypass_on bypass_off dummy_gate vdd vss subring_inmirror
Xstarve vbn vbpd sink vcn vcp en vdd vss subring_starve
Xtrim vbn vcn sink vbpd trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss subring_trim
Xpfilter vbpd vbp bypass_on bypass_off dummy_gate vdd vss subring_pfilter
Xring vbn vcn vbp vcp en n1 n2 out vddr vssr vdd vss subring_ring
.ends subring_core
