.include subring_core.spice
.include subring_buf.spice

.subckt subring iref en byp clk vdd vss
Xcore iref enq byp out n1 n2 vbn vbp vdd vss vdd vss subring_core
Xbuf out vbn vbp en clk enq vdd vss subring_buf

* ESTIMATED WIRE LOADS
* The routes between the core and the buffer are not drawn yet. Each is taken as half of a
* ring net's wiring in the extracted core (7.8 to 8.2 fF), about 50 um of metal 2 at the
* 0.08 fF/um that Magic extracts for an isolated 0.3 um track.
Cwire_out out vss 4f
Cwire_enq enq vss 4f
.ends subring
