subring cold enable against a run from the operating point

.include ../cells/subring.spice
.include reference.spice
.include trim_drive.spice
.param vdd=1.8
.param cold=0 enable=0.5u bypass=5.5u

* SUPPLIES
Vdd vdd 0 {vdd}
Vload vdd_load 0 {vdd}

* REFERENCE
.param hold=0 gate_held=0 comp_held=0
Vhold hold 0 {hold}
Vgate_held gate_held 0 {gate_held}
Vcomp_held comp_held 0 {comp_held}
Xref ref_in hold gate_held comp_held 0 bench_reference

* CONTROLS
* cold = 1: en rises at 'enable' and byp falls 5 us later.
* cold = 0: en and byp stay high, the run starts from the operating point.
Ven en_drive 0 pwl(0 {vdd*(1 - cold)} {enable} {vdd*(1 - cold)} {enable + 1n} {vdd})
Ren en_drive en 1k
Vbyp byp_drive 0 pwl(0 {vdd} {bypass} {vdd} {bypass + 1n} {vdd*(1 - cold)})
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

.save v(clk) v(en) v(vdd) i(v.xref.vpin) v(ref_in) v(xdut.vbn) v(xref.gate) v(xref.track)
+ v(byp_drive) v(xdut.vbp) v(xdut.xcore.vbpd)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=15

* operating point with en high, held for both runs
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
tran 0.05n 12.8u 0 0.5n
let supply = v(vdd)
wrdata cold.txt clk supply en

* vbp against vbpd 5 ns before the falling edge of byp
* The difference is taken before meas, which rounds what it finds to seven digits.
let byp_half = v(vdd)[0]/2
meas tran byp_fall_s when v(byp_drive)=$&byp_half fall=1
let release_s = byp_fall_s - 5e-9
let vbp_above_vbpd = (v(xdut.vbp) - v(xdut.xcore.vbpd))*1e3
meas tran vbp_release_mv find vbp_above_vbpd at=$&release_s

* The reference is settled from its operating point, so a 2 us window from 2.5 us will do.
alterparam cold = 0
reset
tran 0.05n 4.6u 0 0.5n
let supply = v(vdd)
wrdata reference.txt clk supply
.endc
.end
