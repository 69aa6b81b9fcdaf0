subring power-up with en high, byp held 5 us after the supply is valid

.include ../cells/subring.spice
.include reference.spice
.include trim_code.spice
.param vdd=1.8
.param cold=0
.param ramp=10u
.param valid_level=1.62
.param bypass_hold=5u
.param release={ramp*valid_level/vdd + bypass_hold}
.param reference_stop=6.4u
.csparam release={release}
.csparam reference_stop={reference_stop}

* SUPPLIES
* cold = 1: vdd and the load's supply ramp from 0 V in 10 us.
* cold = 0: both stay at vdd, the run starts from the operating point.
Vdd vdd 0 pwl(0 {vdd*(1 - cold)} {ramp} {vdd})
Vload vdd_load 0 pwl(0 {vdd*(1 - cold)} {ramp} {vdd})

* REFERENCE
.param hold=0 gate_held=0 comp_held=0
Vhold hold 0 {hold}
Vgate_held gate_held 0 {gate_held}
Vcomp_held comp_held 0 {comp_held}
Xref ref_in hold gate_held comp_held 0 bench_reference

* CONTROLS
* en is tied to vdd. byp follows vdd up the ramp and falls 5 us after vdd passes 1.62 V,
* or stays high in the run from the operating point.
Ren vdd en 1k
Vbyp byp_drive 0 pwl(0 {vdd*(1 - cold)} {ramp} {vdd} {release} {vdd} {release + 1n} {vdd*(1 - cold)})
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

* A 0.5 ns step ceiling with a tight truncation tolerance, as in the enable benches. At tt
* against the start-up bench's 0.1 ns ceiling, both frequencies read 0.05 to 0.14 % lower and
* the error 0.23 % against 0.32 %, in a third of the time.
.option trtol=1

.save v(clk) v(byp) v(vdd) i(v.xref.vpin) v(ref_in) v(xdut.vbn) v(xref.gate) v(xref.track)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* operating point with en high at the full supply, held for both runs
* The reference run is timed from 4 to 6 us, where it reads within 2e-4 % of 10 to 12 us at tt.
op
let iref_ua = i(v.xref.vpin)*1e6
let vbn_offset_mv = (v(ref_in) - v(xdut.vbn))*1e3
print iref_ua vbn_offset_mv
let gate = v(xref.gate)
let track = v(xref.track)
alterparam gate_held = $&gate
alterparam comp_held = $&track
alterparam hold = 1

alterparam cold = 1
reset
let cold_stop = release + 12.4u
tran 0.1n $&cold_stop 0 0.5n
let supply = v(vdd)
wrdata cold.txt clk supply byp

alterparam cold = 0
reset
tran 0.1n $&reference_stop 0 0.5n
let supply = v(vdd)
wrdata reference.txt clk supply
.endc
.end
