* BENCH REFERENCE
* Stands for the chip's 1 uA bias. The nfet's drain-current noise is copied into iref by a
* noiseless current-controlled source, and the 1 MOhm gives the output resistance. Its DC
* current comes from a noiseless source that tracks V(iref) below a microhertz, so the nfet
* itself carries exactly the servoed 1.000 uA. The parameter current sets another (the model
* bench's sweep); every other bench keeps its default.
*
* hold = 0: servo acts (.op and .noise, crossover far below 1 Hz)
* hold = 1: gate and resistor current are taken from gate_held and comp_held, which the deck
*           sets from an operating point solved with en high before any transient
.subckt bench_reference iref hold gate_held comp_held vss gate_max=1.98 current=1e-6

* noise device at a fixed drain voltage
Vdrain drain vss 0.9
XMref drain gate vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Fcopy vss node Vdrain -1

* output resistance and its DC current
R1meg node vss 1meg
Bcomp vss node I = ((1 - v(hold))*v(track) + v(hold)*v(comp_held))/1meg
Btrack vss track I = 1e-6*((1 - v(hold))*(v(node) - v(track)) - v(hold)*v(track))
Ctrack track vss 1

* servo: diode current of exactly 1.000 uA (current)
* The servo node has no DC path of its own. When gmin stepping fails, source stepping
* finds it singular (the nfet has no gain at zero drain voltage) and the fallback transient
* op leaves the gate anywhere, 1000 V in a run without gmin stepping. The clamp holds it
* within a microvolt of the nfet's rated 0 to 1.98 V. Where the current needs more, the gate
* stays at the bound and the printed diode current shows the shortfall.
Vpin node iref 0
Bservo vss servo I = 1e-3*((1 - v(hold))*({current} - i(Vpin)) - v(hold)*v(servo))
+ - 1e-3*(uramp(v(servo) - gate_max) - uramp(-v(servo)))
Cservo servo vss 1
Bgate gate vss V = (1 - v(hold))*v(servo) + v(hold)*v(gate_held)
.ends bench_reference
