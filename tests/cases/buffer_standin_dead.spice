.subckt subring_buf in vbn vbp en clk enq vdd vss

* OUTPUTS
* clk is held low and the cell draws no supply current.
Bclk clk vss V = 0
Benq enq vss V = v(vdd, vss)

.ends
