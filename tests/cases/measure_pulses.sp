measure.py known answers from ideal pulse sources

* SUPPLY AND LOADS
vdd supply 0 dc 1.8
iload supply 0 pulse(2u 10u 5n 1n 1n 20n 62.5n)  ; mean 4.688 uA over whole periods
iin 0 refpin dc 1u
vrefsense refpin 0 dc 0

* CLOCK AND DIVIDED CLOCK
vclk clk 0 pulse(0 1.8 10n 2n 2n 29.25n 62.5n)
vdiv divided 0 pulse(0 1.8 12n 2n 2n 60.5n 125n)

.control
set num_threads=1
tran 0.1n 2u 0.5u
let clk = v(clk)
let divided = v(divided)
let supply = v(supply)
let idd = -i(vdd)
let iref = i(vrefsense)
* The default of 9 digits prints the tiny steps after each breakpoint as equal times.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata measure_pulses.txt clk divided supply idd iref
.endc
.end
