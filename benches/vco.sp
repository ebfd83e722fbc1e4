oscillator bench: bias, vtoi, ring and restore over 4 ranges, 16 bands and the tuning window

* SUPPLIES AND BIAS
* fast is low, as the loop runs. Each run's operating point then settles the
* fixed header's line on its filter with the headers' leakage through it.
Vsupply vdd 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}
Vfast fast 0 0
Xbias ib_cp ib 0 0 vmid fast vdd_bias 0 bias
Vcp_load ib_cp 0 0.3
.csparam supply = {vdd}

* CONTROLS
Vcontrol vctrl 0 0.35
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0
Vrange1 range1 0 0
Vrange0 range0 0 0

* DEVICE UNDER TEST
Xvtoi vctrl ib ihdr_fixed ihdr_tune vdd 0 vtoi
Xring ihdr_fixed ihdr_tune band3 band2 band1 band0 range1 range0 osc vdd 0 ring
Xrestore osc clk vdd 0 restore

* LOADS
Xdivider_input clk vdd 0 divider_input
Xobuf_input clk vdd 0 obuf_input

* the divider's own clock buffer, as in the mmd, into 20 fins of gate for its first cell
.subckt divider_input clk vdd vss
Nbuffer1_p clk_b clk vdd vdd pmos_slvt nfin=2 l=21n
Nbuffer1_n clk_b clk vss vss nmos_slvt nfin=2 l=21n
Nbuffer2_p clk_first clk_b vdd vdd pmos_slvt nfin=4 l=21n
Nbuffer2_n clk_first clk_b vss vss nmos_slvt nfin=4 l=21n
Nfirst_p first clk_first vdd vdd pmos_slvt nfin=8 l=21n
Nfirst_n first clk_first vss vss nmos_slvt nfin=12 l=21n
Cclk_b clk_b vss {cwire}
Cclk_first clk_first vss {cwire}
Cfirst first vss {cwire}
.ends divider_input

* obuf's input stage, all that restore sees of obuf, with the true path's first
* inverter and the complement's pass gate on mid. The corrector holds control at
* the first inverter's trip point, here a divider at half the supply. The rest
* of obuf would nearly double the deck's devices and changes the ring's
* frequency by under 1e-5.
.subckt obuf_input clk vdd vss
Rsoften clk soft {1.5k*rscale}
Csoften soft vss {4f*cscale}
Ccouple soft in {8f*cscale}
Rbias control in {5k*rscale}
Rcontrol_top vdd control {40k*rscale}
Rcontrol_bottom control vss {40k*rscale}
Nin_p mid in vdd vdd pmos_lvt nfin=3 l=21n
Nin_n mid in vss vss nmos_lvt nfin=4 l=21n
Ntrue1_p true1 mid vdd vdd pmos_lvt nfin=6 l=21n
Ntrue1_n true1 mid vss vss nmos_lvt nfin=4 l=21n
Npass_n pass vdd mid vss nmos_lvt nfin=4 l=21n
Npass_p pass vss mid vdd pmos_lvt nfin=4 l=21n
Cin in vss {cwire}
Cmid mid vss {cwire}
Ctrue1 true1 vss {cwire}
Cpass pass vss {cwire}
Ccontrol control vss {cwire}
.ends obuf_input

* One node held low and the next high starts the ring away from its balanced point.
* The ring's supply is left at its own DC level. Held at vdd, it stopped a run on
* a time step too small 5 fs after the start.
.ic v(xring.node1)=0 v(xring.node2)={vdd} v(osc)=0
* Each setting's operating point starts from gmin stepping (noopiter): from
* the last run's state plain Newton once ended with obuf's input stage at
* -6e18 V at ss 125 C, and that run stopped 5 fs in.
.options method=trap noopiter

.control
set noaskquit
save v(osc) v(clk) i(Vsupply)

* WINDOW POINTS
let middle = supply/2
let window = vector(4)
let window[0] = 0.2
let window[1] = middle - 0.05
let window[2] = middle + 0.05
let window[3] = supply - 0.2

* Index 4*(16*range + band) + point; 64 settings of range and band.
* The frequency at vmid is the mean of the two points beside it.
let frequency = vector(256)*0
let power = vector(64)*0
let failures = 0
let tries = 0

* One transient a setting walks the four window points as a staircase of
* vctrl. Each point is held for a few of its periods, sized from the same point
* of the last setting run, since frequency rises with vctrl and falls by under
* 6 % a band. The first setting assumes 5 GHz everywhere.
let estimate = vector(4)*0 + 1.1/5e9
let begin = vector(5)*0
let stair = vector(16)*0
let ramp = 10p
let first_edge = vector(4)*0
let last_edge = vector(4)*0

* RANGE, BAND AND WINDOW SWEEP
let range = 0
while range < 4
  let range_bit1 = floor(range/2)
  let range_bit0 = range - 2*range_bit1
  alter Vrange1 dc = supply*range_bit1
  alter Vrange0 dc = supply*range_bit0
  let range_estimate = estimate
  let code = 0
  while code < 16
    let bit3 = floor(code/8)
    let bit2 = floor(code/4) - 2*bit3
    let bit1 = floor(code/2) - 2*floor(code/4)
    let bit0 = code - 2*floor(code/2)
    alter Vband3 dc = supply*bit3
    alter Vband2 dc = supply*bit2
    alter Vband1 dc = supply*bit1
    alter Vband0 dc = supply*bit0
    let setting = 16*range + code

* The first point is read on rises 4 to 6 after the start, as every point was
* when each had a run of its own. A later point is read on the first two whole
* periods after its step, which are within 0.02 % of the next few.
* A run too short for its edges is repeated at twice and four times the length.
    let stretch = 1
    let done = 0
    while done = 0
      let begin[1] = 6*estimate[0]*stretch
      let begin[2] = begin[1] + 3.2*estimate[1]*stretch
      let begin[3] = begin[2] + 3.2*estimate[2]*stretch
      let begin[4] = begin[3] + 3.2*estimate[3]*stretch
      let stop = begin[4] + 0.3*estimate[3]*stretch
      let point = 0
      while point < 4
        let stair[4*point] = begin[point]
        let stair[4*point + 1] = window[point]
        let stair[4*point + 2] = begin[point + 1]
        let stair[4*point + 3] = window[point]
        if point > 0
          let stair[4*point] = begin[point] + ramp
        end
        let point = point + 1
      end
      alter @Vcontrol[pwl] = stair

* 50 steps a period, at most 1.5 ps. Longer steps stopped runs at ss -40 C
* (3.6 ps), ff -40 C (2 ps) and tt (3 ps) on a time step too small in the bias.
* 1.5 ps reads the ring within 0.02 % of 1 ps, as close as 1 ps reads to 0.5 ps.
      let largest = estimate[3]/(50*1.1)
      if largest > 1.5e-12
        let largest = 1.5e-12
      end
      tran 0.5p $&stop 0 $&largest

      let done = 1
      let point = 0
      while point < 4
        let start_edge = -1
        let end_edge = -1
        if point = 0
          meas tran start_edge when v(osc)=0.2 rise=4
          meas tran end_edge when v(osc)=0.2 rise=6
        else
          let from = begin[point] + ramp
          meas tran start_edge when v(osc)=0.2 rise=1 td=$&from
          meas tran end_edge when v(osc)=0.2 rise=3 td=$&from
        end
        let first_edge[point] = start_edge
        let last_edge[point] = end_edge
        if start_edge < begin[point] or end_edge > begin[point + 1] or end_edge <= start_edge
          let done = 0
        end
        let point = point + 1
      end
      if done = 0
        let stretch = 2*stretch
        let tries = tries + 1
        if stretch > 4
          let done = 2
        end
      end
      if done = 0
        destroy all
      end
    end

    if done = 1
      let point = 0
      while point < 4
        let measured = (last_edge[point] - first_edge[point])/2
        let frequency[4*setting + point] = 1e-9/measured
        let estimate[point] = 1.1*measured
        if point = 1 or point = 2
          let first = first_edge[point]
          let last = last_edge[point]
          meas tran current avg i(Vsupply) from=$&first to=$&last
          let power[setting] = power[setting] - 0.5*current*supply*1e3
        end
        let point = point + 1
      end
      if code = 0
        let range_estimate = estimate
      end
    else
      let failures = failures + 1
    end
    destroy all
    let code = code + 1
  end

* A higher range runs faster, so the last range's first band sizes the next.
  let estimate = range_estimate
  let range = range + 1
end

* FIGURES
if failures > 0
  echo "vco bench: $&failures runs did not oscillate, no figures printed"
else
  set ghz = "_ghz"
  set ghzv = "_ghzv"
  set under = "_b"
  let fmin = 1e9
  let fmax = 0
* The least span of all 64 settings is the row's figure. The least span of a
* setting the search can lock in, one reaching into 7.0 to 8.0 GHz, is printed
* beside it.
  let span_least = 1e9
  let span_all = 1e9
  let variation = 0
  let setting = 0
  while setting < 64
    let low = frequency[4*setting]
    let high = frequency[4*setting + 3]
    let centre = (frequency[4*setting + 1] + frequency[4*setting + 2])/2
    let kmiddle = (frequency[4*setting + 2] - frequency[4*setting + 1])/0.1
    let range = floor(setting/16)
    let code = setting - 16*range
    set rname = "$&range"
    set bname = "$&code"
    echo "f_lo_r$rname$under$bname$ghz = $&low"
    echo "f_mid_r$rname$under$bname$ghz = $&centre"
    echo "f_hi_r$rname$under$bname$ghz = $&high"
    echo "kvco_mid_r$rname$under$bname$ghzv = $&kmiddle"
    if high - low < span_all
      let span_all = high - low
    end
    if high >= 7 and low <= 8 and high - low < span_least
      let span_least = high - low
    end
    let point = 0
    while point < 4
      let f = frequency[4*setting + point]
      if f < fmin
        let fmin = f
      end
      if f > fmax
        let fmax = f
      end
      if point < 3
        let slope = (frequency[4*setting + point + 1] - f)/(window[point + 1] - window[point])
        let deviation = abs(slope/kmiddle - 1)*100
        if deviation > variation
          let variation = deviation
        end
      end
      let point = point + 1
    end
    let setting = setting + 1
  end

* OVERLAP IN THE SEARCH ORDER
* The search sets the range first and then walks the band code, whose
* frequency falls as the code rises, so neighbours are codes b and b + 1 of
* one range.
  let overlap = 1e9
  let range = 0
  while range < 4
    let code = 0
    while code < 15
      let upper = 16*range + code
      let lower = upper + 1
      let span_lower = frequency[4*lower + 3] - frequency[4*lower]
      let span_upper = frequency[4*upper + 3] - frequency[4*upper]
      let span = span_lower
      if span_upper < span
        let span = span_upper
      end
      let share = (frequency[4*lower + 3] - frequency[4*upper])/span*100
      if share < overlap
        let overlap = share
      end
      let code = code + 1
    end
    let range = range + 1
  end

* LOCKING SETTING
* the setting whose vmid frequency is nearest 7.98 GHz among those that reach it in the window
  let near798 = -1
  let best = 1e9
  let setting = 0
  while setting < 64
    let centre = (frequency[4*setting + 1] + frequency[4*setting + 2])/2
    if frequency[4*setting] <= 7.98 and frequency[4*setting + 3] >= 7.98
      if abs(centre - 7.98) < best
        let best = abs(centre - 7.98)
        let near798 = setting
      end
    end
    let setting = setting + 1
  end

  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_min_pct = $&overlap"
  echo "span_min_ghz = $&span_all"
  echo "span_lock_min_ghz = $&span_least"
  echo "kvco_var_pct = $&variation"
  echo "runs_repeated = $&tries"
  if near798 >= 0
    let range798 = floor(near798/16)
    let band798 = near798 - 16*range798
    let kvco_lock = (frequency[4*near798 + 2] - frequency[4*near798 + 1])/0.1
    let power_lock = power[near798]
    echo "range_798 = $&range798"
    echo "band_798 = $&band798"
    echo "kvco_lock_ghzv = $&kvco_lock"
    echo "power_mw = $&power_lock"
  else
    echo "vco bench: no setting covers 7.98 GHz"
  end
end
.endc
.end
