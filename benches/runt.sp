subring enable dropped once while clk is high

.include ../cells/subring.spice
.include reference.spice
.include trim_code.spice
.param vdd=1.8
.param release=2u
.param settle=3u
.param delay=5n
.param fall=1
.param edge=1n
.csparam settle={settle}
.csparam delay={delay}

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
* The first run leaves en high and finds a rise of clk after settle. The second run is the
* same up to that edge and drops en delay after it, well inside the high time.
Ven en_drive 0 pwl(0 {vdd} {fall} {vdd} {fall + edge} 0)
Ren en_drive en 1k
Vbyp byp_drive 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0)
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

.save v(clk) v(en) v(vdd) i(v.xref.vpin) v(ref_in) v(xdut.vbn) v(xref.gate) v(xref.track)

.option trtol=1

.control
set num_threads=1

op
let iref_ua = i(v.xref.vpin)*1e6
let vbn_offset_mv = (v(ref_in) - v(xdut.vbn))*1e3
print iref_ua vbn_offset_mv
let gate = v(xref.gate)
let track = v(xref.track)
alterparam gate_held = $&gate
alterparam comp_held = $&track
alterparam hold = 1

* FIND A RISING EDGE
reset
let first_stop = settle + 0.3u
tran 0.05n $&first_stop 0 0.5n
let supply_level = -1
meas tran supply_level avg v(vdd) from=0 to=$&settle
let half = supply_level/2
let clk_edge = -1
meas tran clk_edge when v(clk)=$&half rise=1 td=$&settle
if clk_edge lt settle
  echo "runt: no rise of clk after settle"
  quit 1
end

* DROP EN ONCE
let fall_at = clk_edge + delay
let second_stop = fall_at + 0.5u
let second_start = settle - 0.3u
alterparam fall = $&fall_at
reset
tran 0.05n $&second_stop $&second_start 0.5n
let supply = v(vdd)
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata runt.txt clk en supply
.endc
.end
