.subckt subring_buf in vbn vbp en clk enq vdd vss

* SUPPLY CURRENT
Isupply vdd vss 0.5u

* CLOCK
* Mid-level crossings at a quarter period and 25 ns later (40 % duty), 10-90 % rise of 0.8 ns.
Vphase phase vss PULSE(0 1 {period/4 - 0.5n} 1n 3n 23n {period})

* DISARM
* Drops to 0 while en is low for the eighth time, so the clock stays off after en returns.
Varm arm vss PULSE(1 0 {first + 7*spacing + 100n} 1n 1n 1 2)

* ENABLE LATCH
* The latch is transparent only while the clock is low, so the gate never cuts a pulse.
Bwant want vss V = min(max(v(en, vss)/v(vdd, vss), 0), 1)*v(arm, vss)
Bidle idle vss V = 1 - v(phase, vss)
Slatch want latch idle vss transparent
Clatch latch vss 1p
.model transparent sw vt=0.5 vh=0 ron=1 roff=1e12

* OUTPUTS
Bclk clk vss V = v(vdd, vss)*v(phase, vss)*v(latch, vss)
Benq enq vss V = v(vdd, vss)*v(latch, vss)

.ends
