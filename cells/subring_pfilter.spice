.subckt subring_pfilter vbpd vbp bypass_on dummy_gate vdd vss

* PSEUDO-RESISTOR
* The device and its isolated p-well on vbpd repeat the vbn filter, so no junction on vbp is
* biased. A PMOS at zero VSG spreads ten thousandfold from ss_cold to ff_hot, and one wide
* enough for 1 fA at ss_cold is a few megohms at ff_hot, where its own noise reaches vbp.
XMres vbpd vbpd vbp vbpd sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 127 GOhm at ss_cold, 0.47 GOhm at ff_hot, zero DC current

* FILTER CAPACITOR
* Gates against vdd, so supply steps keep the pull-ups' VSG. At the diode's VSG the lvt
* gate gives 5.5 fF/um2 against 2 fF/um2 for a MIM or the standard PMOS.
XMcf1 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF, with XMcf2 sets 23 dB at ff_hot
XMcf2 vdd vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF

* BYPASS SWITCH AND DUMMY
* The switch sees only the diode's VSG of gate drive, 0.54 V at ff_hot. The vbn filter's
* 0.84 um standard device left vbp 20 mV from vbpd at release, so this one is lvt and wider.
* While en is low vbpd sits at vdd, where an NMOS cannot pass, so vbp follows to within a
* junction drop and the ring's cascodes keep the pull-ups off.
XMbypass vbpd bypass_on vbp vbpd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the dummy
XMdummy vbp dummy_gate vbp vbpd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half size, absorbs the switch's injected charge

* DEEP N-WELL TIE
XDtie vss vdd sky130_fd_pr__diode_pd2nw_05v5 area=0.2116 perim=1.84 $ reverse biased, pA of leakage
.ends subring_pfilter
