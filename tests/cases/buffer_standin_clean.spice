.subckt subring_buf in vbn vbp en clk enq vdd vss

* SUPPLY CURRENT
Isupply vdd vss 0.5u

* CLOCK
* Mid-level crossings at a quarter period and 25 ns later (40 % duty), 10-90 % rise of 0.8 ns.
Vphase phase vss PULSE(0 1 {period/4 - 0.5n} 1n 3n 23n {period})

* ENABLE LATCH
* The latch is transparent only while the clock is low, so the gate never cuts a pulse.
Bwant want vss V = min(max(v(en, vss)/v(vdd, vss), 0), 1)
Bidle idle vss V = 1 - v(phase, vss)
Slatch want latch idle vss transparent
Clatch latch vss 1p
.model transparent sw vt=0.5 vh=0 ron=1 roff=1e12

* OUTPUTS
Bclk clk vss V = v(vdd, vss)*v(phase, vss)*v(latch, vss)
Benq enq vss V = v(vdd, vss)*v(latch, vss)

.ends
