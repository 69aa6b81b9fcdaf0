.subckt subring_buf in vbn vbp en clk enq vdd vss

* SUPPLY CURRENT
Isupply vdd vss 0.5u

* CLOCK
* Mid-level crossings at a quarter period and 25 ns later (40 % duty), 10-90 % rise of 0.8 ns.
Vphase phase vss PULSE(0 1 {period/4 - 0.5n} 1n 3n 23n {period})

* FIRST FALL OF EN
* clk is parked high from 20 ns after the first fall until two periods after en returns,
* and the latch is held off until five periods after en returns. Later falls are clean.
Vpark park vss PULSE(0 1 {first + 20n} 1n 1n {lowtime + 2*period - 21n} 1)
Varm arm vss PULSE(1 0 {first + 100n} 1n 1n {lowtime + 5*period - 100n} 1)

* ENABLE LATCH
* The latch is transparent only while the clock is low, so the gate never cuts a pulse.
Bwant want vss V = min(max(v(en, vss)/v(vdd, vss), 0), 1)*v(arm, vss)
Bidle idle vss V = 1 - v(phase, vss)
Slatch want latch idle vss transparent
Clatch latch vss 1p
.model transparent sw vt=0.5 vh=0 ron=1 roff=1e12

* OUTPUTS
Bclk clk vss V = v(vdd, vss)*(v(phase, vss)*v(latch, vss) + v(park, vss))
Benq enq vss V = v(vdd, vss)*v(latch, vss)

.ends
