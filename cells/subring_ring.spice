.subckt subring_ring vbn vcn vbp vcp en n1 n2 out vddr vssr vdd vss

* Only the pull-down is switched. The pull-up is an always-on cascoded source of half the
* pull-down's current, so a stage output always moves and no small-swing mode is left.
* A node ramps up at Ip/C from a floor near 0.1 V, fires the next stage as it passes the
* switch threshold (about 0.54 V at tt) and keeps rising until its own input passes it.
* It then falls fast and settles on the floor, where the NMOS stack, out of saturation,
* carries just Ip. The ramps from the floor take about 60 % of the period, so frequency
* follows Ip more than in proportion and falls as In grows, which lowers the floor.

* STAGE 1
XMpstarve1 pstarve1 vbp vddr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one PMOS unit, 1 uA, 36 um2
XMpcasc1 n1 vcp pstarve1 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, little headroom
XMnswitch1 n1 out nswitch1 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.45 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ nine times minimum area, its threshold sets the swing
XMncasc1 nswitch1 vcn nstarve1 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, little headroom
XMnstarve1a nstarve1 vbn vssr vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ two NMOS units, 2 uA, 34 um2
XMnstarve1b nstarve1 vbn vssr vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ parallel unit
XCload1 n1 vssr sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 13.5 fF, sets 16 MHz with the switch gates, the drawn wiring and the route to the buffer

* STAGE 2
XMpstarve2 pstarve2 vbp vddr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one PMOS unit, 1 uA, 36 um2
XMpcasc2 n2 vcp pstarve2 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, little headroom
XMnswitch2 n2 n1 nswitch2 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.45 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ nine times minimum area, its threshold sets the swing
XMncasc2 nswitch2 vcn nstarve2 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, little headroom
XMnstarve2a nstarve2 vbn vssr vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ two NMOS units, 2 uA, 34 um2
XMnstarve2b nstarve2 vbn vssr vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ parallel unit
XCload2 n2 vssr sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 13.5 fF, sets 16 MHz with the switch gates, the drawn wiring and the route to the buffer

* STAGE 3
XMpstarve3 pstarve3 vbp vddr vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ one PMOS unit, 1 uA, 36 um2
XMpcasc3 out vcp pstarve3 vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ weak inversion, little headroom
XMnswitch3 out n2 nswitch3 vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.45 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ nine times minimum area, its threshold sets the swing
XMncasc3 nswitch3 vcn nstarve3 vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ weak inversion, little headroom
XMnstarve3a nstarve3 vbn vssr vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ two NMOS units, 2 uA, 34 um2
XMnstarve3b nstarve3 vbn vssr vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ parallel unit
XCload3 out vssr sky130_fd_pr__cap_mim_m3_1 w=2.45 l=2.45 $ 13.5 fF, sets 16 MHz with the switch gates, the drawn wiring and the route to the buffer

* STOP
* With en low every starving device is off, and these hold the stopped state with out low.
XMstop1 n1 en vddr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMstop2 n2 en_b vssr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMstop3 out en_b vssr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum switch
XMenn en_b en vssr vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMenp en_b en vddr vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
.ends subring_ring
