.subckt subring_inmirror iref vbn en byp bypass_on bypass_off dummy_gate vdd vss

* INPUT DIODE
XMdiode iref iref vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ NMOS unit, 1 uA at gm/ID 13.5, 17 um2 for mismatch

* PSEUDO-RESISTOR
* Body on iref (isolated p-well), so no junction on vbn is biased. The channel is nearly
* off at ss_cold, so the device is wide and lvt to hold 1 fA of gate leakage to 0.13 mV
* there. At ff_hot it falls to 0.5 GOhm, which the noise row still allows.
XMres iref iref vbn iref sky130_fd_pr__nfet_01v8_lvt w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 126 GOhm at ss_cold, 9 GOhm at tt, zero DC current

* FILTER CAPACITOR
XMcf vss vbn vss vss sky130_fd_pr__nfet_01v8_lvt w=12 l=10 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 1 pF, lvt keeps it inverted at vbn = 0.63 V, cut from 1.5 pF for the wake-up with the trim

* BYPASS SWITCH AND DUMMY
XMbypass iref bypass_on vbn iref sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ NMOS only, twice the dummy
XMdummy vbn dummy_gate vbn iref sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ half size, absorbs the switch's injected charge

* DEEP N-WELL TIE
* Both ends are on supplies. The diode sits in the n-well ring of the deep n-well, so
* that LVS of the drawn core sees the ring tied to vdd.
XDtie vss vdd sky130_fd_pr__diode_pd2nw_05v5 area=0.2116 perim=1.84 $ reverse biased, pA of leakage

* POWER-DOWN ON IREF
XMpd iref en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sinks the reference, vbn follows through the forced bypass

* BYPASS CONTROL
* bypass_on = byp or not en. The dummy gate comes after the switch gate, so the dummy turns
* on only once the switch is off and takes its charge from vbn. bypass_on, bypass_off and
* dummy_gate also drive the vbp filter's switches and dummies.
XMenn en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMenp en_b en vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMnorp1 nor_mid byp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled
XMnorp2 bypass_off en_b nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ series pair, doubled
XMnorn1 bypass_off byp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMnorn2 bypass_off en_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMonn bypass_on bypass_off vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMonp bypass_on bypass_off vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMdgn dummy_gate bypass_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
XMdgp dummy_gate bypass_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum logic
.ends subring_inmirror
