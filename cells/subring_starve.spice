.subckt subring_starve vbn vbpd sink vcn vcp en vdd vss

* NMOS SINK
* Two series by two parallel devices, four times the area of one for noise. This is the
* fixed part of the diode branch, and the trim's shares add to it at sink and vbpd.
XMsink1a sink1 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=6 ad=0.66 as=0.66 pd=5.1 ps=5.1 $ 0.8 uA, with the narrow shares of code 64 the diode's 1 uA
XMsink1b sink vbn sink1 vss sky130_fd_pr__nfet_01v8 w=2.26 l=6 ad=0.66 as=0.66 pd=5.1 ps=5.1 $ series half
XMsink2a sink2 vbn vss vss sky130_fd_pr__nfet_01v8 w=2.26 l=6 ad=0.66 as=0.66 pd=5.1 ps=5.1 $ parallel pair
XMsink2b sink vbn sink2 vss sky130_fd_pr__nfet_01v8 w=2.26 l=6 ad=0.66 as=0.66 pd=5.1 ps=5.1 $ series half
XMsinkc vbpd vcn sink vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ ring cascode density, weak inversion

* CASCODED PMOS DIODE
XMdiode1a diode1 vbpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ PMOS unit, 1 uA at gm/ID 8.7, 144 um2 in all
XMdiode1b diode vbpd diode1 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series half
XMdiode2a diode2 vbpd vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ parallel pair
XMdiode2b diode vbpd diode2 vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ series half
XMdiodec vbpd vcp diode vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice the ring cascode's width, half its density

* CASCODE BIAS
* Each diode runs a quarter of the unit current at a higher density than the starving device.
* With a ring node held at mid-supply the sizing tables give the NMOS pair 0.23 to 0.24 V of
* VDS and the PMOS unit 0.22 V (ss_cold) to 0.28 V (ff_hot). The PMOS side is thinnest at
* ss_cold and falls further near the top of each ramp, yet frequency moves only 1.7 % from
* 1.62 to 1.98 V there.
* Both branches hang from vbn alone. Feeding vcn from vbpd closes a loop through the sink
* cascode that stays off from a cold enable.
* The vcn branch runs at twice the vcp branch's current, because vcn also drives the trim
* ladder's 65 um2 of gate, which at 0.25 uA held the wake-up back by about 0.4 us. Three
* times pushed the supply-step error at ss_cold past 1 %.
XMbiasp vcp vbn vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=6 ad=0.2 as=0.2 pd=1.98 ps=1.98 $ quarter NMOS unit, 0.25 uA
XMcasp vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sets vcp
XMbiasn vcn vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=6 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ twice the vcp branch, 0.5 uA, for the trim ladder's gates
XMcasn vcn vcn vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=10 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ sets vcn, long for the VDS margin

* POWER-DOWN
* vbp follows vbpd through the vbp filter's bypass, which is forced on while en is low.
XMoffbp vbpd en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMoffcp vcp en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMoffcn vcn en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
.ends subring_starve
