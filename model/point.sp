subring at one bias current and supply for the model fit, from the operating point
* model/fit.py fills the fields between at signs and runs one copy a point. As benches/clock.sp:
* the bypass stays on until the ring has run for a while, so vbn starts the measurement
* settled, and the flip-flop load has its own supply.

.include @HEADER@
.include @NETLIST@
.include @REFERENCE@
.include @TRIM_DRIVE@
@TOP@
.param vdd_point=@VDD@
.param iref_point=@IREF@
.param release=@RELEASE@
.param start=@START@
.param stop=@STOP@
.csparam start={start}
.csparam stop={stop}

* SUPPLIES
Vdd vdd 0 {vdd_point}
Vload vdd_load 0 {vdd_point}

* REFERENCE
Vhold hold 0 0
Vgate_held gate_held 0 0
Vcomp_held comp_held 0 0
Xref ref_in hold gate_held comp_held 0 bench_reference current={iref_point}

* CONTROLS
Ven en_drive 0 {vdd_point}
Ren en_drive en 1k
Vbyp byp_drive 0 pwl(0 {vdd_point} {release} {vdd_point} {release + 1n} 0)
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

* step ceiling and truncation check as in benches/clock.sp
.option trtol=1

.save v(clk) v(q) v(vdd) i(vdd) i(v.xref.vpin) v(ref_in) v(xdut.vbn) v(xref.gate) v(xref.track)

.control
set num_threads=1

op
let iref_ua = i(v.xref.vpin)*1e6
print iref_ua
let gate = v(xref.gate)
let track = v(xref.track)
alter vgate_held dc = gate
alter vcomp_held dc = track
alter vhold dc = 1

tran 0.05n $&stop $&start 0.5n

let divided = v(q)
let supply = v(vdd)
let idd = -i(vdd)
let iref = i(v.xref.vpin)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata point.txt clk divided supply idd iref
.endc
.end
