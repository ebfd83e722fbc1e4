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
Xobuf clk clkp clkn vdd 0 obuf
Cserializer_p clkp 0 20f
Cserializer_n clkn 0 20f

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

* One node held low and the next high starts the ring away from its balanced point.
.ic v(xring.node1)=0 v(xring.node2)={vdd} v(osc)=0 v(xring.supply)={vdd}
.options method=trap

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

* RANGE, BAND AND WINDOW SWEEP
let range = 0
while range < 4
  let range_bit1 = floor(range/2)
  let range_bit0 = range - 2*range_bit1
  alter Vrange1 dc = supply*range_bit1
  alter Vrange0 dc = supply*range_bit0
  let band_period = 1/7e9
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

* Frequency rises with vctrl and falls by under 10 % a band, so each run and its
* 50 steps a period are sized from the last, at most 1 ps. Longer steps
* stopped runs at ss -40 C (3.6 ps) and ff -40 C (2 ps) on a time step too small
* in the bias.
* A run too short for its edges is repeated at twice and four times the length.
    let period = 1.15*band_period

    let point = 0
    while point < 4
      alter Vcontrol dc = window[point]
      let stretch = 1
      let done = 0
      while done = 0
        let stop = 10*period*stretch
        let largest = period/50
        if largest > 1e-12
          let largest = 1e-12
        end
        tran 0.5p $&stop 0 $&largest
        let start_edge = -1
        let end_edge = -1
        meas tran start_edge when v(osc)=0.2 rise=4
        meas tran end_edge when v(osc)=0.2 rise=9
        if start_edge > 0 and end_edge > start_edge
          let done = 1
        else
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
      let setting = 16*range + code
      if done = 1
        let index = 4*setting + point
        let measured = (end_edge - start_edge)/5
        let frequency[index] = 1e-9/measured
        let period = 1.1*measured
        if point = 0
          let band_period = measured
        end
        if point = 1 or point = 2
          let first = start_edge
          let last = end_edge
          meas tran current avg i(Vsupply) from=$&first to=$&last
          let power[setting] = power[setting] - 0.5*current*supply*1e3
        end
      else
        let failures = failures + 1
      end
      destroy all
      let point = point + 1
    end
    let code = code + 1
  end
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
