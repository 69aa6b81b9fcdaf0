subring phase-noise estimate: starving-current noise and each path's weight on frequency, ring loaded by the buffer

.include ../cells/subring_core.spice
.include ../cells/subring_buf.spice
.include reference.spice
.include trim_drive.spice
.include noise_spectra.spice
* supply step and timing of the weight runs
.param step=3m
.param settle=1.5u
.param stop=3u
.csparam step={step}
.csparam settle={settle}
.csparam stop={stop}

* RING LOAD
* The buffer is wired as in the top but has its own supply, so its current stays out of
* both senses. The bench drives the core's en, and enq is left open. The top's route on out
* is the capacitance that the macro's extraction adds beyond the two cells' own.
Vbuf vdd_buf 0 {vdd}
Xbuf out vbn vbp en clk enq vdd_buf 0 subring_buf
Croute_out out 0 5.6f

* KICK
.ic v(n1)=0

.control
* WEIGHT OF EACH PATH
* A step on vddr moves only the pull-ups' current and a step on vssr only the NMOS
* starving current. Each path is stepped both ways, because frequency is curved against
* the NMOS current. The currents are taken with the ring held, as for the spectra, since
* the free ring's average vssr current only returns the pull-ups' charge.
let minus_step = -step
set minus_step_volts = "$&minus_step"
alter vpath_p dc = $&step
op
set held_p_low = $curplot
alter vpath_p dc = $minus_step_volts
op
set held_p_high = $curplot
alter vpath_p dc = 0
alter vpath_n dc = $&step
op
set held_n_low = $curplot
alter vpath_n dc = $minus_step_volts
op
set held_n_high = $curplot
alter vpath_n dc = 0
let path_p_low_a = {$held_p_low}.vpath_p#branch
let path_p_high_a = {$held_p_high}.vpath_p#branch
let path_n_low_a = {$held_n_low}.vpath_n#branch
let path_n_high_a = {$held_n_high}.vpath_n#branch
let step_v = step
wrdata weight_op.txt path_p_low_a path_p_high_a path_n_low_a path_n_high_a step_v

* The reference holds the gate that the servo solved with the filter in. byp stays high,
* so that no filter settles during the short runs.
alter vgate_held dc = $gate_volts
alter vcomp_held dc = $track_volts
alter vhold dc = 1
alter vbyp dc = $supply_volts
alter rring1 = 1e12
alter rring2 = 1e12
alter rring3 = 1e12
save out vdd vddr vssr vpath_p#branch vpath_n#branch

alter vpath_p dc = $&step
tran 0.1n $&stop $&settle
let path_p = i(vpath_p)
let path_n = i(vpath_n)
let vddr_drop = v(vdd) - v(vddr)
let vssr_rise = v(vssr)
wrdata weight_p_low.txt out path_p path_n vddr_drop vssr_rise

alter vpath_p dc = $minus_step_volts
tran 0.1n $&stop $&settle
let path_p = i(vpath_p)
let path_n = i(vpath_n)
let vddr_drop = v(vdd) - v(vddr)
let vssr_rise = v(vssr)
wrdata weight_p_high.txt out path_p path_n vddr_drop vssr_rise
alter vpath_p dc = 0

alter vpath_n dc = $&step
tran 0.1n $&stop $&settle
let path_p = i(vpath_p)
let path_n = i(vpath_n)
let vddr_drop = v(vdd) - v(vddr)
let vssr_rise = v(vssr)
wrdata weight_n_low.txt out path_p path_n vddr_drop vssr_rise

alter vpath_n dc = $minus_step_volts
tran 0.1n $&stop $&settle
let path_p = i(vpath_p)
let path_n = i(vpath_n)
let vddr_drop = v(vdd) - v(vddr)
let vssr_rise = v(vssr)
wrdata weight_n_high.txt out path_p path_n vddr_drop vssr_rise
.endc
.end
