* subring sizing: gm/ID sweeps and unit mirror devices
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.options reltol=1e-4

* SUPPLIES
vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* GM/ID SWEEP
* The PMOS gate follows vdd - v(gn), so the one sweep gives |VGS| for both types.
vgn gn 0 0.6
egp gp 0 vdd gn 1

xnsvt_l0p5 half gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnsvt_l1 half gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnsvt_l2 half gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnsvt_l4 half gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnsvt_l6 half gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnsvt_l8 half gn 0 0 sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row

xnlvt_l0p5 half gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnlvt_l1 half gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnlvt_l2 half gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnlvt_l4 half gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnlvt_l6 half gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xnlvt_l8 half gn 0 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row

xpsvt_l0p5 half gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xpsvt_l1 half gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xpsvt_l2 half gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xpsvt_l4 half gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
* The ss section fails the BSIM4 check (pclm below zero) for pfet_01v8 at
* W = 1 um with L = 6 um or 8 um, so the ss_cold deck drops both rows.
xpsvt_l6 half gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xpsvt_l8 half gp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row

xplvt_l0p5 half gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xplvt_l1 half gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xplvt_l2 half gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xplvt_l4 half gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xplvt_l6 half gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
xplvt_l8 half gp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row

* UNIT DIODES
* Current sources are noiseless, so the input-referred noise of each diode,
* taken against its own 1 uA source, is the drain-current noise of the device.
iun 0 dn dc 1u ac 1
xun dn dn 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; cell NMOS unit
iup dp 0 dc 1u ac 1
xup dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cell PMOS unit

* REFERENCE DEVICE
* The gate voltage is trimmed to 1 uA in the control loop below. The sense
* source copies the drain current into v(ns), 1 V per A, for the noise run.
vdr dr 0 0.9
vgr gr 0 dc 0.6 ac 1
hsense ns 0 vdr 1
xref dr gr 0 0 sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bench reference

.control
set num_threads=1
set corner = tt
set wr_singlescale
set wr_vecnames

* SAVED QUANTITIES
foreach l 0p5 1 2 4 6 8
  save @m.xnsvt_l{$l}.msky130_fd_pr__nfet_01v8[id] @m.xnsvt_l{$l}.msky130_fd_pr__nfet_01v8[gm] @m.xnsvt_l{$l}.msky130_fd_pr__nfet_01v8[gds]
  save @m.xnlvt_l{$l}.msky130_fd_pr__nfet_01v8_lvt[id] @m.xnlvt_l{$l}.msky130_fd_pr__nfet_01v8_lvt[gm] @m.xnlvt_l{$l}.msky130_fd_pr__nfet_01v8_lvt[gds]
  save @m.xplvt_l{$l}.msky130_fd_pr__pfet_01v8_lvt[id] @m.xplvt_l{$l}.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xplvt_l{$l}.msky130_fd_pr__pfet_01v8_lvt[gds]
end
foreach l 0p5 1 2 4
  save @m.xpsvt_l{$l}.msky130_fd_pr__pfet_01v8[id] @m.xpsvt_l{$l}.msky130_fd_pr__pfet_01v8[gm] @m.xpsvt_l{$l}.msky130_fd_pr__pfet_01v8[gds]
end
save @m.xpsvt_l6.msky130_fd_pr__pfet_01v8[id] @m.xpsvt_l6.msky130_fd_pr__pfet_01v8[gm] @m.xpsvt_l6.msky130_fd_pr__pfet_01v8[gds]
save @m.xpsvt_l8.msky130_fd_pr__pfet_01v8[id] @m.xpsvt_l8.msky130_fd_pr__pfet_01v8[gm] @m.xpsvt_l8.msky130_fd_pr__pfet_01v8[gds]
save v(vdd) v(dn) v(dp) v(dr) v(gr) v(ns)
save @m.xun.msky130_fd_pr__nfet_01v8[id] @m.xun.msky130_fd_pr__nfet_01v8[gm] @m.xun.msky130_fd_pr__nfet_01v8[gds]
save @m.xup.msky130_fd_pr__pfet_01v8_lvt[id] @m.xup.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xup.msky130_fd_pr__pfet_01v8_lvt[gds]
save @m.xref.msky130_fd_pr__nfet_01v8[id] @m.xref.msky130_fd_pr__nfet_01v8[gm] @m.xref.msky130_fd_pr__nfet_01v8[gds]

* SWEEP
dc vgn 0.3 1.2 0.025
wrdata gmid_{$corner}.txt all

* REFERENCE GATE
* Newton steps on ln(id) converge from weak to strong inversion alike.
set vgate = 0.6
repeat 8
  alter vgr dc = $vgate
  op
  let ref_idev = @m.xref.msky130_fd_pr__nfet_01v8[id]
  let ref_step = ln(1e-6/ref_idev)*ref_idev/@m.xref.msky130_fd_pr__nfet_01v8[gm]
  let vnext = $vgate + ref_step
  set vgate = "$&vnext"
end

* OPERATING POINTS
let nunit_vgs = v(dn)
let nunit_id = @m.xun.msky130_fd_pr__nfet_01v8[id]
let nunit_gm = @m.xun.msky130_fd_pr__nfet_01v8[gm]
let punit_vgs = v(vdd) - v(dp)
let punit_id = @m.xup.msky130_fd_pr__pfet_01v8_lvt[id]
let punit_gm = @m.xup.msky130_fd_pr__pfet_01v8_lvt[gm]
let ref_vgs = v(gr)
let ref_vds = v(dr)
let ref_id = @m.xref.msky130_fd_pr__nfet_01v8[id]
let ref_gm = @m.xref.msky130_fd_pr__nfet_01v8[gm]
print nunit_vgs nunit_id nunit_gm punit_vgs punit_id punit_gm ref_vgs ref_vds ref_id ref_gm > units_{$corner}.txt

* NOISE AT 10 KHZ
* The save list above would leave the noise vectors out, so it is cleared.
delete all
noise v(dn) iun dec 1 1e4 1e4
let nunit_noise = inoise_spectrum
print nunit_noise >> units_{$corner}.txt
noise v(dp) iup dec 1 1e4 1e4
let punit_noise = inoise_spectrum
print punit_noise >> units_{$corner}.txt
noise v(ns) vgr dec 1 1e4 1e4
let ref_noise = onoise_spectrum
print ref_noise >> units_{$corner}.txt
.endc
.end
