subring clock into a divide-by-two flip-flop, from the operating point

.include ../cells/subring.spice
.include reference.spice
.include trim_drive.spice
.param vdd=1.8
.param release=2u
.param stop=3.5u
.csparam stop={stop}

* SUPPLIES
Vdd vdd 0 {vdd}
Vss vss 0 0
Vload vdd_load 0 {vdd}

* REFERENCE
Vhold hold 0 0
Vgate_held gate_held 0 0
Vcomp_held comp_held 0 0
Xref iref hold gate_held comp_held 0 bench_reference

* CONTROLS
* The bypass stays on until the ring has run for a while, so the starving gates take
* their running charge from the diode and vbn starts its measurement settled.
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbyp byp_drive 0 pwl(0 {vdd} {release} {vdd} {release + 1n} 0)
Rbyp byp_drive byp 1k

* TRIM CODE
.param trim_code=64
Xcode trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd vss trim_drive code={trim_code}

* CIRCUIT
Xdut iref en byp trim6 trim5 trim4 trim3 trim2 trim1 trim0 clk vdd vss subring

* FLIP-FLOP LOAD
Xdivide clk d 0 0 vdd_load vdd_load q sky130_fd_sc_hd__dfxtp_1
Xfeedback q 0 0 vdd_load vdd_load d sky130_fd_sc_hd__inv_1

* KICK
.ic v(xdut.n1)=0

* The ring's edges take nanoseconds, so a 0.5 ns step ceiling with the tighter truncation
* check of the enable decks moves frequency by only about 0.05 % and halves the run time.
.option trtol=1

.save v(clk) v(q) v(vdd) i(vdd) i(v.xref.vpin) v(iref) v(xdut.vbn) v(xref.gate) v(xref.track)

.control
set num_threads=1

op
let iref_ua = i(v.xref.vpin)*1e6
let vbn_offset_mv = (v(iref) - v(xdut.vbn))*1e3
print iref_ua vbn_offset_mv
let gate = v(xref.gate)
let track = v(xref.track)
alter vgate_held dc = gate
alter vcomp_held dc = track
alter vhold dc = 1

tran 0.05n $&stop 2.5u 0.5n
let vbn_pp = -1
meas tran vbn_pp pp v(xdut.vbn) from=2.5u to=$&stop > /dev/null
if vbn_pp lt 0
  echo "vbn_ripple_mv = failed"
else
  let vbn_ripple_mv = vbn_pp*1e3
  print vbn_ripple_mv
end

let divided = v(q)
let supply = v(vdd)
let idd = -i(vdd)
let iref = i(v.xref.vpin)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata clock.txt clk divided supply idd iref
.endc
.end
