subring enable glitches at five phases of the running clock, each after a reset drop

.include ../cells/subring.spice
.include reference.spice
.include trim_drive.spice
.param vdd=1.8

* SCHEDULE
* A glitch while clk is high is held off by the enable latch, so each glitch width (3 ns and
* 10 ns at mid-level, one width a run) is tried at five phases a fifth of the nominal
* period apart. Each glitch follows a 0.5 us reset drop and a run, and so falls at a known
* phase of the restarted clock. The phases leave gaps of at most 12.5 ns, under the low time
* of clk (23 ns at ff_hot, the shortest), so at least one glitch falls while clk is low.
.param width=3n
.param glitch={width}
.param release=2u
.param first=3.5u
.param low=0.5u
* A restart gets 4 us before the next drop. At ss_cold the first clk edge comes 2.5 us after
* en, with vbp starting from vdd, and ten periods of the settling clock take 1.1 us more.
.param run=4u
.param fifth={62.5n/5}
.param bypass_hold=5u
.param edge=1n
.param fall1={first}                   rise1={fall1 + low}
.param fall2={rise1 + run}             rise2={fall2 + glitch}
.param fall3={rise2 + run}             rise3={fall3 + low}
.param fall4={rise3 + run + fifth}     rise4={fall4 + glitch}
.param fall5={rise4 + run}             rise5={fall5 + low}
.param fall6={rise5 + run + 2*fifth}   rise6={fall6 + glitch}
.param fall7={rise6 + run}             rise7={fall7 + low}
.param fall8={rise7 + run + 3*fifth}   rise8={fall8 + glitch}
.param fall9={rise8 + run}             rise9={fall9 + low}
.param fall10={rise9 + run + 4*fifth}  rise10={fall10 + glitch}
.param last={rise10}
.param stop={last + run}
.csparam stop={stop}

* EN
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
+ {fall10} {vdd} {fall10 + edge} 0 {rise10} 0 {rise10 + edge} {vdd})
.include enable_common.spice
.end
