.include subring_core.spice
.include subring_buf.spice

.subckt subring iref en byp clk vdd vss
Xcore iref enq byp out n1 n2 vbn vbp vdd vss vdd vss subring_core
Xbuf out vbn vbp en clk enq vdd vss subring_buf
.ends subring
