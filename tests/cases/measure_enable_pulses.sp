measure.py enable figures from ideal sources

* CLOCK
* 25 ns high in 62.5 ns at mid-level, rising at 11 ns + k 62.5 ns, gated off from 1.99 to
* 12.49 us and from 13.99 to 14.87 us, so the first pulses after the rises of en come
* 0.5 us and 0.3 us later. A 7 ns pulse follows the second fall of en.
vraw raw 0 pulse(0 1.8 10n 2n 2n 23n 62.5n)
vgate gate 0 pwl(0 1 1.99u 1 1.9901u 0 12.49u 0 12.4901u 1 13.99u 1 13.9901u 0 14.87u 0 14.8701u 1)
vrunt runt 0 pwl(0 0 14.004u 0 14.006u 1.8 14.011u 1.8 14.013u 0)
bclk clk 0 v = v(gate)*v(raw) + v(runt)

* ENABLE AND BYPASS
ven en 0 pwl(0 1.8 1.9995u 1.8 2.0005u 0 12.0105u 0 12.0115u 1.8 13.9995u 1.8 14.0005u 0 14.5855u 0 14.5865u 1.8)
vbyp byp 0 pwl(0 1.8 0.9995u 1.8 1.0005u 0 2.001u 0 2.002u 1.8)

* SUPPLY AND REFERENCE CURRENTS, IN AMPS AS VOLTS
vsupply supply 0 dc 1.8
vidd iddv 0 pwl(0 3u 2u 3u 2.0001u 1u 4u 1u 4.0001u 40n 12.011u 40n 12.0111u 3u 14u 3u 14.0001u 40n 14.586u 40n 14.5861u 3u)
viref irefv 0 pwl(0 1u 2u 1u 2.0001u 1.5u 12.011u 1.5u 12.0111u 1u 14u 1u 14.0001u 1.5u 14.586u 1.5u 14.5861u 1u)

.control
set num_threads=1
tran 0.1n 16u
let idd = v(iddv)
let iref = v(irefv)
* The default of 9 digits prints the tiny steps after each breakpoint as equal times.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata measure_enable_pulses.txt clk en byp supply idd iref
.endc
.end
