subring enable dropped at eight phases of the running clock and in short glitches

.include ../cells/subring.spice
.include reference.spice
.param vdd=1.8

* SCHEDULE
* Drop 1 comes with the ring running filtered. Each later drop falls 10 ns later after its
* restart than the one before, so drops 2 to 8 span 60 ns of phase, most of a period at
* every corner. Their restarts follow equal lows, since a 2 us low was seen to move the
* next drop's phase by a third of a period against a 0.5 us low. The last drop's 20 us
* low gives the standby current.
* A glitch while clk is high is held off by the enable latch, so each glitch width (3 ns and
* 10 ns at mid-level) is tried at four phases a quarter of the nominal period apart. Each
* glitch follows a 0.5 us reset drop and a run, as drops 2 to 8 do, and so falls at a known
* phase of the restarted clock. The phases leave gaps of at most 28 ns at a 75 ns period and
* 16 ns at 50 ns, under the low time of clk there (34 ns and 19 ns), so at least one glitch
* of each width falls while clk is low.
.param release=2u
.param first=3.5u
.param standby=20u
.param low=0.5u
.param run=3.5u
.param step=10n
.param quarter={62.5n/4}
.param bypass_hold=5u
.param edge=1n
.param fall1={first}                 rise1={fall1 + low}
.param fall2={rise1 + run + step}    rise2={fall2 + low}
.param fall3={rise2 + run + 2*step}  rise3={fall3 + low}
.param fall4={rise3 + run + 3*step}  rise4={fall4 + low}
.param fall5={rise4 + run + 4*step}  rise5={fall5 + low}
.param fall6={rise5 + run + 5*step}  rise6={fall6 + low}
.param fall7={rise6 + run + 6*step}  rise7={fall7 + low}
.param fall8={rise7 + run + 7*step}  rise8={fall8 + standby}
.param fall9={rise8 + run}               rise9={fall9 + low}
.param fall10={rise9 + run}              rise10={fall10 + 3n}
.param fall11={rise10 + run}             rise11={fall11 + low}
.param fall12={rise11 + run + quarter}   rise12={fall12 + 3n}
.param fall13={rise12 + run}             rise13={fall13 + low}
.param fall14={rise13 + run + 2*quarter} rise14={fall14 + 3n}
.param fall15={rise14 + run}             rise15={fall15 + low}
.param fall16={rise15 + run + 3*quarter} rise16={fall16 + 3n}
.param fall17={rise16 + run}             rise17={fall17 + low}
.param fall18={rise17 + run}             rise18={fall18 + 10n}
.param fall19={rise18 + run}             rise19={fall19 + low}
.param fall20={rise19 + run + quarter}   rise20={fall20 + 10n}
.param fall21={rise20 + run}             rise21={fall21 + low}
.param fall22={rise21 + run + 2*quarter} rise22={fall22 + 10n}
.param fall23={rise22 + run}             rise23={fall23 + low}
.param fall24={rise23 + run + 3*quarter} rise24={fall24 + 10n}
.param stop={rise24 + run}
.csparam stop={stop}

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
Ven en_drive 0 pwl(0 {vdd}
+ {fall1} {vdd} {fall1 + edge} 0 {rise1} 0 {rise1 + edge} {vdd}
+ {fall2} {vdd} {fall2 + edge} 0 {rise2} 0 {rise2 + edge} {vdd}
+ {fall3} {vdd} {fall3 + edge} 0 {rise3} 0 {rise3 + edge} {vdd}
+ {fall4} {vdd} {fall4 + edge} 0 {rise4} 0 {rise4 + edge} {vdd}
+ {fall5} {vdd} {fall5 + edge} 0 {rise5} 0 {rise5 + edge} {vdd}
+ {fall6} {vdd} {fall6 + edge} 0 {rise6} 0 {rise6 + edge} {vdd}
+ {fall7} {vdd} {fall7 + edge} 0 {rise7} 0 {rise7 + edge} {vdd}
+ {fall8} {vdd} {fall8 + edge} 0 {rise8} 0 {rise8 + edge} {vdd}
+ {fall9} {vdd} {fall9 + edge} 0 {rise9} 0 {rise9 + edge} {vdd}
+ {fall10} {vdd} {fall10 + edge} 0 {rise10} 0 {rise10 + edge} {vdd}
+ {fall11} {vdd} {fall11 + edge} 0 {rise11} 0 {rise11 + edge} {vdd}
+ {fall12} {vdd} {fall12 + edge} 0 {rise12} 0 {rise12 + edge} {vdd}
+ {fall13} {vdd} {fall13 + edge} 0 {rise13} 0 {rise13 + edge} {vdd}
+ {fall14} {vdd} {fall14 + edge} 0 {rise14} 0 {rise14 + edge} {vdd}
+ {fall15} {vdd} {fall15 + edge} 0 {rise15} 0 {rise15 + edge} {vdd}
+ {fall16} {vdd} {fall16 + edge} 0 {rise16} 0 {rise16 + edge} {vdd}
+ {fall17} {vdd} {fall17 + edge} 0 {rise17} 0 {rise17 + edge} {vdd}
+ {fall18} {vdd} {fall18 + edge} 0 {rise18} 0 {rise18 + edge} {vdd}
+ {fall19} {vdd} {fall19 + edge} 0 {rise19} 0 {rise19 + edge} {vdd}
+ {fall20} {vdd} {fall20 + edge} 0 {rise20} 0 {rise20 + edge} {vdd}
+ {fall21} {vdd} {fall21 + edge} 0 {rise21} 0 {rise21 + edge} {vdd}
+ {fall22} {vdd} {fall22 + edge} 0 {rise22} 0 {rise22 + edge} {vdd}
+ {fall23} {vdd} {fall23 + edge} 0 {rise23} 0 {rise23 + edge} {vdd}
+ {fall24} {vdd} {fall24 + edge} 0 {rise24} 0 {rise24 + edge} {vdd})
Ren en_drive en 1k
Vbyp byp_drive 0 pwl(0 {vdd} {release} {vdd} {release + edge} 0
+ {fall1 + edge} 0 {fall1 + 2*edge} {vdd} {rise24 + bypass_hold} {vdd} {rise24 + bypass_hold + edge} 0)
Rbyp byp_drive byp 1k

Xdut ref_in en byp clk vdd 0 subring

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
set wr_singlescale
set wr_vecnames
set numdgt=15
wrdata enable.txt clk en byp supply idd
.endc
.end
