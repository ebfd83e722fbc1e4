* charge pump driven by the PFD: net charge a cycle at zero phase error and static offset

* The pump and its bias start from their operating point on the steady rail. The PFD
* gets its own rail, ramped from 0 V, because its dynamic flip-flops leave no unique
* DC state (see the PFD bench). Cycles 1 to 3 have no phase error and cycle 4 has
* divd 100 ps late, which gives I_cp from the same run.
.param period=3.2n edge=20p t0=3n late=100p
Vsupply vdd 0 {vdd}
Vpfd_supply pfd_vdd 0 pwl(0 0 100p {vdd})
Vctrl vctrl 0 {vdd/2}

* BIAS CURRENTS
Vbias_rail bias_rail 0 {vdd}
Xbias ib ib_vtoi ib_uga ib_dtc vmid bias_rail bias_rail 0 bias
Vdtc_load ib_dtc 0 0.3

* SOURCES
* inverted at the source, each through one bench inverter of the size that drives the PFD
Vref ref_source 0 pulse({vdd} 0 {t0-edge/2} {edge} {edge} {period/2-edge} {period})
Vdivd divd_source 0 pwl(
+ 0 {vdd}
+ {t0-edge/2} {vdd} {t0+edge/2} 0 {t0+period/2-edge/2} 0 {t0+period/2+edge/2} {vdd}
+ {t0+1*period-edge/2} {vdd} {t0+1*period+edge/2} 0 {t0+1.5*period-edge/2} 0 {t0+1.5*period+edge/2} {vdd}
+ {t0+2*period-edge/2} {vdd} {t0+2*period+edge/2} 0 {t0+2.5*period-edge/2} 0 {t0+2.5*period+edge/2} {vdd}
+ {t0+3*period-edge/2} {vdd} {t0+3*period+edge/2} 0 {t0+3.5*period-edge/2} 0 {t0+3.5*period+edge/2} {vdd}
+ {t0+4*period+late-edge/2} {vdd} {t0+4*period+late+edge/2} 0 {t0+4.5*period-edge/2} 0 {t0+4.5*period+edge/2} {vdd})
Nrefn ref ref_source 0 0 nmos_lvt nfin=2 l=21n
Nrefp ref ref_source pfd_vdd pfd_vdd pmos_lvt nfin=2 l=21n
Ndivdn divd divd_source 0 0 nmos_lvt nfin=2 l=21n
Ndivdp divd divd_source pfd_vdd pfd_vdd pmos_lvt nfin=2 l=21n
Cref ref 0 0.5f
Cdivd divd 0 0.5f

* STATIC LOGIC LEVELS
* the operating code, 32
Vicp5 icp5 0 {vdd}
Vicp4 icp4 0 0
Vicp3 icp3 0 0
Vicp2 icp2 0 0
Vicp1 icp1 0 0
Vicp0 icp0 0 0
Vcp_en cp_en 0 {vdd}

* DEVICES UNDER TEST
Xpfd ref divd up upb dn dnb pfd_vdd 0 pfd
.include blocks/cp.sp
Xcp up upb dn dnb icp5 icp4 icp3 icp2 icp1 icp0 cp_en ib ib_uga vctrl vdd 0 cp

.options method=trap
.tran 0.2p {t0+5*period} 0 0.5p

.control
run
let half = 0.5*v(vdd)[length(time)-1]
let period = 3.2e-9
let t0 = 3e-9
let charge = vector(5)
let width_up = vector(5)
let width_dn = vector(5)
let ok = 1

* CHARGE AND PULSES OF EACH CYCLE
* UP into vctrl counts positive
let k = 1
while k lt 5
  let start = t0 + k*period - 0.2*period
  let stop = start + period
  let cycle_charge = 1
  let up_rise = -1
  let up_fall = -1
  let dn_rise = -1
  let dn_fall = -1
  meas tran cycle_charge integ i(vctrl) from=$&start to=$&stop
  meas tran up_rise when v(up)=$&half rise=1 from=$&start to=$&stop
  meas tran up_fall when v(up)=$&half fall=1 from=$&start to=$&stop
  meas tran dn_rise when v(dn)=$&half rise=1 from=$&start to=$&stop
  meas tran dn_fall when v(dn)=$&half fall=1 from=$&start to=$&stop
  if cycle_charge eq 1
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
  let charge[k] = cycle_charge
  let width_up[k] = up_fall - up_rise
  let width_dn[k] = dn_fall - dn_rise
  let k = k + 1
end

* FIGURES
* cycle 3 is the settled zero-error cycle, and cycle 4 less cycle 3 gives I_cp
if ok eq 1
  let net_fc = 1e15*charge[3]
  let drift_fc = 1e15*(charge[3] - charge[2])
  let icp_ua = 1e6*(charge[4] - charge[3])/((width_up[4] - width_dn[4]) - (width_up[3] - width_dn[3]))
  let offset_ps = 1e12*charge[3]/(1e-6*icp_ua)
  let offset_abs_ps = abs(offset_ps)
  let reset_ps = 1e12*max(width_up[3], width_dn[3])
  echo "net_charge_fc = $&net_fc"
  echo "net_drift_fc = $&drift_fc"
  echo "pulse_icp_ua = $&icp_ua"
  echo "offset_ps = $&offset_ps"
  echo "offset_abs_ps = $&offset_abs_ps"
  echo "pulse_reset_ps = $&reset_ps"
else
  echo "error: a cycle's charge, or an edge of UP or DN, was missing"
end
.endc

.end
