.subckt subring_pfilter vbpd vbp bypass_on bypass_off dummy_gate vdd vss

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

* BYPASS SWITCHES AND DUMMIES
* A transmission gate, because neither half alone has the gate drive at every corner. The
* NMOS half sees only the diode's VSG (0.47 V at fs_hot), the PMOS half only vbpd (0.83 V
* at ss_cold), and the two always add up to vdd. While en is low vbpd sits at vdd, and the
* PMOS half holds vbp there, so the ring's cascodes keep the pull-ups off.
XMbypass vbpd bypass_on vbp vbpd sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the dummy
XMdummy vbp dummy_gate vbp vbpd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half size, absorbs the switch's injected charge

* The PMOS pair sits in the n-well ring of the p-well's deep n-well, which is tied to vbpd,
* so no junction on vbp is biased. Its dummy's gate is bypass_on, which falls only after
* bypass_off has turned the switch off.
XMbypassp vbpd bypass_off vbp vbpd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ twice the dummy, which is at the least width
XMdummyp vbp bypass_on vbp vbpd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half size, in antiphase

* DEEP N-WELL TIE
* The diode sits in the n-well ring, so that LVS of the drawn core sees the ring tied to vbpd.
XDtie vss vbpd sky130_fd_pr__diode_pd2nw_05v5 area=0.2116 perim=1.84 $ reverse biased, pA of leakage
.ends subring_pfilter
