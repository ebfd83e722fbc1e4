* charge pump currents, matching over the tuning window, servo step, leakage and mismatch seeds

* SUPPLY AND CONTROL VOLTAGE
Vsupply vdd 0 {vdd}
* the step at 5 ns is for the servo's transient only
Vctrl vctrl 0 dc {vdd/2} pwl(0 {vdd/2} 5n {vdd/2} 5.02n {vdd/2+0.01})

* BIAS CURRENTS
* from the bias block on its own rail, so I_cp carries the VDD/R law of ib_cp
Vbias_rail bias_rail 0 {vdd}
Xbias ib ib_vtoi ib_uga ib_dtc vmid bias_rail bias_rail 0 bias
Vdtc_load ib_dtc 0 0.3

* STATIC LOGIC LEVELS
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp5 icp5 0 {vdd}
Vicp4 icp4 0 0
Vicp3 icp3 0 0
Vicp2 icp2 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Vcp_en cp_en 0 {vdd}

* DEVICE UNDER TEST
.include blocks/cp.sp
Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 cp_en ib ib_uga vctrl vdd 0 cp

.options method=trap

.control
* every analysis opens a new plot, so running figures are kept in shell variables
set corner_temp = $temp
set ok = 1

* SERVO STEP
* vctrl steps up 10 mV with the pump idle at code 32, and the replica must follow
tran 10p 40n
let error = v(xcp.replica) - v(vctrl)
let final = error[length(error) - 1]
let after = time gt 5.02e-9
let away = abs(error - final) gt 0.5e-3
let settle = 1e9*(vecmax(time*after*away) - 5.02e-9)
let overshoot = 100*vecmax((error - final)*after)/0.01
if abs(final) gt 5e-3
  set ok = 0
end
set servo_settle = "$&settle"
set servo_overshoot = "$&overshoot"

op
let high = v(vdd)
let low_end = 0.2
let high_end = high - 0.2
let step_size = (high_end - low_end)/6
let sweep_stop = high_end + step_size/4
set high = "$&high"
set low_end = "$&low_end"
set high_end = "$&high_end"
set step_size = "$&step_size"
set sweep_stop = "$&sweep_stop"
set worst_vmid = 0
set worst_window = 0

* CURRENTS BY CODE
* every code at mid-supply; the operating code, 32 (about 59 uA at tt, near the
* code 30 that calibration picks there), also at seven points from 0.2 V to
* VDD - 0.2 V for the matching figures
let middle = $high/2
set middle = "$&middle"
alter vctrl dc = $middle
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  let bit5 = floor($code/32)
  let bit4 = floor($code/16) - 2*floor($code/32)
  let bit3 = floor($code/8) - 2*floor($code/16)
  let bit2 = floor($code/4) - 2*floor($code/8)
  let bit1 = floor($code/2) - 2*floor($code/4)
  let bit0 = $code - 2*floor($code/2)
  let level5 = $high*bit5
  let level4 = $high*bit4
  let level3 = $high*bit3
  let level2 = $high*bit2
  let level1 = $high*bit1
  let level0 = $high*bit0
  alter vicp5 dc = $&level5
  alter vicp4 dc = $&level4
  alter vicp3 dc = $&level3
  alter vicp2 dc = $&level2
  alter vicp1 dc = $&level1
  alter vicp0 dc = $&level0

  * UP alone
  alter vup dc = $high
  alter vupb dc = 0
  op
  let up_ua = 1e6*i(vctrl)
  set up_ua = "$&up_ua"
  alter vup dc = 0
  alter vupb dc = $high

  * DN alone
  alter vdn dc = $high
  alter vdnb dc = 0
  op
  let dn_ua = -1e6*i(vctrl)
  alter vdn dc = 0
  alter vdnb dc = $high
  echo "icp_ua_c$code = $up_ua"
  echo "idn_ua_c$code = $&dn_ua"
end

* OPERATING CODE OVER THE WINDOW
alter vicp5 dc = $high
foreach bit 4 3 2 1 0
  alter vicp$bit dc = 0
end
* Each sweep starts at mid-supply, where the code scan's points converge, and
* walks out to either end of the window. A sweep started at 0.2 V with UP on
* found no operating point at ff.
let sweep_low = $low_end - $step_size/4
set sweep_low = "$&sweep_low"
let down_step = -$step_size
set down_step = "$&down_step"
alter vup dc = $high
alter vupb dc = 0
dc vctrl $middle $sweep_low $down_step
let up_low = i(vctrl)
set up_low_plot = $curplot
dc vctrl $middle $sweep_stop $step_size
let up_high = i(vctrl)
set up_high_plot = $curplot
alter vup dc = 0
alter vupb dc = $high
alter vdn dc = $high
alter vdnb dc = 0
dc vctrl $middle $sweep_low $down_step
let dn_low = -i(vctrl)
set dn_low_plot = $curplot
dc vctrl $middle $sweep_stop $step_size
let dn_high = -i(vctrl)
alter vdn dc = 0
alter vdnb dc = $high

* the seven points in order from 0.2 V, mid-supply from the upward sweeps
let up_low = {$up_low_plot}.up_low
let up_high = {$up_high_plot}.up_high
let dn_low = {$dn_low_plot}.dn_low
let current_up = vector(7)
let current_dn = vector(7)
if length(up_low) ne 4 or length(up_high) ne 4 or length(dn_low) ne 4 or length(dn_high) ne 4
  set ok = 0
else
  let point = 0
  while point < 3
    let current_up[point] = up_low[3 - point]
    let current_dn[point] = dn_low[3 - point]
    let point = point + 1
  end
  while point < 7
    let current_up[point] = up_high[point - 3]
    let current_dn[point] = dn_high[point - 3]
    let point = point + 1
  end
end
if length(current_dn) ne 7
  set ok = 0
end
if vecmin(current_up) le 0
  set ok = 0
end
if vecmin(current_dn) le 0
  set ok = 0
end
let mismatch = 200*abs(current_up - current_dn)/(current_up + current_dn)
let window_worst = vecmax(mismatch)
let vmid_mismatch = mismatch[3]
set worst_window = "$&window_worst"
set worst_vmid = "$&vmid_mismatch"

* POWER AT FULL CURRENT
* the pump's own rail at code 63, both currents dumped, vctrl at mid-supply
alter vctrl dc = $middle
foreach bit 5 4 3 2 1 0
  alter vicp$bit dc = $high
end
op
let power = -1e6*i(vsupply)*v(vdd)
set power = "$&power"

* LEAKAGE
* into vctrl with cp_en low and UP and DN idle, at the corner's temperature and
* at 125 C, then at 125 C with the pump enabled and idle (the lock point between
* pulses) and with cp_en low while UP or DN is asserted
alter vcp_en dc = 0
op
let leak = 1e9*abs(i(vctrl))
set leak_off = "$&leak"
option temp = 125
op
let leak = 1e9*abs(i(vctrl))
set leak_hot = "$&leak"
alter vcp_en dc = $high
op
let leak = 1e9*abs(i(vctrl))
set leak_enabled_hot = "$&leak"
alter vcp_en dc = 0
set leak_driven_hot = 0
foreach drive 1 2
  let up_level = $high*($drive eq 1)
  let dn_level = $high*($drive eq 2)
  let upb_level = $high - up_level
  let dnb_level = $high - dn_level
  alter vup dc = $&up_level
  alter vupb dc = $&upb_level
  alter vdn dc = $&dn_level
  alter vdnb dc = $&dnb_level
  op
  let leak = 1e9*abs(i(vctrl))
  if leak gt $leak_driven_hot
    set leak_driven_hot = "$&leak"
  end
end
option temp = $corner_temp
alter vcp_en dc = $high
alter vup dc = 0
alter vupb dc = $high
alter vdn dc = 0
alter vdnb dc = $high

* MISMATCH SEEDS
* Every device of the pump and both amplifiers gets a threshold offset of 10 mV sigma, at
* code 32 and mid-supply. The offsets come from a Park-Miller sequence started from each seed
* and shaped by Box-Muller, so the eight samples are the same on every run.
* The old plots are dropped first: with the code scan's 130 plots still open,
* the interpreted draws took about 18 s of CPU a seed against 1 s.
destroy all
alter vicp5 dc = $high
foreach bit 4 3 2 1 0
  alter vicp$bit dc = 0
end
set worst_seed = 0
foreach seed 1 2 3 4 5 6 7 8
  let state = 1000003*$seed
  foreach device nugabias1 nugabias2 nugabias3 nugabias4 nmirror_n nmirror_p ncolumn_n1 ncolumn_n2 ncopy_n ntriode_n ncolumn_p1 ncolumn_p2 ncopy_p ntriode_p nswitchp_replica nswitchn_replica nupon nupoff ndnon ndnoff
    let state = 16807*state - 2147483647*floor(16807*state/2147483647)
    let first = state/2147483647
    let state = 16807*state - 2147483647*floor(16807*state/2147483647)
    let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
    set name = n.xcp.{$device}
    alter $name delvtrand = $&shift
  end
  foreach unit xreplicap1 xreplicap2 xsource2 xsource3a xsource3b xsource4a xsource4b xsource4c xsource4d xsource5a xsource5b xsource5c xsource5d xsource5e xsource5f xsource5g xsource5h
    foreach device nsource1 nsource2 nsource3 nsource4 ncascode
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let first = state/2147483647
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
      set name = n.xcp.{$unit}.{$device}
      alter $name delvtrand = $&shift
    end
  end
  foreach unit xreference xreplican1 xreplican2 xsink2 xsink3a xsink3b xsink4a xsink4b xsink4c xsink4d xsink5a xsink5b xsink5c xsink5d xsink5e xsink5f xsink5g xsink5h
    foreach device nsink1 nsink2 nsink3 nsink4 ncascode
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let first = state/2147483647
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
      set name = n.xcp.{$unit}.{$device}
      alter $name delvtrand = $&shift
    end
  end
  foreach device xsource1.nsource1 xsource1.nsource2 xsource1.ncascode xsource0.nsource1 xsource0.ncascode xsink1.nsink1 xsink1.nsink2 xsink1.ncascode xsink0.nsink1 xsink0.ncascode
    let state = 16807*state - 2147483647*floor(16807*state/2147483647)
    let first = state/2147483647
    let state = 16807*state - 2147483647*floor(16807*state/2147483647)
    let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
    set name = n.xcp.{$device}
    alter $name delvtrand = $&shift
  end
  foreach unit xenable0 xenable1 xenable2 xenable3 xenable4 xenable5
    foreach device nnandn1 nnandn2 nnandp1 nnandp2 ninvn ninvp
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let first = state/2147483647
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
      set name = n.xcp.{$unit}.{$device}
      alter $name delvtrand = $&shift
    end
  end
  foreach unit xgate0 xgate1 xgate2 xgate3 xgate4 xgate5
    foreach device npassnn npassnp noffn npasspn npasspp noffp
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let first = state/2147483647
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
      set name = n.xcp.{$unit}.{$device}
      alter $name delvtrand = $&shift
    end
  end
  foreach unit xservo xfollower
    foreach device ntailn1 ntailn2 npairn1 npairn2 nbiasn nbiasp ntailp1 ntailp2 npairp1 npairp2 nsource_p nmirror_p ncross_p nsink_n nmirror_n ncross_n noutp noutn
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let first = state/2147483647
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
      set name = n.xcp.{$unit}.{$device}
      alter $name delvtrand = $&shift
    end
  end

  alter vup dc = $high
  alter vupb dc = 0
  op
  let current_up = i(vctrl)
  set current_up = "$&current_up"
  alter vup dc = 0
  alter vupb dc = $high
  alter vdn dc = $high
  alter vdnb dc = 0
  op
  let current_up = $current_up
  let current_dn = -i(vctrl)
  alter vdn dc = 0
  alter vdnb dc = $high
  if current_up le 0
    set ok = 0
  end
  if current_dn le 0
    set ok = 0
  end
  let mismatch = 200*abs(current_up - current_dn)/(current_up + current_dn)
  echo "seed $seed mismatch $&mismatch %"
  if mismatch gt $worst_seed
    set worst_seed = "$&mismatch"
  end
end

* FIGURES
* a dead pump or a reversed current prints no figure
if $ok eq 1
  echo "mismatch_vmid_pct = $worst_vmid"
  echo "mismatch_window_pct = $worst_window"
  echo "leak_off_na = $leak_off"
  echo "leak_hot_na = $leak_hot"
  echo "leak_enabled_hot_na = $leak_enabled_hot"
  echo "leak_driven_hot_na = $leak_driven_hot"
  echo "servo_settle_ns = $servo_settle"
  echo "servo_overshoot_pct = $servo_overshoot"
  echo "cp_power_uw = $power"
  echo "mismatch_seed_max_pct = $worst_seed"
else
  echo "error: a pump current was zero or reversed, the window sweep was short, or the servo missed vctrl"
end
.endc

.end
