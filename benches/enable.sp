subring enable dropped at eight phases of the running clock, then held low for standby

.include ../cells/subring.spice
.include reference.spice
.include trim_drive.spice
.param vdd=1.8

* SCHEDULE
* Drop 1 comes with the ring running filtered. Each later drop falls 10 ns later after its
* restart than the one before, so drops 2 to 8 span 60 ns of phase, most of a period at
* every corner. Their restarts follow equal lows, since a 2 us low was seen to move the
* next drop's phase by a third of a period against a 0.5 us low. The last drop's 20 us
* low gives the standby current. Glitches are in enable_glitch.sp.
.param release=2u
.param first=3.5u
.param standby=20u
.param low=0.5u
* A restart gets 4 us before the next drop. At ss_cold the first clk edge comes 2.5 us after
* en, with vbp starting from vdd, and ten periods of the settling clock take 1.1 us more.
.param run=4u
.param step=10n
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
.param last={rise8}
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
+ {fall8} {vdd} {fall8 + edge} 0 {rise8} 0 {rise8 + edge} {vdd})
.include enable_common.spice
.end
