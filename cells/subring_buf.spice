.subckt subring_buf in vbn vbp en clk enq vdd vss

* INPUT STAGE
* The pull-up is starved at a third of the pull-down's current, so front falls as soon as
* the lvt input device turns on, as in a ring stage. The threshold then sits well inside the
* ring's swing, whose top follows the ring's own switches and not the supply. s bypasses
* the pull-down's starving device once front moves, which snaps it low.
* front's rise after the ring's out falls sets when clk falls, so this current sets the
* duty. A quarter of a unit kept clk high for 71 % of the period at ff_hot, and with the
* drawn wiring three quarters of a third kept it high for 25 ns only at ss_cold.
XPSTARVE tail_p vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.6 l=6 ad=0.754 as=0.754 pd=5.78 ps=5.78 $ 0.43 of a vbp unit, 0.43 uA
XPIN front in tail_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ cuts the pull-up while in is high, at ss_cold only
XNIN front in tail_n vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.45 ad=0.37 as=0.37 pd=3.1 ps=3.1 $ same device as the ring's pull-down switch
XNSTARVE tail_n vbn vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ one unit of vbn, 1 uA
XNBYPASS tail_n s bypass_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum
XNBYPASSEN bypass_n enq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* DISABLED HOLD
* With enq low the starving bias is gone. XPHOLD then holds front high and so s low, and
* XNBYPASSEN opens the one strong path that could pull front down, so the two never
* fight at power-up.
XPHOLD front enq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ switch, minimum

* SQUARED SIGNAL
* front moves slowly on both edges (it falls only as fast as the input device's
* subthreshold current grows), so each side of this inverter has a long, always-on device
* in series that limits the crossbar current. Their gates are on the rails, so front sees
* no more gate load. The P side limit slows the rise of s, which delays clk's rise by a few
* nanoseconds and keeps the clock gate's crossbar current in bounds. With the drawn wiring on
* s, 40 um of it delayed clk's rise so far at ss_cold that the duty fell to 33 %. The lvt N
* side trips at a lower front, so clk falls sooner after out falls.
XPS s front s_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, to limit crossbar current before the snap
XPSLIMIT s_p vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ longest bin at this width, limits the current while front falls
XNS s front s_n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ lvt, trips s near 0.7 V of front at ff_hot
XNSLIMIT s_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the current while front rises

* ENABLE LATCH
* enq_b = !(en | s & enq): transparent while s is low, holding a high enq while s is high.
XNLATCHEN enq_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XNLATCHS enq_b s hold_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, s load
XNLATCHQ hold_n enq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPLATCHS hold_p s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, s load
XPLATCHQ hold_p enq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XPLATCHEN enq_b en hold_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static load
XPENQ enq enq_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, enq switches only on enable
XNENQ enq enq_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, enq switches only on enable

* CLOCK GATE
XPGATES clk_b s vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the current while s moves
XPGATEQ clk_b enq vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
XNGATES clk_b s gate_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, limits the current while s moves
XNGATEQ gate_n enq vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum

* OUTPUT
XPOUT clk clk_b vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum drives one dfxtp_1 CLK pin and its wiring in about 0.2 ns
XNOUT clk clk_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum drives one dfxtp_1 CLK pin and its wiring in about 0.2 ns

.ends
