* phase-frequency detector: reset pulse, dead zone, input delays and power

* The supply ramps from 0 V because the dynamic flip-flops leave no unique DC state for the
* operating point at -40 C, and the first edge waits 3 ns for the reset-delay bias to settle.
.param period=3.2n edge=20p t0=3n
.param e1=0 e2=1p e3=-1p e4=5p e5=-5p e6=2p e7=-2p
Vsupply vdd 0 pwl(0 0 100p {vdd})

* SOURCES
* inverted at the source, each through one bench inverter of the size that drives the block
Vref ref_source 0 pulse({vdd} 0 {t0-edge/2} {edge} {edge} {period/2-edge} {period})
Vdivd divd_source 0 pwl(
+ 0 {vdd}
+ {t0-edge/2} {vdd} {t0+edge/2} 0 {t0+period/2-edge/2} 0 {t0+period/2+edge/2} {vdd}
+ {t0+1*period+e1-edge/2} {vdd} {t0+1*period+e1+edge/2} 0 {t0+1.5*period+e1-edge/2} 0 {t0+1.5*period+e1+edge/2} {vdd}
+ {t0+2*period+e2-edge/2} {vdd} {t0+2*period+e2+edge/2} 0 {t0+2.5*period+e2-edge/2} 0 {t0+2.5*period+e2+edge/2} {vdd}
+ {t0+3*period+e3-edge/2} {vdd} {t0+3*period+e3+edge/2} 0 {t0+3.5*period+e3-edge/2} 0 {t0+3.5*period+e3+edge/2} {vdd}
+ {t0+4*period+e4-edge/2} {vdd} {t0+4*period+e4+edge/2} 0 {t0+4.5*period+e4-edge/2} 0 {t0+4.5*period+e4+edge/2} {vdd}
+ {t0+5*period+e5-edge/2} {vdd} {t0+5*period+e5+edge/2} 0 {t0+5.5*period+e5-edge/2} 0 {t0+5.5*period+e5+edge/2} {vdd}
+ {t0+6*period+e6-edge/2} {vdd} {t0+6*period+e6+edge/2} 0 {t0+6.5*period+e6-edge/2} 0 {t0+6.5*period+e6+edge/2} {vdd}
+ {t0+7*period+e7-edge/2} {vdd} {t0+7*period+e7+edge/2} 0 {t0+7.5*period+e7-edge/2} 0 {t0+7.5*period+e7+edge/2} {vdd})
Vdrive vdrive 0 {vdd}
Nrefn ref ref_source 0 0 nmos_lvt nfin=2 l=21n
Nrefp ref ref_source vdrive vdrive pmos_lvt nfin=2 l=21n
Ndivdn divd divd_source 0 0 nmos_lvt nfin=2 l=21n
Ndivdp divd divd_source vdrive vdrive pmos_lvt nfin=2 l=21n
Cref ref 0 0.5f
Cdivd divd 0 0.5f

* DEVICE UNDER TEST
Xpfd ref divd up upb dn dnb vdd 0 pfd
* each output drives one 16-fin steering switch gate of the pump, about 1.2 fF
Cup up 0 1.2f
Cupb upb 0 1.2f
Cdn dn 0 1.2f
Cdnb dnb 0 1.2f

.options method=trap
.tran 0.2p {t0+8*period} 0 0.5p

.control
run
let half = 0.5*v(vdd)[length(time)-1]
let period = 3.2e-9
let t0 = 3e-9
let width_up = vector(8)
let width_dn = vector(8)
let delay_up = vector(8)
let delay_dn = vector(8)
let ok = 1

* EDGES OF EACH CYCLE
* cycle 0 settles, 1 has no phase error, then +1, -1, +5, -5, +2 and -2 ps of ref lead
let k = 0
while k lt 8
  let start = t0 + k*period - 0.2*period
  let stop = t0 + k*period + 0.4*period
  let ref_rise = -1
  let divd_rise = -1
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  meas tran ref_rise when v(ref)=$&half rise=1 from=$&start to=$&stop
  meas tran divd_rise when v(divd)=$&half rise=1 from=$&start to=$&stop
  meas tran up_rise when v(up)=$&half rise=1 from=$&start to=$&stop
  meas tran up_fall when v(up)=$&half fall=1 from=$&start to=$&stop
  meas tran dn_rise when v(dn)=$&half rise=1 from=$&start to=$&stop
  meas tran dn_fall when v(dn)=$&half fall=1 from=$&start to=$&stop
  if ref_rise lt start
    let ok = 0
  end
  if divd_rise lt start
    let ok = 0
  end
  if up_rise lt start
    let ok = 0
  end
  if up_fall lt up_rise
    let ok = 0
  end
  if dn_rise lt start
    let ok = 0
  end
  if dn_fall lt dn_rise
    let ok = 0
  end
  let width_up[k] = up_fall - up_rise
  let width_dn[k] = dn_fall - dn_rise
  let delay_up[k] = up_rise - ref_rise
  let delay_dn[k] = dn_rise - divd_rise
  let k = k + 1
end

* POWER OVER THE ZERO-ERROR CYCLE
let start = t0 + period - 0.2*period
let stop = t0 + 2*period - 0.2*period
let supply_current = -1
meas tran supply_current avg i(vsupply) from=$&start to=$&stop
if supply_current eq -1
  let ok = 0
end

* FIGURES
if ok eq 1
  let reset_ps = 1e12*max(width_up[1], width_dn[1])
  let net_p1_ps = 1e12*(width_up[2] - width_dn[2])
  let net_m1_ps = 1e12*(width_up[3] - width_dn[3])
  let net_p5_ps = 1e12*(width_up[4] - width_dn[4])
  let net_m5_ps = 1e12*(width_up[5] - width_dn[5])
  let gain_near_lock = 1e12*((width_up[6] - width_dn[6]) - (width_up[7] - width_dn[7]))/4
  let delay_ref_ps = 1e12*delay_up[1]
  let delay_divd_ps = 1e12*delay_dn[1]
  let pfd_power_uw = -1e6*supply_current*v(vdd)[length(time)-1]
  echo "reset_ps = $&reset_ps"
  echo "net_p1_ps = $&net_p1_ps"
  echo "net_m1_ps = $&net_m1_ps"
  echo "net_p5_ps = $&net_p5_ps"
  echo "net_m5_ps = $&net_m5_ps"
  echo "gain_near_lock = $&gain_near_lock"
  echo "delay_ref_ps = $&delay_ref_ps"
  echo "delay_divd_ps = $&delay_divd_ps"
  echo "pfd_power_uw = $&pfd_power_uw"
else
  echo "error: an edge of ref, divd, UP or DN was missing"
end
.endc

.end
