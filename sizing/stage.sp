* subring sizing: starved ring stage delay
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.param vdd=1.8
.temp 27
.options reltol=1e-4

* STARVED STAGE
* The pull-up is an always-on current source of half the pull-down's current, so the
* output moves whichever way the pull-down switch says and swings rail to rail.
.subckt starved_stage in out vdd vss vbp vcp vcn vbn
xps sp vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; PMOS unit
xpc out vcp sp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; weak inversion, small VSG
xni out in nc vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.45 ad=0.37 as=0.37 pd=3.1 ps=3.1 ; pull-down switch, sized for threshold mismatch
xnc nc vcn sn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; weak inversion, small VGS
xnsa sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; NMOS unit
xnsb sn vbn vss vss sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; NMOS unit
.ends

* SUPPLIES
* The ring has its own source, so i(vring) carries the ring current alone.
vring vdd 0 {vdd}
vbias vddb 0 {vdd}

* IDEAL BIAS
* The NMOS pair mirrors 1:2 from one diode unit fed Is/2, and the PMOS unit 1:1 from
* a diode unit fed Is/2. Each cascode gate comes from a diode fed Is/8, as in the cells.
ibn vddb vbn 1u
xbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.812 as=0.812 pd=6.18 ps=6.18 ; NMOS unit
icn vddb vcn 0.25u
xcn vcn vcn 0 0 sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; long, leaves about 0.23 V on the NMOS starve pair
ibp vbp 0 1u
xbp vbp vbp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58 ; PMOS unit
icp vcp 0 0.25u
xcp vcp vcp vddb vddb sky130_fd_pr__pfet_01v8_lvt w=0.84 l=6 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; leaves about 0.25 V on the PMOS starve unit

* RING
xs1 n1 n2 vdd 0 vbp vcp vcn vbn starved_stage
xs2 n2 n3 vdd 0 vbp vcp vcn vbn starved_stage
xs3 n3 n1 vdd 0 vbp vcp vcn vbn starved_stage

* ADDED LOAD
* Ideal, for the table only. The control loop sets 0, 10 or 20 fF.
cl1 n1 0 10f
cl2 n2 0 10f
cl3 n3 0 10f

* HEADROOM REPLICAS
* Two static stages with the output held at vdd/2, one per conducting path,
* show the VDS that each cascode leaves its starve pair.
vhalf half 0 {vdd/2}
xrn vddb half vddb 0 vbp vcp vcn vbn starved_stage
xrp 0 half vddb 0 vbp vcp vcn vbn starved_stage

* START
* The balanced operating point is metastable, so n1 is held low for the
* operating point and released at t = 0, as an enable would.
.ic v(n1)=0

.control
set num_threads=1
set corner = tt
set wr_singlescale
set wr_vecnames
save v(n1) i(vring) v(vddb) v(xrn.sn) v(xrp.sp)

* SWEEP OF IS AND LOAD
foreach is 1 2 3
  foreach cl 0 10 20
    let ibias = $is * 0.5e-6
    let icas = $is * 0.125e-6
    let cload = $cl * 1e-15
    alter ibn dc = $&ibias
    alter ibp dc = $&ibias
    alter icn dc = $&icas
    alter icp dc = $&icas
    alter cl1 = $&cload
    alter cl2 = $&cload
    alter cl3 = $&cload

    tran 0.2n 2u
    let vds_n = v(xrn.sn)
    let vsd_p = v(vddb) - v(xrp.sp)
    wrdata stage_{$corner}_is{$is}_cl{$cl}.txt v(n1) i(vring) vds_n vsd_p
  end
end
.endc
.end
