obuf: duty, skew and power of the output buffer at 7.96 GHz, from the ring through restore, over four mismatch seeds

.csparam supply={vdd}

* SUPPLIES
Vsupply vdd 0 {vdd}
Vbuffer vdd_buffer 0 {vdd}

* BIAS LINE AND CONTROLS
* The fixed header's line copies a unit diode at 50 uA through an ideal buffer.
* It holds the line as the bias's filter does, and it settles at once in a run
* that solves no operating point.
Nunit unit unit vdd vdd pmos_slvt nfin=8 l=42n
Iunit unit 0 50u
Eline ib 0 unit 0 1
Vcontrol vctrl 0 0.2
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vrange1 range1 0 0
Vrange0 range0 0 0

* RING AND RESTORE
Xvtoi vctrl ib ihdr_fixed ihdr_tune vdd 0 vtoi
Xring ihdr_fixed ihdr_tune band3 band2 band1 band0 range1 range0 osc vdd 0 ring
Xrestore osc clk vdd 0 restore
Cdivider clk 0 2f

* DEVICE UNDER TEST
Xdut clk clkp clkn vdd_buffer 0 obuf
Cp clkp 0 20f
Cn clkn 0 20f

* START
* The ring's operating point fails at ff, so every run starts from these
* values with uic. One ring node is low and the next high. The band capacitors'
* bottom plates start at vdd, where the off ones are held; the switches of the
* on bands pull theirs down within a few picoseconds.
.ic v(xring.node1)=0 v(xring.node2)={vdd} v(osc)=0 v(xring.supply)={vdd}
.ic v(xring.xstage1.bottom3)={vdd} v(xring.xstage1.bottom2)={vdd} v(xring.xstage1.bottom1)={vdd} v(xring.xstage1.bottom0)={vdd}
.ic v(xring.xstage2.bottom3)={vdd} v(xring.xstage2.bottom2)={vdd} v(xring.xstage2.bottom1)={vdd} v(xring.xstage2.bottom0)={vdd}
.ic v(xring.xstage3.bottom3)={vdd} v(xring.xstage3.bottom2)={vdd} v(xring.xstage3.bottom1)={vdd} v(xring.xstage3.bottom0)={vdd}
.options method=trap chgtol=1e-17

.control
set noaskquit
* Vectors made after a run belong to that run's plot, so the search keeps its
* state in shell variables, which every plot sees.
let target = 7.96e9
let bottom = 0.2
let top = supply - 0.2
let half = supply/2
set failures = 0

* RANGE, BAND AND VCTRL
* Phase 0 walks up the ranges at the window's top until one reaches 7.96 GHz.
* Phase 1 walks down the bands from the fastest at the window's bottom to the
* first at or below 7.96 GHz. Phase 2 finds vctrl by secant steps between the
* window's bottom and top.
set phase = 0
set range = 0
set band = 0
set vctrl = $&top
set runs = 0
set f_bottom = 0
set f_top = 0
set v_bottom = $&bottom
set v_top = $&top
while $phase < 3
  let code = $range
  let r1 = floor(code/2)
  let r0 = code - 2*r1
  let code = $band
  let b3 = floor(code/8)
  let b2 = floor(code/4) - 2*b3
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  let level = r1*supply
  alter vrange1 dc = $&level
  let level = r0*supply
  alter vrange0 dc = $&level
  let level = b3*supply
  alter vband3 dc = $&level
  let level = b2*supply
  alter vband2 dc = $&level
  let level = b1*supply
  alter vband1 dc = $&level
  let level = b0*supply
  alter vband0 dc = $&level
  alter vcontrol dc = $vctrl
  tran 1p 2n 0 2p uic
  * the ring swings only up to its header's supply, so its own mid level is used
  let highest = -1
  let lowest = 1
  meas tran highest max v(osc) from=0.5n
  meas tran lowest min v(osc) from=0.5n
  let middle = (highest + lowest)/2
  let first = -1
  let last = -1
  meas tran first when v(osc)=$&middle rise=3
  meas tran last when v(osc)=$&middle rise=7
  if first < 0 | last <= first
    set failures = 1
    set phase = 3
    break
  end
  let frequency = 4/(last - first)
  set frequency = $&frequency
  setplot const
  destroy all
  let runs = $runs + 1
  set runs = $&runs
  if $runs > 30
    echo "obuf bench: no setting for 7.96 GHz in 30 runs"
    set failures = 1
    break
  end

  if $phase = 0
    if $frequency >= target
      set phase = 1
      set band = 0
      set vctrl = $&bottom
    else
      let code = $range + 1
      set range = $&code
      if $range > 3
        echo "obuf bench: no range reaches 7.96 GHz"
        set failures = 1
        break
      end
    end
    continue
  end

  if $phase = 1
    if $frequency <= target
      set f_bottom = $frequency
      set phase = 2
      set vctrl = $&top
    else
      let code = $band + 1
      set band = $&code
      if $band > 15
        echo "obuf bench: no band at or below 7.96 GHz"
        set failures = 1
        break
      end
    end
    continue
  end

  * phase 2: the first run gives the top's frequency, the rest secant steps
  if $f_top = 0
    set f_top = $frequency
    if $f_top < target
      echo "obuf bench: band $band does not reach 7.96 GHz at the window's top"
      set failures = 1
      break
    end
  else
    if abs($frequency - target) <= 10e6
      set phase = 3
      break
    end
    if $frequency < target
      set f_bottom = $frequency
      set v_bottom = $vctrl
    else
      set f_top = $frequency
      set v_top = $vctrl
    end
  end
  let guess = $v_bottom + (target - $f_bottom)*($v_top - $v_bottom)/($f_top - $f_bottom)
  set vctrl = $&guess
end

* MISMATCH DRAWS
* Draw 0 is the nominal buffer. Draws 1 to 4 give every transistor of restore
* and obuf a threshold offset of 10 mV sigma, in turn from the generator that
* the corner's fixed seed starts, so they repeat from run to run. A device added
* to either block must be added to the lists below.
set restore_devices = ( nup1 ndown1 nup2 ndown2 )
set obuf_devices = ( nin_p nin_n ntrue1_p ntrue1_n ntrue2_p ntrue2_n )
set obuf_devices = ( $obuf_devices ndrive_p1 ndrive_p2 ndrive_p3 ndrive_p4 ndrive_n1 ndrive_n2 ndrive_n3 ndrive_n4 )
set obuf_devices = ( $obuf_devices npass_n npass_p ncomp2_p ncomp2_n )
set obuf_devices = ( $obuf_devices ndrivc_p1 ndrivc_p2 ndrivc_p3 ndrivc_p4 ndrivc_n1 ndrivc_n2 ndrivc_n3 ndrivc_n4 )
set obuf_devices = ( $obuf_devices nxa_p nxa_n nxb_p nxb_n nxc_p nxc_n nxd_p nxd_n nxe_p nxe_n nxf_p nxf_n )
set obuf_devices = ( $obuf_devices npair_a1 npair_a2 npair_a3 npair_a4 npair_a5 npair_a6 npair_a7 npair_a8 )
set obuf_devices = ( $obuf_devices npair_b1 npair_b2 npair_b3 npair_b4 npair_b5 npair_b6 npair_b7 npair_b8 )
set obuf_devices = ( $obuf_devices nload_a1 nload_a2 nload_a3 nload_a4 nload_a5 nload_a6 nload_a7 nload_a8 )
set obuf_devices = ( $obuf_devices nload_b1 nload_b2 nload_b3 nload_b4 nload_b5 nload_b6 nload_b7 nload_b8 )

* The corrector settles within about 2 ns, so the duty is read over the eight
* cycles from 3.2 ns.
let period = 1/target
let settle = 3.2e-9
let cycles = 8
let stop = settle + (cycles + 1)*period
set duty_p_pct = 0
set duty_n_pct = 0
set duty_min_pct = 100
set duty_max_pct = 0
set skew_ps = 0
set obuf_power_mw = 0
set seed = 0
while $seed < 5 & $failures = 0
  if $seed = 0
    set sigma = 0
  else
    set sigma = 0.01
  end
  foreach device $restore_devices
    let offset = $sigma*sgauss(0)
    alter n.xrestore.$device delvtrand = $&offset
  end
  foreach device $obuf_devices
    let offset = $sigma*sgauss(0)
    alter n.xdut.$device delvtrand = $&offset
  end
  tran 1p $&const.stop 0 2p uic

  * DUTY AND SKEW
  let high_p = 0
  let high_n = 0
  let skew = 0
  let k = 0
  while k < cycles
    let start = settle + k*period
    let rp = -1
    let fp = -1
    let rn = -1
    let fn = -1
    meas tran rp when v(clkp)=$&half rise=1 td=$&start
    meas tran fp when v(clkp)=$&half fall=1 td=$&rp
    * the complement's edges nearest those of the true output
    let early = rp - period/2
    meas tran fn when v(clkn)=$&half fall=1 td=$&early
    meas tran rn when v(clkn)=$&half rise=1 td=$&fn
    if rp < 0 | fp < 0 | rn < 0 | fn < 0
      set failures = 1
    end
    let high_p = high_p + fp - rp
    let high_n = high_n + (period - (rn - fn))
    if abs(rp - fn) > skew
      let skew = abs(rp - fn)
    end
    if abs(rn - fp) > skew
      let skew = abs(rn - fp)
    end
    let k = k + 1
  end
  let current = 1
  let window_end = settle + cycles*period
  meas tran current avg i(vbuffer) from=$&settle to=$&window_end
  if current = 1
    set failures = 1
  end
  let duty_p = 100*high_p/(cycles*period)
  let duty_n = 100*high_n/(cycles*period)
  let power = -current*supply*1e3
  if $seed = 0
    set duty_p_pct = $&duty_p
    set duty_n_pct = $&duty_n
    set obuf_power_mw = $&power
  end
  let low = min(duty_p, duty_n)
  let high = max(duty_p, duty_n)
  if low < $duty_min_pct
    set duty_min_pct = $&low
  end
  if high > $duty_max_pct
    set duty_max_pct = $&high
  end
  let skew = skew*1e12
  if skew > $skew_ps
    set skew_ps = $&skew
  end
  setplot const
  destroy all
  let next = $seed + 1
  set seed = $&next
end

* FIGURES
if $failures = 0
  let frequency_ghz = $frequency/1e9
  let vctrl_v = $vctrl
  let range_code = $range
  let band_code = $band
  let duty_p_pct = $duty_p_pct
  let duty_n_pct = $duty_n_pct
  let duty_min_pct = $duty_min_pct
  let duty_max_pct = $duty_max_pct
  let skew_ps = $skew_ps
  let obuf_power_mw = $obuf_power_mw
  print frequency_ghz vctrl_v range_code band_code duty_p_pct duty_n_pct duty_min_pct duty_max_pct skew_ps obuf_power_mw
else
  echo "obuf bench: a setting search or a measure failed, no figures printed"
end
.endc
.end
