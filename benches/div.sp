divider bench: moduli 25 and 26 from the ring's fastest band, first stage swept alone

.include blocks/mmd.sp

* SUPPLIES AND BIAS
Vsupply vdd 0 {vdd}
Vdivider vdd_divider 0 {vdd}
Vstage vdd_stage 0 {vdd}
Vbias_supply vdd_bias 0 {vdd}
Xbias ib_cp ib 0 0 vmid vdd_bias vdd_bias 0 bias
Vbias_load ib_cp 0 0.3
.csparam supply = {vdd}

* OSCILLATOR AT ITS FASTEST SETTING
* top range, band 0, vctrl at the window's top
Vcontrol vctrl 0 {vdd-0.2}
Xvtoi vctrl ib ihdr_fixed ihdr_tune vdd 0 vtoi
Xring ihdr_fixed ihdr_tune 0 0 0 0 vdd vdd osc vdd 0 ring
Xrestore osc clk vdd 0 restore

* OUTPUT BUFFER INPUT
Nbuffer_true_p buffer_true clk vdd vdd pmos_lvt nfin=2 l=21n
Nbuffer_true_n buffer_true clk 0 0 nmos_lvt nfin=2 l=21n
Nbuffer_comp_p buffer_comp clk vdd vdd pmos_lvt nfin=2 l=21n
Nbuffer_comp_n buffer_comp clk 0 0 nmos_lvt nfin=2 l=21n

* DIVIDER UNDER TEST
Vp3 p3 0 {vdd}
Vp2 p2 0 0
Vp1 p1 0 pwl(0 0 1u 0)
Vp0 p0 0 pwl(0 {vdd} 1u {vdd})
Xdivider clk p3 p2 p1 p0 div vdd_divider 0 mmd

* DTC INPUT
Ndtc_p dtc_input div vdd vdd pmos_lvt nfin=2 l=21n
Ndtc_n dtc_input div 0 0 nmos_lvt nfin=4 l=21n

* FIRST STAGE ALONE
* A chirp of 15 segments from 6 to 20 GHz, built in the control section. Two
* copies of the stage share it, one from 6 to 10 GHz and one from 11 to
* 20 GHz, so that the sweep ends with the count at tt and ff.
Vchirp_low chirp_low 0 pwl(0 0 1u 0)
Rchirp_low chirp_low chirp_gate_low 100
Nchirp_low_p stage_clk_low chirp_gate_low vdd_stage vdd_stage pmos_slvt nfin=4 l=21n
Nchirp_low_n stage_clk_low chirp_gate_low 0 0 nmos_slvt nfin=4 l=21n
Vstage_p_low stage_p_low 0 pwl(0 0 1u 0)
Xstage_low stage_clk_low vdd_stage stage_p_low stage_out_low vdd_stage 0 mmd_tspc
Vchirp_high chirp_high 0 pwl(0 0 1u 0)
Rchirp_high chirp_high chirp_gate_high 100
Nchirp_high_p stage_clk_high chirp_gate_high vdd_stage vdd_stage pmos_slvt nfin=4 l=21n
Nchirp_high_n stage_clk_high chirp_gate_high 0 0 nmos_slvt nfin=4 l=21n
Vstage_p_high stage_p_high 0 pwl(0 0 1u 0)
Xstage_high stage_clk_high vdd_stage stage_p_high stage_out_high vdd_stage 0 mmd_tspc
* The next cell's clock input: its inverter and eight clocked gates.
Nstage_load_low_p stage_load_low stage_out_low vdd_stage vdd_stage pmos_slvt nfin=9 l=21n
Nstage_load_low_n stage_load_low stage_out_low 0 0 nmos_slvt nfin=9 l=21n
Nstage_load_high_p stage_load_high stage_out_high vdd_stage vdd_stage pmos_slvt nfin=9 l=21n
Nstage_load_high_n stage_load_high stage_out_high 0 0 nmos_slvt nfin=9 l=21n

* One node held low and the next high starts the ring away from its balanced point.
* The operating point is solved with them held, and the step is kept to 0.8 ps,
* because runs started with uic or stepped at 1 ps stalled at ff on a
* non-number in the bias diode. clk is held low as in the loop decks: left at
* restore's trip point it sets the divider's input buffer at its highest gain,
* and the operating point failed at ss.
.ic v(xring.node1)=0 v(xring.node2)={vdd} v(osc)=0 v(xring.supply)={vdd} v(clk)=0
.options method=trap

.control
set noaskquit
save v(osc) v(clk) v(div) v(p1) v(p0) v(stage_out_low) v(stage_out_high) i(Vdivider)
let high = supply
let threshold = supply/2
let edge = 20p
let ok = 1

* CHIRP
* segments 0 to 4 on the low copy, 5 to 14 on the high one
let segments = 15
let split = 5
let periods = 24
let segment_start = vector(segments)
let segment_period = vector(segments)
let chirp = vector(8*segments*periods)
let stage_p = vector(8*segments)
let t = 0.3n
let point = 0
let s = 0
while s < segments
  if s = split
    let last_point = point - 1
    let last_change = 8*s - 1
    let chirp_low = chirp[0,last_point]
    let stage_p_low = stage_p[0,last_change]
    let t = 0.3n
  end
  let period = 1/((6 + s)*1e9)
  let segment_start[s] = t
  let segment_period[s] = period
  let stage_p[8*s] = t + edge
  let stage_p[8*s+1] = 0
  let stage_p[8*s+2] = t + 10*period
  let stage_p[8*s+3] = 0
  let stage_p[8*s+4] = t + 10*period + edge
  let stage_p[8*s+5] = high
  let stage_p[8*s+6] = t + periods*period
  let stage_p[8*s+7] = high
  let k = 0
  while k < periods
    let chirp[point] = t
    let chirp[point+1] = 0
    let chirp[point+2] = t + 0.2*period
    let chirp[point+3] = high
    let chirp[point+4] = t + 0.5*period
    let chirp[point+5] = high
    let chirp[point+6] = t + 0.7*period
    let chirp[point+7] = 0
    let point = point + 8
    let t = t + period
    let k = k + 1
  end
  let s = s + 1
end
let chirp_end = t + 0.2n
if segment_start[split - 1] + periods*segment_period[split - 1] + 0.2n > chirp_end
  let chirp_end = segment_start[split - 1] + periods*segment_period[split - 1] + 0.2n
end
let first_point = 8*split*periods
let last_point = length(chirp) - 1
let first_change = 8*split
let last_change = length(stage_p) - 1
let chirp_high = chirp[first_point,last_point]
let stage_p_high = stage_p[first_change,last_change]
alter @Vchirp_low[pwl] = chirp_low
alter @Vstage_p_low[pwl] = stage_p_low
alter @Vchirp_high[pwl] = chirp_high
alter @Vstage_p_high[pwl] = stage_p_high

* SETTLING AND CLOCK PERIOD
stop when time > 2n
tran 0.8p 100n 0 0.8p
let clock_first = -1
let clock_last = -1
meas tran clock_first when v(clk)=threshold rise=1 td=0.5n
meas tran clock_last when v(clk)=threshold rise=11 td=0.5n
if clock_first < 0 or clock_last <= clock_first
  echo "error: the ring gave no clock by 2 ns"
  let ok = 0
end
let clock_period = (clock_last - clock_first)/10
let stop_align = 2n + 27*clock_period
delete all
stop when time > $&stop_align
resume

* MODULUS SEQUENCE
* REF's falling edge comes half a reference cycle after the div rising edge
* that it follows. Each change is put at 0.15, 0.5 or 0.75 of its cycle to show
* the whole window in which p may move.
let first_rise = -1
meas tran first_rise when v(div)=threshold rise=1 td=2n
if first_rise < 0
  echo "error: no div rising edge after 2 ns"
  let ok = 0
end
compose moduli values 26 26 25 25 26 25 26 25
compose phases values 0.15 0.5 0.75 0.15 0.5 0.75 0.15 0.5
let cycles = length(moduli)
let p1_wave = vector(4*cycles + 2)
let p0_wave = vector(4*cycles + 2)
let p0_wave[1] = high
let cycle_start = first_rise + 25*clock_period
let old_modulus = 25
let c = 0
while c < cycles
  let change = cycle_start + phases[c]*moduli[c]*clock_period
  let p1_wave[4*c+2] = change
  let p1_wave[4*c+3] = high*(old_modulus - 25)
  let p1_wave[4*c+4] = change + edge
  let p1_wave[4*c+5] = high*(moduli[c] - 25)
  let p0_wave[4*c+2] = change
  let p0_wave[4*c+3] = high*(26 - old_modulus)
  let p0_wave[4*c+4] = change + edge
  let p0_wave[4*c+5] = high*(26 - moduli[c])
  let old_modulus = moduli[c]
  let cycle_start = cycle_start + moduli[c]*clock_period
  let c = c + 1
end
alter @Vp1[pwl] = p1_wave
alter @Vp0[pwl] = p0_wave
let stop_end = cycle_start + 10*clock_period
if stop_end < chirp_end
  let stop_end = chirp_end
end
delete all
stop when time > $&stop_end
resume
if time[length(time)-1] < stop_end - 1p
  echo "error: the run ended early"
  let ok = 0
end

* COUNT
* Cycle c runs from div rising edge c to edge c+1 and must last moduli[c]
* clock periods, counted from the ring's own period over the same span.
let rises = vector(cycles + 1)
let c = 0
while c <= cycles
  let edge_time = -1
  let number = c + 1
  meas tran edge_time when v(div)=threshold rise=$&number td=$&first_rise
  if edge_time < 0
    echo "error: div rising edge $&number missing"
    let ok = 0
  end
  let rises[c] = edge_time
  let c = c + 1
end
let span_clocks = 0
let c = 0
while c < cycles
  let span_clocks = span_clocks + moduli[c]
  let c = c + 1
end
let span_clocks = span_clocks - 2
let span_start = rises[0]
let span_end = rises[cycles]
let count_first = -1
let count_last = -1
meas tran count_first when v(clk)=threshold rise=1 td=$&span_start
meas tran count_last when v(clk)=threshold rise=$&span_clocks td=$&span_start
if count_first < 0 or count_last <= count_first
  echo "error: clock edges missing in the counted span"
  let ok = 0
end
let clock_period = (count_last - count_first)/(span_clocks - 1)
let count_errors = 0
let c = 0
while c < cycles
  let length_clocks = (rises[c+1] - rises[c])/clock_period
  let counted = floor(length_clocks + 0.5)
  if abs(length_clocks - counted) > 0.25 or counted ne moduli[c]
    let count_errors = count_errors + 1
  end
  let c = c + 1
end

* CLOCK EDGES AGAINST THE DIVIDER'S STATE
* restore's delay from osc to clk at every clk edge of the counted span. The
* ring runs at one setting, so a spread of this delay is the divider's
* state-dependent load moving the edges that obuf sees too.
let rise_low = 1
let rise_high = -1
let fall_low = 1
let fall_high = -1
let k = 1
while k < span_clocks
  let clock_rise = -1
  let clock_fall = -1
  let osc_rise = -1
  let osc_fall = -1
  meas tran clock_rise when v(clk)=threshold rise=$&k td=$&span_start
  meas tran clock_fall when v(clk)=threshold fall=$&k td=$&span_start
  let rise_from = clock_rise - 0.75*clock_period
  let fall_from = clock_fall - 0.75*clock_period
  meas tran osc_rise when v(osc)=0.2 rise=1 td=$&rise_from
  meas tran osc_fall when v(osc)=0.2 fall=1 td=$&fall_from
  if clock_rise < 0 or clock_fall < 0 or osc_rise < 0 or osc_fall < 0 or osc_rise > clock_rise or osc_fall > clock_fall
    echo "error: clock edge $&k without its osc edge"
    let ok = 0
  end
  let rise_delay = clock_rise - osc_rise
  let fall_delay = clock_fall - osc_fall
  if rise_delay > rise_high
    let rise_high = rise_delay
  end
  if rise_delay < rise_low
    let rise_low = rise_delay
  end
  if fall_delay > fall_high
    let fall_high = fall_delay
  end
  if fall_delay < fall_low
    let fall_low = fall_delay
  end
  let k = k + 1
end
let clock_spread = rise_high - rise_low
if fall_high - fall_low > clock_spread
  let clock_spread = fall_high - fall_low
end

* PULSE WIDTH
let high_time = 1
let c = 0
while c < cycles
  let fall_time = -1
  let rise_time = rises[c]
  meas tran fall_time when v(div)=threshold fall=1 td=$&rise_time
  if fall_time < 0
    echo "error: div falling edge missing"
    let ok = 0
  end
  if fall_time - rises[c] < high_time
    let high_time = fall_time - rises[c]
  end
  let c = c + 1
end

* POWER
* Logic power goes with the clock, so the divider's mean power over the
* counted cycles is scaled from the ring's rate to 8 GHz.
let charge = 0
meas tran charge integ i(Vdivider) from=$&span_start to=$&span_end
let power_fast = -charge*supply/(span_end - span_start)

* FIRST STAGE SWEEP
* Each segment must give two periods of 2 while p is low and two of 3 after it
* rises; the highest frequency below which every segment passes is reported.
* The windows leave one output period for each change to take effect.
let stage_fmax = 0
let failed = 0
let s = 0
while s < segments
  let period = segment_period[s]
  let start = segment_start[s]
  let passed = 1
  set stage_out = stage_out_high
  if s < split
    set stage_out = stage_out_low
  end
  let window = 2*period + start
  let a = -1
  let b = -1
  let d = -1
  meas tran a when v($stage_out)=threshold rise=1 td=$&window
  meas tran b when v($stage_out)=threshold rise=2 td=$&window
  meas tran d when v($stage_out)=threshold rise=3 td=$&window
  if a < 0 or b < 0 or d < 0
    let passed = 0
  else
    if abs((b - a)/period - 2) > 0.25 or abs((d - b)/period - 2) > 0.25
      let passed = 0
    end
  end
  let window = 13*period + start
  let a = -1
  let b = -1
  let d = -1
  meas tran a when v($stage_out)=threshold rise=1 td=$&window
  meas tran b when v($stage_out)=threshold rise=2 td=$&window
  meas tran d when v($stage_out)=threshold rise=3 td=$&window
  if a < 0 or b < 0 or d < 0
    let passed = 0
  else
    if abs((b - a)/period - 3) > 0.25 or abs((d - b)/period - 3) > 0.25
      let passed = 0
    end
  end
  if passed = 0
    let failed = 1
  end
  if failed = 0
    let stage_fmax = 6 + s
  end
  let s = s + 1
end

* FIGURES
if ok = 1
  let fin_ghz = 1e-9/clock_period
  let div_power_mw = power_fast*8e9*clock_period*1e3
  let div_high_ns = high_time*1e9
  let clk_spread_ps = clock_spread*1e12
  echo "count_errors = $&count_errors"
  echo "stage1_fmax_ghz = $&stage_fmax"
  echo "fin_ghz = $&fin_ghz"
  echo "div_high_ns = $&div_high_ns"
  echo "clk_spread_ps = $&clk_spread_ps"
  echo "div_power_mw = $&div_power_mw"
else
  echo "error: the divider bench did not complete, no figures"
end
.endc
.end
