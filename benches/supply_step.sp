subring frequency after a supply step against a run held at the new supply

.include ../cells/subring.spice
.include reference.spice
.include trim_code.spice
.param vdd=1.8
.param release=2u
.param step=2.5u ramp=1u stop=7.6u
.csparam stop={stop}

* SUPPLY STEP
* The supply moves to the far end of the 1.62 to 1.98 V range, up from corners at or
* below 1.8 V and down from those above. held = 1 starts the run at the new supply.
.param target={vdd > 1.801 ? 1.62 : 1.98}
.param held=0
.param start={vdd + held*(target - vdd)}

* SUPPLIES
* The buffer is on vdd inside the top cell, so it takes the step with the core.
Vdd vdd 0 pwl(0 {start} {step} {start} {step + ramp} {target})
Vload vdd_load 0 pwl(0 {start} {step} {start} {step + ramp} {target})

* REFERENCE
.param hold=0 gate_held=0 comp_held=0
Vhold hold 0 {hold}
Vgate_held gate_held 0 {gate_held}
Vcomp_held comp_held 0 {comp_held}
Xref ref_in hold gate_held comp_held 0 bench_reference

* CONTROLS
Ven en_drive 0 pwl(0 {start} {step} {start} {step + ramp} {target})
Ren en_drive en 1k
Vbyp byp_drive 0 pwl(0 {start} {release} {start} {release + 1n} 0)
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

.save v(clk) v(vdd) i(v.xref.vpin) v(ref_in) v(xdut.vbn) v(xdut.vbp) v(xref.gate) v(xref.track)

* Both runs use the same step ceiling, so what it does to frequency cancels in the error.
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* stepped run, from the operating point at the corner's supply
op
let iref_ua = i(v.xref.vpin)*1e6
let vbn_offset_mv = (v(ref_in) - v(xdut.vbn))*1e3
print iref_ua vbn_offset_mv
let gate = v(xref.gate)
let track = v(xref.track)
alterparam gate_held = $&gate
alterparam comp_held = $&track
alterparam hold = 1
reset
tran 0.05n $&stop 1.5u 0.5n
let supply = v(vdd)
let vbp_drop = v(vdd) - v(xdut.vbp)
let vbn_level = v(xdut.vbn)
wrdata stepped.txt clk supply vbp_drop vbn_level

* held run, from its own operating point at the new supply
alterparam held = 1
alterparam hold = 0
reset
op
let iref_held_ua = i(v.xref.vpin)*1e6
print iref_held_ua
let gate = v(xref.gate)
let track = v(xref.track)
alterparam gate_held = $&gate
alterparam comp_held = $&track
alterparam hold = 1
reset
tran 0.05n $&stop 1.5u 0.5n
let supply = v(vdd)
let vbp_drop = v(vdd) - v(xdut.vbp)
let vbn_level = v(xdut.vbn)
wrdata held.txt clk supply vbp_drop vbn_level
.endc
.end
