oscillator bench: vtoi, ring and restore over 16 bands and the tuning window

* SUPPLIES AND BIAS
Vsupply vdd 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}
Rbias vdd_bias ib {29k*rscale}
.csparam supply = {vdd}

* CONTROLS
Vcontrol vctrl 0 0.35
Vband3 band3 0 0
Vband2 band2 0 0
Vband1 band1 0 0
Vband0 band0 0 0

* DEVICE UNDER TEST
Xvtoi vctrl ib ihdr vdd 0 vtoi
Xring ihdr band3 band2 band1 band0 osc vdd 0 ring
Xrestore osc clk vdd 0 restore
Cdivider clk 0 2f
Cbuffer clk 0 2f

* One node held low and the next high starts the ring away from its balanced point.
.ic v(xring.node1)=0 v(xring.node2)={vdd} v(osc)=0 v(xring.supply)={vdd}
.options method=trap

.control
set noaskquit
save v(osc) v(clk) i(Vsupply)

* WINDOW POINTS
let middle = supply/2
let window = vector(5)
let window[0] = 0.2
let window[1] = middle - 0.05
let window[2] = middle
let window[3] = middle + 0.05
let window[4] = supply - 0.2

let frequency = vector(80)*0
let power = vector(16)*0
let failures = 0
let tries = 0
let band_period = 1/7e9

* BAND AND WINDOW SWEEP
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

* Frequency rises with vctrl and falls by under 10 % a band, so each run is sized from the last.
* A run too short for its edges is repeated at twice and four times the length.
  let period = 1.15*band_period

  let point = 0
  while point < 5
    alter Vcontrol dc = window[point]
    let stretch = 1
    let done = 0
    while done = 0
      let stop = 15*period*stretch
      tran 0.5p $&stop 0 1p uic
      let start_edge = -1
      let end_edge = -1
      meas tran start_edge when v(osc)=0.2 rise=6
      meas tran end_edge when v(osc)=0.2 rise=14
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
    if done = 1
      let index = 5*code + point
      let measured = (end_edge - start_edge)/8
      let frequency[index] = 1e-9/measured
      let period = 1.1*measured
      if point = 0
        let band_period = measured
      end
      if point = 2
        let first = start_edge
        let last = end_edge
        meas tran current avg i(Vsupply) from=$&first to=$&last
        let power[code] = -current*supply*1e3
      end
    else
      let failures = failures + 1
    end
    destroy all
    let point = point + 1
  end
  let code = code + 1
end

* FIGURES
if failures > 0
  echo "vco bench: $&failures runs did not oscillate, no figures printed"
else
  set ghz = "_ghz"
  set ghzv = "_ghzv"
  let fmin = 1e9
  let fmax = 0
  let kmin = 1e9
  let kmax = -1e9
  let span_least = 1e9
  let variation = 0
  let code = 0
  while code < 16
    let low = frequency[5*code]
    let high = frequency[5*code + 4]
    let centre = frequency[5*code + 2]
    let kmiddle = (frequency[5*code + 3] - frequency[5*code + 1])/0.1
    set band = "$&code"
    echo "f_lo_b$band$ghz = $&low"
    echo "f_mid_b$band$ghz = $&centre"
    echo "f_hi_b$band$ghz = $&high"
    echo "kvco_mid_b$band$ghzv = $&kmiddle"
    if high - low < span_least
      let span_least = high - low
    end
    let point = 0
    while point < 5
      let f = frequency[5*code + point]
      if f < fmin
        let fmin = f
      end
      if f > fmax
        let fmax = f
      end
      if point < 4
        let slope = (frequency[5*code + point + 1] - f)/(window[point + 1] - window[point])
        if slope < kmin
          let kmin = slope
        end
        if slope > kmax
          let kmax = slope
        end
        let deviation = abs(slope/kmiddle - 1)*100
        if deviation > variation
          let variation = deviation
        end
      end
      let point = point + 1
    end
    let code = code + 1
  end

* Bands sorted by their centre frequency, lowest first.
  let order = vector(16)
  let i = 0
  while i < 16
    let j = 0
    while j < 15 - i
      let a = order[j]
      let b = order[j + 1]
      if frequency[5*a + 2] > frequency[5*b + 2]
        let order[j] = b
        let order[j + 1] = a
      end
      let j = j + 1
    end
    let i = i + 1
  end
  let overlap = 1e9
  let i = 0
  while i < 15
    let lower = order[i]
    let upper = order[i + 1]
    let span_lower = frequency[5*lower + 4] - frequency[5*lower]
    let span_upper = frequency[5*upper + 4] - frequency[5*upper]
    let span = span_lower
    if span_upper < span
      let span = span_upper
    end
    let share = (frequency[5*lower + 4] - frequency[5*upper])/span*100
    if share < overlap
      let overlap = share
    end
    let i = i + 1
  end

* BANDS FOR THE LOOP
  let near8 = 0
  let near798 = -1
  let best = 1e9
  let code = 0
  while code < 16
    if abs(frequency[5*code + 2] - 8) < abs(frequency[5*near8 + 2] - 8)
      let near8 = code
    end
    if frequency[5*code] <= 7.98 and frequency[5*code + 4] >= 7.98
      if abs(frequency[5*code + 2] - 7.98) < best
        let best = abs(frequency[5*code + 2] - 7.98)
        let near798 = code
      end
    end
    let code = code + 1
  end
  let power_near8 = power[near8]

  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_min_pct = $&overlap"
  echo "span_min_ghz = $&span_least"
  echo "kvco_min_ghzv = $&kmin"
  echo "kvco_max_ghzv = $&kmax"
  echo "kvco_var_pct = $&variation"
  echo "power_mw = $&power_near8"
  echo "runs_repeated = $&tries"
  if near798 >= 0
    echo "band_798 = $&near798"
  else
    echo "vco bench: no band covers 7.98 GHz"
  end
end
.endc
.end
