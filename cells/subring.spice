.include subring_core.spice
.include subring_buf.spice

.subckt subring iref en byp trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] clk vdd vss
Xcore iref enq byp trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] out n1 n2 vbn vbp vdd vss vdd vss subring_core
Xbuf out vbn vbp en clk enq vdd vss subring_buf
.ends subring
