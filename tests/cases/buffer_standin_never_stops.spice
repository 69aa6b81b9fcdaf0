.subckt subring_buf in vbn vbp en clk enq vdd vss

* SUPPLY CURRENT
* 4 uA for half of every period, so 2 uA on average over whole periods.
Isupply vdd vss PULSE(0 4u {period/4} 1n 1n {period/2 - 1n} {period})

* CLOCK
* Mid-level crossings at a quarter period and 18.75 ns later (30 % duty), 10-90 % rise of
* 1.6 ns. en is ignored.
Vphase phase vss PULSE(0 1 {period/4 - 1n} 2n 1n 17.25n {period})

* OUTPUTS
Bclk clk vss V = v(vdd, vss)*v(phase, vss)
Benq enq vss V = v(vdd, vss)

.ends
