.subckt subring_trim vbn vcn sink vbpd trim[6] trim[5] trim[4] trim[3] trim[2] trim[1] trim[0] vdd vss

* SEGMENTS
* Eight equal shares of the trim current, 50 nA each at 1 uA on vbn. Four switch as bit 6,
* two as bit 5 and one as bit 4, and the eighth feeds the ladder for bits 3 to 0. Every
* share always conducts, so vbn sees the same gates at every code.
XMseg6a seg6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ one twentieth of the unit, the longest bin at this width
XMseg6b seg6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 6
XMseg6c seg6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 6
XMseg6d seg6 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 6
XMseg5a seg5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 5
XMseg5b seg5 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 5
XMseg4 seg4 vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ bit 4
XMsegl lad vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ feeds the ladder

* SEGMENT STEERING
* Each share goes to sink, under the diode branch's cascode, or to dump, under a cascode of
* its own on the same gate, so a segment's drain sits near 0.25 V either way.
XMuse6 sink trim[6] seg6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch, 1.5 V of drive
XMdump6 dump trim_b[6] seg6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMuse5 sink trim[5] seg5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMdump5 dump trim_b[5] seg5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMuse4 sink trim[4] seg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMdump4 dump trim_b[4] seg4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMdumpc vdd vcn dump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copies the diode branch's cascode

* LADDER
* An M-2M divider on the eighth share, with its gates on vcn, so it is that share's cascode
* as well. Its legs end on vbpd or vdd, far above saturation, where a leg's current does not
* depend on which way it is switched. Sized at the diode cascode's density, so lad sits
* where the sink node does.
XMleg3a leg3 vcn lad vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit M, 2M legs are two in series
XMleg3b top3 vcn leg3 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 3, half the share
XMser2 lad2 vcn lad vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series M
XMleg2a leg2 vcn lad2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit M
XMleg2b top2 vcn leg2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 2
XMser1 lad1 vcn lad2 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series M
XMleg1a leg1 vcn lad1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit M
XMleg1b top1 vcn leg1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 1
XMser0 lad0 vcn lad1 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ series M
XMleg0a leg0 vcn lad0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ unit M
XMleg0b top0 vcn leg0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ bit 0
XMterma term vcn lad0 vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ termination, always dumped
XMtermb vdd vcn term vss sky130_fd_pr__nfet_01v8_lvt w=1 l=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ termination

* LADDER STEERING
XMuse3 vbpd trim[3] top3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMdump3 vdd trim_b[3] top3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMuse2 vbpd trim[2] top2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMdump2 vdd trim_b[2] top2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMuse1 vbpd trim[1] top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMdump1 vdd trim_b[1] top1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMuse0 vbpd trim[0] top0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMdump0 vdd trim_b[0] top0 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch

* CODE INVERTERS
XMinvn6 trim_b[6] trim[6] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvp6 trim_b[6] trim[6] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvn5 trim_b[5] trim[5] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvp5 trim_b[5] trim[5] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvn4 trim_b[4] trim[4] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvp4 trim_b[4] trim[4] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvn3 trim_b[3] trim[3] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvp3 trim_b[3] trim[3] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvn2 trim_b[2] trim[2] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvp2 trim_b[2] trim[2] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvn1 trim_b[1] trim[1] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvp1 trim_b[1] trim[1] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvn0 trim_b[0] trim[0] vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMinvp0 trim_b[0] trim[0] vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
.ends subring_trim
