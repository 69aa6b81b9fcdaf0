subring starving-current noise, filter in and bypassed

.include ../cells/subring_core.spice
.include reference.spice
.param vdd=1.8

* SUPPLIES AND SENSES
Vdd vdd 0 {vdd}
Vpath_p vdd vddr 0
Vpath_n vssr 0 0
Hpath_p noise_p 0 Vpath_p 1
Hpath_n noise_n 0 Vpath_n 1
Vac ac_in 0 0 ac 1
Rac ac_in 0 1k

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

Xdut ref_in en byp out n1 n2 vbn vbp vddr vssr vdd 0 subring_core

* RING HOLD
* Bias fixture: the ring nets sit where both starving paths are saturated, so each
* path's current noise reaches its own supply pin.
Vring1 n1 0 {vdd - 0.6}
Vring2 n2 0 {vdd - 0.6}
Vring3 out 0 {vdd - 0.6}

.control
set num_threads=1

op
let iref_ua = i(v.xref.vpin)*1e6
let nfet_ua = -i(v.xref.vdrain)*1e6
let vbn_offset_mv = (v(ref_in) - v(vbn))*1e3
let supply = v(vdd)
set supply_volts = "$&supply"
print iref_ua nfet_ua vbn_offset_mv

* One frequency point gives a spectrum plot alone, which becomes the current plot.
noise v(noise_p) vac lin 1 10k 10k
set p_filtered = "$&onoise_spectrum"
noise v(noise_n) vac lin 1 10k 10k
set n_filtered = "$&onoise_spectrum"

alter vbyp dc = $supply_volts
noise v(noise_p) vac lin 1 10k 10k
set p_bypassed = "$&onoise_spectrum"
noise v(noise_n) vac lin 1 10k 10k
set n_bypassed = "$&onoise_spectrum"

let p_filtered_pa = $p_filtered*1e12
let n_filtered_pa = $n_filtered*1e12
let p_bypassed_pa = $p_bypassed*1e12
let n_bypassed_pa = $n_bypassed*1e12
let p_reduction_db = 20*log10($p_bypassed/$p_filtered)
let n_reduction_db = 20*log10($n_bypassed/$n_filtered)
let reduction_db = min(p_reduction_db, n_reduction_db)
print p_filtered_pa p_bypassed_pa n_filtered_pa n_bypassed_pa p_reduction_db n_reduction_db reduction_db
.endc
.end
