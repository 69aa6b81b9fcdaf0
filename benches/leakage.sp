subring filter node under an assumed gate leakage

.include ../cells/subring_core.spice
.include reference.spice
.include trim_code.spice
.param vdd=1.8

* SUPPLIES
Vdd vdd 0 {vdd}

* REFERENCE
Vhold hold 0 0
Vgate_held gate_held 0 0
Vcomp_held comp_held 0 0
Xref ref_in hold gate_held comp_held 0 bench_reference

* CONTROLS
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vbyp byp_drive 0 0
Rbyp byp_drive byp 1k

* TRIM CODE
.param trim_code=64
Xcode trim6 trim5 trim4 trim3 trim2 trim1 trim0 vdd 0 trim_drive code={trim_code}

Xdut ref_in en byp trim6 trim5 trim4 trim3 trim2 trim1 trim0 out n1 n2 vbn vbp vdd 0 vdd 0 subring_core

* ASSUMED GATE LEAKAGE
* The kit's models have no gate tunnelling, so this fixture draws 1 fA out of vbn in its
* place. That is an assumed order of magnitude for the 400 um2 of thin oxide on vbn.
Ileak vbn 0 dc 1f ac 1

* A pull-up's gate sits below its channel at vdd, so on vbp the assumed leakage flows in.
Ileak_vbp vdd vbp dc 1f ac 0

* gmin would put 1e-12 S across every junction on vbn, a teraohm in parallel with the
* filter, so it is set far below the junctions' own conductance.
.option gmin=1e-18

.control
set num_threads=1

op
let iref_ua = i(v.xref.vpin)*1e6
let offset_mv = (v(ref_in) - v(vbn))*1e3
let vbp_offset_mv = (v(xdut.vbpd) - v(vbp))*1e3
print iref_ua offset_mv vbp_offset_mv

* resistance from vbn to iref, Cf open at 1 uHz
ac lin 1 1u 1u
let filter_r_gohm = mag(v(ref_in) - v(vbn))/1e9
print filter_r_gohm

* resistance from vbp to vbpd, one test current at a time
alter ileak acmag = 0
alter ileak_vbp acmag = 1
ac lin 1 1u 1u
let vbp_filter_r_gohm = mag(v(xdut.vbpd) - v(vbp))/1e9
print vbp_filter_r_gohm
.endc
.end
