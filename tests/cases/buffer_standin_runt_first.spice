.subckt subring_buf in vbn vbp en clk enq vdd vss

* SUPPLY CURRENT
Isupply vdd vss 0.5u

* CLOCK
* Mid-level crossings at a quarter period and 25 ns later (40 % duty), 10-90 % rise of 0.8 ns.
Vphase phase vss PULSE(0 1 {period/4 - 0.5n} 1n 3n 23n {period})

* RUNTS
* Single pulses 20 ns after the second and the seventh fall of en, 6 ns and 12 ns wide at
* mid-level. Both end before the quiet window, which opens one period after the fall.
Vrunt2 runt2 vss PULSE(0 1 {first + 1*spacing + 20n} 1n 1n 5n 1)
Vrunt7 runt7 vss PULSE(0 1 {first + 6*spacing + 20n} 1n 1n 11n 1)

* ENABLE LATCH
* The latch is transparent only while the clock is low, so the gate never cuts a pulse.
Bwant want vss V = min(max(v(en, vss)/v(vdd, vss), 0), 1)
Bidle idle vss V = 1 - v(phase, vss)
Slatch want latch idle vss transparent
Clatch latch vss 1p
.model transparent sw vt=0.5 vh=0 ron=1 roff=1e12

* OUTPUTS
Bclk clk vss V = v(vdd, vss)*(v(phase, vss)*v(latch, vss) + v(runt2, vss) + v(runt7, vss))
Benq enq vss V = v(vdd, vss)*v(latch, vss)

.ends
