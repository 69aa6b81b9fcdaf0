bench reference servo set to other currents than its default, into a diode

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.include ../../benches/reference.spice

Vhold hold 0 0
Vgate_held gate_held 0 0
Vcomp_held comp_held 0 0
Xdefault idefault hold gate_held comp_held 0 bench_reference
Xhalf ihalf hold gate_held comp_held 0 bench_reference current=0.5e-6
Xdouble idouble hold gate_held comp_held 0 bench_reference current=2e-6
XMdefault idefault idefault 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18
XMhalf ihalf ihalf 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18
XMdouble idouble idouble 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.81 as=0.81 pd=6.18 ps=6.18

.control
set num_threads=1
op
let default_ua = i(v.xdefault.vpin)*1e6
let half_ua = i(v.xhalf.vpin)*1e6
let double_ua = i(v.xdouble.vpin)*1e6
print default_ua half_ua double_ua
.endc
.end
