bench reference servo into a diode, free, bounded and through source stepping

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice fs
.temp 70
.include ../../benches/reference.spice

Vhold hold 0 0
Vgate_held gate_held 0 0
Vcomp_held comp_held 0 0
Xref iref hold gate_held comp_held 0 bench_reference
XMdiode iref iref 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18

.control
set num_threads=1

op
let free_gate = v(xref.gate)
let free_ua = i(v.xref.vpin)*1e6
print free_gate free_ua

* A 0.3 V bound cannot give 1 uA.
alterparam bench_reference gate_max=0.3
reset
op
let bounded_gate = v(xref.gate)
let bounded_ua = i(v.xref.vpin)*1e6
print bounded_gate bounded_ua

* Without gmin stepping the solver goes straight to source stepping.
alterparam bench_reference gate_max=1.98
reset
option gminsteps=0
op
let stepped_gate = v(xref.gate)
let stepped_ua = i(v.xref.vpin)*1e6
print stepped_gate stepped_ua
.endc
.end
