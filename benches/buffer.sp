subring_buf testbench: squaring, supply current and enable drop
.param vdd=1.8

* TIMING
.param period=62.5n
.param first={3u + period/16}
.param spacing={24*period + period/8}
.param lowtime={8*period}
.csparam period={period}
.csparam first={first}
.csparam spacing={spacing}
.csparam lowtime={lowtime}

* SUPPLIES
Vbuf vbuf 0 {vdd} $ buffer alone, gives idd_ua
Vcell vcell 0 {vdd} $ flip-flop and inverter
Vfix vfix 0 {vdd} $ bias fixture

* BIAS FIXTURE
* The core pulls vbn and vbp to the rails while enq is low. Two bench switches do it here.
Ibn 0 vbn 1u
XDN vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=2.8 l=6 ad=0.812 as=0.812 pd=6.18 ps=6.18
Ibp vbp 0 1u
XDP vbp vbp vfix vfix sky130_fd_pr__pfet_01v8_lvt w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
Soffn vbn 0 vfix enq offswitch
Soffp vfix vbp vfix enq offswitch
.model offswitch sw vt={vdd/2} vh=0 ron=100 roff=1e12

* STIMULUS
* Each en pulse falls 1/8 period later in the in cycle than the one before.
Vring ring 0 PULSE(0.1 {vdd-0.1} 0 20n 20n {period/2-20n} {period})
Rring ring in 1k
Ven enable 0 PULSE({vdd} 0 {first} 1n 1n {lowtime} {spacing})
Ren enable en 1k

XDUT in vbn vbp en clk enq vbuf 0 subring_buf
Cenq enq 0 10f $ core enable input, estimate

* LOAD
XFF clk d 0 0 vcell vcell q sky130_fd_sc_hd__dfxtp_1
XINV q 0 0 vcell vcell d sky130_fd_sc_hd__inv_1
* The divider has no reset, so its state is set for the operating point.
.ic v(q)=0

* A tight truncation error keeps the clk edge resolved under the 0.5 ns step ceiling.
.option trtol=1
.tran 0.05n 15u 0 0.5n

.control
set num_threads=1
save v(clk) v(q) v(vbuf) i(vbuf)
run

let vsup = mean(v(vbuf))
let half = 0.5*vsup
let low = 0.1*vsup
let high = 0.9*vsup
let unset = -1

* RUNNING CLOCK
* Sixteen whole periods of in, before the first drop.
let idd_avg = unset
meas tran idd_avg avg i(vbuf) from=2u to=3u > /dev/null
let clk_rise1 = unset
let clk_fall1 = unset
let clk_rise9 = unset
let q_rise1 = unset
let q_rise5 = unset
let rise_time = unset
meas tran clk_rise1 when v(clk)=$&half rise=1 from=2u > /dev/null
meas tran clk_fall1 when v(clk)=$&half fall=1 from=$&clk_rise1 > /dev/null
meas tran clk_rise9 when v(clk)=$&half rise=9 from=2u > /dev/null
meas tran q_rise1 when v(q)=$&half rise=1 from=2u > /dev/null
meas tran q_rise5 when v(q)=$&half rise=5 from=2u > /dev/null
meas tran rise_time trig v(clk) val=$&low rise=1 td=2u targ v(clk) val=$&high rise=1 td=2u > /dev/null

if idd_avg eq unset
  echo "idd_ua = failed"
else
  let idd_ua = -1e6*idd_avg
  print idd_ua
end
if (clk_rise1 eq unset) or (clk_fall1 eq unset) or (clk_rise9 eq unset)
  echo "duty_pct = failed"
else
  let clk_period = (clk_rise9 - clk_rise1)/8
  let duty_pct = 100*(clk_fall1 - clk_rise1)/clk_period
  print duty_pct
end
if (clk_rise1 eq unset) or (clk_rise9 eq unset) or (q_rise1 eq unset) or (q_rise5 eq unset)
  echo "divide_ratio = failed"
else
  let divide_ratio = ((q_rise5 - q_rise1)/4)/((clk_rise9 - clk_rise1)/8)
  print divide_ratio
end
if rise_time eq unset
  echo "clk_rise_ns = failed"
else
  let clk_rise_ns = 1e9*rise_time
  print clk_rise_ns
end

* ENABLE DROPS
* Every high pulse from three periods before a drop until en returns is timed, and clk must
* stay below 10% of the supply from one period after the drop until then.
let above = v(clk) gt half
let points = length(above)
let rising = above[1,points-1] gt above[0,points-2]
let edge_time = time[1,points-1]
let narrowest = 1
let timed = 1
let stopped = 1
let restarted = 1
let drop = 0
while drop lt 8
  let drop_time = first + drop*spacing
  let back_time = drop_time + lowtime
  let scan_from = drop_time - 3*period
  let scan_start = unset
  meas tran scan_start when v(clk)=$&half fall=1 from=$&scan_from > /dev/null
  let count = 0
  if scan_start ne unset
    let count = floor(mean(rising and (edge_time gt scan_start) and (edge_time le back_time))*(points-1) + 0.5)
  end
  let pulse = 1
  while pulse le count
    let pulse_rise = unset
    let pulse_fall = unset
    meas tran pulse_rise when v(clk)=$&half rise=$&pulse from=$&scan_start > /dev/null
    meas tran pulse_fall when v(clk)=$&half fall=1 from=$&pulse_rise > /dev/null
    if (pulse_rise eq unset) or (pulse_fall eq unset) or (pulse_fall lt pulse_rise)
      let timed = 0
    else
      if pulse_fall - pulse_rise lt narrowest
        let narrowest = pulse_fall - pulse_rise
      end
    end
    let pulse = pulse + 1
  end
  if count lt 2
    let timed = 0
  end
  let quiet = (time ge drop_time + period) and (time le back_time)
  if vecmax(v(clk)*quiet) ge low
    let stopped = 0
  end
  let again = floor(mean(rising and (edge_time gt back_time + 3*period) and (edge_time le back_time + 13*period))*(points-1) + 0.5)
  if again ne 10
    let restarted = 0
  end
  let drop = drop + 1
end
if timed
  let min_high_ns = 1e9*narrowest
  print min_high_ns
  print stopped
else
  echo "min_high_ns = failed"
  echo "stopped = failed"
end
print restarted
.endc

.end
