* charge pump currents, matching over the tuning window, leakage and mismatch seeds

* SUPPLY AND CONTROL VOLTAGE
Vsupply vdd 0 {vdd}
Vctrl vctrl 0 {vdd/2}

* BIAS CURRENTS
* 10 uA each from a separate rail with 100 Mohm of output resistance, as a mirror output would give
Vbias_rail bias_rail 0 {vdd}
Iib bias_rail ib 10u
Rib bias_rail ib 100meg
Iib_uga bias_rail ib_uga 10u
Rib_uga bias_rail ib_uga 100meg

* STATIC LOGIC LEVELS
Vup up 0 0
Vupb upb 0 {vdd}
Vdn dn 0 0
Vdnb dnb 0 {vdd}
Vicp3 icp3 0 0
Vicp2 icp2 0 {vdd}
Vicp1 icp1 0 {vdd}
Vicp0 icp0 0 {vdd}
Vcp_en cp_en 0 {vdd}

* DEVICE UNDER TEST
.include blocks/cp.sp
Xcp up upb dn dnb icp3 icp2 icp1 icp0 cp_en ib ib_uga vctrl vdd 0 cp

.options method=trap
.op

.control
* every analysis opens a new plot, so running figures are kept in shell variables
op
let high = v(vdd)
let low_end = 0.2
let high_end = high - 0.2
let step_size = (high_end - low_end)/6
set high = "$&high"
set low_end = "$&low_end"
set high_end = "$&high_end"
set step_size = "$&step_size"
set ok = 1
set worst_vmid = 0
set worst_window = 0

* CURRENTS BY CODE OVER THE WINDOW
* seven points from 0.2 V to VDD - 0.2 V, the fourth at mid-supply
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let bit3 = floor($code/8)
  let bit2 = floor($code/4) - 2*bit3
  let bit1 = floor($code/2) - 4*bit3 - 2*bit2
  let bit0 = $code - 8*bit3 - 4*bit2 - 2*bit1
  let level3 = $high*bit3
  let level2 = $high*bit2
  let level1 = $high*bit1
  let level0 = $high*bit0
  alter vicp3 dc = $&level3
  alter vicp2 dc = $&level2
  alter vicp1 dc = $&level1
  alter vicp0 dc = $&level0

  * UP alone
  alter vup dc = $high
  alter vupb dc = 0
  alter vdn dc = 0
  alter vdnb dc = $high
  dc vctrl $low_end $high_end $step_size
  let current_up = i(vctrl)
  set up_plot = $curplot

  * DN alone
  alter vup dc = 0
  alter vupb dc = $high
  alter vdn dc = $high
  alter vdnb dc = 0
  dc vctrl $low_end $high_end $step_size
  let current_up = {$up_plot}.current_up
  let current_dn = -i(vctrl)
  alter vdn dc = 0
  alter vdnb dc = $high

  if vecmin(current_up) le 0
    set ok = 0
  end
  if vecmin(current_dn) le 0
    set ok = 0
  end
  let mismatch = 200*abs(current_up - current_dn)/(current_up + current_dn)
  let window_worst = vecmax(mismatch)
  let vmid_mismatch = mismatch[3]
  if window_worst gt $worst_window
    set worst_window = "$&window_worst"
  end
  if vmid_mismatch gt $worst_vmid
    set worst_vmid = "$&vmid_mismatch"
  end
  let up_ua = 1e6*current_up[3]
  let dn_ua = 1e6*current_dn[3]
  echo "iup_ua_c$code = $&up_ua"
  echo "idn_ua_c$code = $&dn_ua"
end

* POWER AT FULL CURRENT
* the pump's own rail at code 15, both currents dumped, vctrl at mid-supply
let middle = $high/2
alter vctrl dc = $&middle
op
let power = -1e6*i(vsupply)*v(vdd)
set power = "$&power"

* LEAKAGE WITH THE PUMP OFF
alter vcp_en dc = 0
set worst_leak = 0
foreach drive 0 1 2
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
  if leak gt $worst_leak
    set worst_leak = "$&leak"
  end
end
alter vcp_en dc = $high
alter vup dc = 0
alter vupb dc = $high
alter vdn dc = 0
alter vdnb dc = $high

* MISMATCH SEEDS
* Every device of the pump and both amplifiers gets a threshold offset of 10 mV sigma, at
* code 7 and mid-supply. The offsets come from a Park-Miller sequence started from each seed
* and shaped by Box-Muller, so the eight samples are the same on every run.
alter vicp3 dc = 0
alter vicp2 dc = $high
alter vicp1 dc = $high
alter vicp0 dc = $high
set worst_seed = 0
foreach seed 1 2 3 4 5 6 7 8
  let state = 1000003*$seed
  foreach device nbias1 nbias2 nbias3 nbias4 nugabias1 nugabias2 nugabias3 nugabias4 nreferencen1 nreferencen2 nreferencen3 nreferencen4 nreferencep1 nreferencep2 nreferencep3 nreferencep4 nswitchp_replica nswitchn_replica nupon nupoff ndnon ndnoff
    let state = 16807*state - 2147483647*floor(16807*state/2147483647)
    let first = state/2147483647
    let state = 16807*state - 2147483647*floor(16807*state/2147483647)
    let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
    set name = n.xcp.{$device}
    alter $name delvtrand = $&shift
  end
  foreach unit xreplicap1 xreplicap2 xsourcebase xsource0 xsource1a xsource1b xsource2a xsource2b xsource2c xsource2d xsource3a xsource3b xsource3c xsource3d xsource3e xsource3f xsource3g xsource3h
    foreach device nsource1 nsource2 nsource3 nsource4 ncascode
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let first = state/2147483647
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
      set name = n.xcp.{$unit}.{$device}
      alter $name delvtrand = $&shift
    end
  end
  foreach unit xreplican1 xreplican2 xsinkbase xsink0 xsink1a xsink1b xsink2a xsink2b xsink2c xsink2d xsink3a xsink3b xsink3c xsink3d xsink3e xsink3f xsink3g xsink3h
    foreach device nsink1 nsink2 nsink3 nsink4 ncascode
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let first = state/2147483647
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
      set name = n.xcp.{$unit}.{$device}
      alter $name delvtrand = $&shift
    end
  end
  foreach unit xenablebase xenable0 xenable1 xenable2 xenable3
    foreach device nnandn1 nnandn2 nnandp1 nnandp2 ninvn ninvp
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let first = state/2147483647
      let state = 16807*state - 2147483647*floor(16807*state/2147483647)
      let shift = 0.01*sqrt(-2*ln(first))*cos(2*pi*state/2147483647)
      set name = n.xcp.{$unit}.{$device}
      alter $name delvtrand = $&shift
    end
  end
  foreach unit xgatebase xgate0 xgate1 xgate2 xgate3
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
    foreach device ntailn1 ntailn2 npairn1 npairn2 nmirrorp1 nmirrorp2 nbiasn nbiasp ntailp1 ntailp2 npairp1 npairp2 nmirrorn1 nmirrorn2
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
  echo "leak_off_na = $worst_leak"
  echo "cp_power_uw = $power"
  echo "mismatch_seed_max_pct = $worst_seed"
else
  echo "error: a pump current was zero or reversed"
end
.endc

.end
