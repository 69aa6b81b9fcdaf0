* SUPPLIES
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* REFERENCE
Vhold hold 0 0
Vgate_held gate_held 0 0
Vcomp_held comp_held 0 0
Xref ref_in hold gate_held comp_held 0 bench_reference

* CONTROLS
* byp rises as en first falls and is held until 5 us after the last rise. Every rise
* comes within 5 us of the one before, so each gets its 5 us of bypass, as on the chip.
Ren en_drive en 1k
Vbyp byp_drive 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0
+ {fall1 + edge} 0 {fall1 + 2*edge} {vdd} {last + bypass_hold} {vdd} {last + bypass_hold + edge} 0)
Rbyp byp_drive byp 1k

* TRIM CODE
.param trim_code=64
Xcode trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_drive code={trim_code}

Xdut ref_in en byp trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk vdd 0 subring

* FLIP-FLOP LOAD
Xdivide clk d 0 0 vdd_load vdd_load q sky130_fd_sc_hd__dfxtp_1
Xfeedback q 0 0 vdd_load vdd_load d sky130_fd_sc_hd__inv_1

* KICK
.ic v(xdut.n1)=0

.save v(clk) v(en) v(byp) v(vdd) i(vdd) i(v.xref.vpin) v(ref_in) v(xdut.vbn) v(xref.gate) v(xref.track)

* A tight truncation tolerance keeps the clk edges resolved under a 0.5 ns step ceiling.
* Against a 0.05 ns ceiling at tt, pulse width, duty, rise time and wake-up moved by
* under 0.3 % and the run took about a fifth of the time.
.option trtol=1

.control
set num_threads=1

op
let iref_ua = i(v.xref.vpin)*1e6
let vbn_offset_mv = (v(ref_in) - v(xdut.vbn))*1e3
print iref_ua vbn_offset_mv
let gate = v(xref.gate)
let track = v(xref.track)
alter vgate_held dc = gate
alter vcomp_held dc = track
alter vhold dc = 1

tran 0.05n $&stop 2.5u 0.5n
let supply = v(vdd)
let idd = -i(vdd)
let iref = i(v.xref.vpin)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata enable.txt clk en byp supply idd iref
.endc
