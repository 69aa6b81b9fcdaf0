* subring sizing: pseudo-resistors and filter capacitors
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.options reltol=1e-4
* Junction conductance, not gmin, must set the resistance at cold.
.options gmin=1e-18

* SUPPLIES
vdd vdd 0 {vdd}

* PMOS DIODE
* The unit at 1 uA sets vbpd. Every candidate sits with all four terminals there, so the
* NMOS and PMOS rows are read at the bias of the vbp filter.
idiode dp 0 dc 1u
xdiode dp dp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; cell PMOS unit
ebias vbpd 0 dp 0 1

* PSEUDO-RESISTORS
* W = 1 um, diode-connected with the body on the driven end. One amp of AC test current
* into the far end gives the resistance in volts.
itest_nlvt_l0p5 0 rnlvt_l0p5 dc 0 ac 1
xnlvt_l0p5 vbpd vbpd rnlvt_l0p5 vbpd sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
itest_nlvt_l1 0 rnlvt_l1 dc 0 ac 1
xnlvt_l1 vbpd vbpd rnlvt_l1 vbpd sky130_fd_pr__nfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
itest_nsvt_l0p5 0 rnsvt_l0p5 dc 0 ac 1
xnsvt_l0p5 vbpd vbpd rnsvt_l0p5 vbpd sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
itest_plvt_l0p5 0 rplvt_l0p5 dc 0 ac 1
xplvt_l0p5 vbpd vbpd rplvt_l0p5 vbpd sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
itest_plvt_l1 0 rplvt_l1 dc 0 ac 1
xplvt_l1 vbpd vbpd rplvt_l1 vbpd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row
itest_psvt_l0p5 0 rpsvt_l0p5 dc 0 ac 1
xpsvt_l0p5 vbpd vbpd rpsvt_l0p5 vbpd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; per-um table row

* CAPACITORS
* Gates at vbpd against vdd, 180 um2 each, driven through a sense source.
ecap_plvt drive_plvt 0 dp 0 1
vcap_plvt drive_plvt gate_plvt dc 0 ac 1
xcap_plvt vdd gate_plvt vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; cell capacitor
ecap_psvt drive_psvt 0 dp 0 1
vcap_psvt drive_psvt gate_psvt dc 0 ac 1
xcap_psvt vdd gate_psvt vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=15 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; same area
ecap_mim drive_mim 0 dp 0 1
vcap_mim drive_mim top_mim dc 0 ac 1
xcap_mim top_mim vdd sky130_fd_pr__cap_mim_m3_1 w=12 l=15 ; same area

.control
set num_threads=1
set corner = tt

op
let diode_vsg = v(vdd) - v(dp)
print diode_vsg > filter_{$corner}.txt

ac lin 1 1u 1u
foreach device nlvt_l0p5 nlvt_l1 nsvt_l0p5 plvt_l0p5 plvt_l1 psvt_l0p5
  let r_{$device} = mag(v(r{$device}))
  print r_{$device} >> filter_{$corner}.txt
end

ac lin 1 1k 1k
foreach device plvt psvt mim
  let c_{$device} = mag(i(vcap_{$device}))/(2*pi*1e3)
  print c_{$device} >> filter_{$corner}.txt
end
.endc
.end
