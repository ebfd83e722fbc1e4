* hold buffer settling, offset steps and leakage of the loop filter

* SUPPLY AND CONTROLS
* Select edges are 20 ps as from the logic. Edges of 20 ns or slower stall
* the transient with the timestep too small, so keep them fast.
Vdd vdd 0 {vdd}
Vholdsource hold_source 0 {vdd}
Vhighsource high_source 0 pwl(0 0 3u 0 3.00002u {vdd} 5u {vdd} 5.00002u 0)
Vlowsource low_source 0 pwl(0 0 5u 0 5.00002u {vdd})
Rhold hold_source vhold 1k
Rhigh high_source hold_hi 1k
Rlow low_source hold_lo 1k

* BIAS WITH CONSUMER DIODES
.subckt biasload vmid vdd
Xbias ib_cp ib_vtoi ib_uga ib_dtc vmid vdd vdd 0 bias
Ncp ib_cp ib_cp 0 0 nmos_lvt nfin=2 l=42n
Nvtoi 0 ib_vtoi vdd vdd pmos_slvt nfin=8 l=42n
Nuga ib_uga ib_uga 0 0 nmos_lvt nfin=2 l=42n
Ndtc ib_dtc ib_dtc 0 0 nmos_lvt nfin=2 l=42n
.ends biasload

* FROM 0 V, THEN THE OFFSET STEPS
Xbias_zero vmid_zero vdd biasload
Xlf_zero vctrl_zero vhold hold_hi hold_lo vmid_zero vdd 0 lf

* FROM VDD
Xbias_full vmid_full vdd biasload
Xlf_full vctrl_full vhold 0 0 vmid_full vdd 0 lf

* LEAKAGE WITH THE HOLD OFF
Xbias_leak vmid_leak vdd biasload
Eforce force 0 vmid_leak 0 1
Vleak force vctrl_leak 0
Vidle vdd_idle 0 {vdd}
Xlf_leak vctrl_leak 0 0 0 vmid_leak vdd_idle 0 lf

* OUTPUT CURRENT AT THE RAILS
Vsource vctrl_source 0 0
Xlf_source vctrl_source vhold 0 0 vmid_leak vdd 0 lf
Vsink vdd vctrl_sink 0
Xlf_sink vctrl_sink vhold 0 0 vmid_leak vdd 0 lf

.ic v(vctrl_zero)=0 v(xlf_zero.top)=0 v(vctrl_full)={vdd} v(xlf_full.top)={vdd}
.options method=trap
.tran 1n 7u 0 2n

.control
* a failed operating point leaves the guard at -1
let leak_na = -1
op
let leak_na = 1e9*abs(i(vleak))
let idle_power_uw = 1e6*abs(i(vidle))*v(vdd_idle)
let drive_ua = 1e6*i(vsource)
if 1e6*i(vsink) lt drive_ua
  let drive_ua = 1e6*i(vsink)
end
if leak_na ge 0
  echo "leak_na = $&leak_na"
  echo "idle_power_uw = $&idle_power_uw"
  echo "drive_ua = $&drive_ua"
end

* an aborted run leaves a short plot, so print nothing then
run
set finished = 0
if time[length(time)-1] ge 6.99u
  set finished = 1
end
let tolerance = 5m
let window_end = 3u

* held levels, averaged over the last 100 ns of each window
let last_mid = (time ge 2.9u) and (time le 3u)
let last_hi = (time ge 4.9u) and (time le 5u)
let last_lo = time ge 6.9u

* SETTLING AND ERROR FROM EACH START
let settle_worst = 0
let error_worst = 0
foreach start zero full
  let control = v(vctrl_{$start})
  let top = v(xlf_{$start}.top)
  let reference = v(vmid_{$start})
  let held = mean(control*last_mid)/mean(last_mid)
  let middle = mean(reference*last_mid)/mean(last_mid)
  let early = time le window_end
  let outside = (abs(control - held) gt tolerance) or (abs(top - held) gt tolerance)
  let settle = vecmax(time*outside*early)
  if settle gt settle_worst
    let settle_worst = settle
  end
  let error = abs(held - middle)
  if error gt error_worst
    let error_worst = error
  end
end

* OFFSET STEPS
let level_mid = mean(v(vctrl_zero)*last_mid)/mean(last_mid)
let level_hi = mean(v(vctrl_zero)*last_hi)/mean(last_hi)
let level_lo = mean(v(vctrl_zero)*last_lo)/mean(last_lo)

let settle_us = 1e6*settle_worst
let hold_err_mv = 1e3*error_worst
let step_hi_mv = 1e3*(level_hi - level_mid)
let step_lo_mv = 1e3*(level_lo - level_mid)
if $finished eq 1
  echo "settle_us = $&settle_us"
  echo "hold_err_mv = $&hold_err_mv"
  echo "step_hi_mv = $&step_hi_mv"
  echo "step_lo_mv = $&step_lo_mv"
end
.endc

.end
