dtc: delay of every code, t0 against ib and VDD, linearity, code settling and power of the constant-slope DTC

.param period=3.2n
.param high=1n
.param edge=20p
.param maxstep=2p
* 2 ps against 1 ps moved the INL of a 33-code sweep by about 0.1 ps
.csparam supply={vdd}
.csparam period={period}
.csparam high={high}
.csparam edge={edge}
.csparam maxstep={maxstep}

* SUPPLIES
vsupply vdd 0 {vdd}
vdut vdds 0 {vdd}

* STIMULUS
* the control section rewrites every source; div is its source inverted
vdivsrc divsrc 0 pwl(0 {vdd} 1 {vdd})
Ndivp div divsrc vdd vdd pmos_lvt nfin=4 l=21n
Ndivn div divsrc 0 0 nmos_lvt nfin=4 l=21n
vcode7 code7 0 pwl(0 0 1 0)
vcode6 code6 0 pwl(0 0 1 0)
vcode5 code5 0 pwl(0 0 1 0)
vcode4 code4 0 pwl(0 0 1 0)
vcode3 code3 0 pwl(0 0 1 0)
vcode2 code2 0 pwl(0 0 1 0)
vcode1 code1 0 pwl(0 0 1 0)
vcode0 code0 0 pwl(0 0 1 0)

* BIAS
* The bias block with fast low, as the loop runs it. Its filtered line starts
* from the operating point that its leakage sets, and iadjust moves ib beside it.
Vfast fast 0 0
Xbias ib_cp ib_vtoi ib_uga ib_bias vmid fast vdd 0 bias
Vib_sense ib_bias ib 0
Ncp_load ib_cp ib_cp 0 0 nmos_lvt nfin=2 l=42n
Nuga_load ib_uga ib_uga 0 0 nmos_lvt nfin=2 l=42n
iadjust vdd ib dc 0

* DEVICE UNDER TEST
Xdut div code7 code6 code5 code4 code3 code2 code1 code0 ib divd vdds 0 dtc

* LOADS
* divd into the sampler, with REF held low and its trim at 0, and into a copy
* of the PFD's divd inverters. The copy leaves out the PFD's flip-flops and
* reset, which divd never sees, and about a quarter of the deck's devices.
Xsampler 0 divd 0 0 0 0 0 0 sign vdd 0 sampler
Xpfd_input divd vdd 0 pfd_input
.subckt pfd_input divd vdd vss wl=1
Ndivn1 divd_b divd vss vss nmos_lvt nfin=2 l=21n
Ndivp1 divd_b divd vdd vdd pmos_lvt nfin=2 l=21n
Ndivn2 divd_clock divd_b vss vss nmos_lvt nfin=2 l=21n
Ndivp2 divd_clock divd_b vdd vdd pmos_lvt nfin=2 l=21n
Cdivd_b divd_b vss {cwire*wl}
Cdivd_clock divd_clock vss {cwire*wl}
.ends pfd_input

* The run latch is bistable while div is low, and the operating point can
* land between its states. Every run starts from the reset state, with the
* low nodes of the logic path set, and the sampler's latch as the loop starts it.
.ic v(xdut.run)=0 v(xdut.sense)=0 v(divd)=0
.ic v(xsampler.q)=0 v(xsampler.qb)={vdd}

* rshunt gives every node 100 GOhm to ground, 7 pA at most, against the
* singular starts that the models' floating thermal nodes cause. The shunt
* does not reach the models' internal thermal nodes, and an operating point
* can still end in NaN at some code: at 1 TOhm, with the DTC's start DAC of
* unit cells, a sample of 52 codes lost one at tt -40 C, where 100 GOhm lost
* none. noopiter (gmin stepping from the start) with vntol at 10 uV, 0.02 ps
* on the ramp, is needed as well (doc/notes/bias-line-mismatch.md,
* doc/notes/dtc-dac-mismatch.md).
.options method=trap rshunt=1e11 noopiter vntol=1e-5

.control
set noaskquit
let half = supply/2
let first = 20p
let failures = 0
let level = vector(4)
let level[0] = 0
let level[2] = 1

* CODE SWEEP
* One short run a code, from the reset state, to just past the edge that fires
* divd. The delay grows by about an LSB a code, so each run stops 25 ps after
* the last code's edge, and a run that misses its edge is repeated at 2 ns.
let delays = vector(256)
let power = 0
let edges = vector(6)
let edges[0] = 0
let edges[1] = supply
let edges[2] = first
let edges[3] = supply
let edges[4] = first + edge
let edges[5] = 0
alter @vdivsrc[pwl] = edges
let code = 0
let stop = 2n
while code < 256
  let bit = 0
  let weight = 1
  while bit < 8
    let on = floor(code/weight) - 2*floor(code/(2*weight))
    let const.level[1] = on*supply
    let const.level[3] = on*supply
    alter @vcode{$&bit}[pwl] = level
    let const.bit = bit + 1
    let const.weight = 2*weight
  end
  tran $&maxstep $&stop
  let start = -1
  let fire = -1
  meas tran start when v(div)=$&half rise=1
  meas tran fire when v(divd)=$&half rise=1
  if fire < 0 and stop < 2n
    destroy all
    let const.stop = 2n
    tran $&maxstep $&stop
    let start = -1
    let fire = -1
    meas tran start when v(div)=$&half rise=1
    meas tran fire when v(divd)=$&half rise=1
  end
  if start < 0 or fire < 0
    let const.failures = failures + 1
    let fire = start + stop
  end
  let const.delays[code] = 1e12*(fire - start)
  let const.stop = fire + 25p
  let const.code = code + 1
  destroy all
end

setplot const

* LINEARITY
* INL is against the end-point line. The bow is the middle height of the
* least-squares parabola over the codes: with x the code scaled to -1..1 and
* the parabola's even part centred, p2 = x^2 - mean(x^2) is orthogonal to the
* line, and its fitted coefficient is the parabola's height above its chord.
let index = vector(256)
let range = delays[255] - delays[0]
let lsb = range/255
let line = delays[0] + lsb*index
let inl = delays - line
let inl_worst = vecmax(abs(inl))
let x = (index - 127.5)/127.5
let p2 = x*x - mean(x*x)
let bow = abs(mean(inl*p2)/mean(p2*p2))
let steps = delays[1,255] - delays[0,254]
let dnl_worst = vecmax(abs(steps/lsb - 1))
if failures = 0
  let range_ps = range
  let lsb_ps = lsb
  let t0_ps = delays[0]
  let inl_ps = inl_worst
  let inl_bow_ps = bow
  let dnl_max_lsb = dnl_worst
  echo "range_ps = $&range_ps"
  echo "lsb_ps = $&lsb_ps"
  echo "t0_ps = $&t0_ps"
  echo "inl_ps = $&inl_ps"
  echo "inl_bow_ps = $&inl_bow_ps"
  echo "dnl_max_lsb = $&dnl_max_lsb"
end

let value = delays[0]
echo "0 $&value" > dtc_codes.txt
let code = 1
while code < 256
  let value = delays[code]
  echo "$&code $&value" >> dtc_codes.txt
  let code = code + 1
end

* T0 AGAINST IB AND VDD
* Code 0 again with ib moved by -10 % and +10 % through iadjust, then with
* the DTC's own supply moved by -10 mV and +10 mV. The ib change is taken
* from the sensed current, since the bias's output moves a little with the
* diode's voltage.
let bit = 0
let level[1] = 0
let level[3] = 0
while bit < 8
  alter @vcode{$&bit}[pwl] = level
  let const.bit = bit + 1
end
* ib 10 % low lengthens t0 by at most a fifth
let t0_stop = first + edge + 1.3e-12*delays[0] + 25p
let t0_runs = vector(4)
let t0_moves = vector(4)
let nominal = 0
let t0_nominal = 0
let trial = 0
while trial < 5
  let rail = supply
  if trial = 3
    let rail = supply - 0.01
  end
  if trial = 4
    let rail = supply + 0.01
  end
  let move = 0
  if trial = 1
    let move = -0.1*nominal
  end
  if trial = 2
    let move = 0.1*nominal
  end
  alter @iadjust[dc] = move
  alter @vdut[dc] = rail
  let crossing = rail/2
  tran $&maxstep $&t0_stop
  let start = -1
  let fire = -1
  meas tran start when v(div)=$&half rise=1
  meas tran fire when v(divd)=$&crossing rise=1
  if fire < 0
    destroy all
    tran $&maxstep 2n
    let start = -1
    let fire = -1
    meas tran start when v(div)=$&half rise=1
    meas tran fire when v(divd)=$&crossing rise=1
  end
  if start < 0 or fire < 0
    let const.failures = failures + 1
    let fire = start + 2n
  end
  let diode = i(vib_sense)[0] + move
  if trial = 0
    let const.nominal = diode
    let const.t0_nominal = 1e12*(fire - start)
  else
    let const.t0_runs[trial - 1] = 1e12*(fire - start)
    let const.t0_moves[trial - 1] = diode
  end
  let const.trial = trial + 1
  destroy all
end
setplot const
alter @iadjust[dc] = 0
alter @vdut[dc] = supply
let t0_ib = abs(t0_runs[0,1] - t0_nominal)/abs(100*(t0_moves[0,1]/nominal - 1))
let t0_vdd = abs(t0_runs[2,3] - t0_nominal)/10
let t0_ib_worst = vecmax(t0_ib)
let t0_vdd_worst = vecmax(t0_vdd)
if failures = 0
  let t0_ib_ps_pct = t0_ib_worst
  let t0_vdd_ps_mv = t0_vdd_worst
  echo "t0_ib_ps_pct = $&t0_ib_ps_pct"
  echo "t0_vdd_ps_mv = $&t0_vdd_ps_mv"
  let ib_ua = 1e6*nominal
  echo "ib_ua = $&ib_ua"
end

* CODE STEPS AND SHORT PULSES
* Cycles of 3.2 ns with div high for 1 ns. Edges 0 and 1 hold code 0 and
* edges 2 and 3 code 255 (the references). Then the code steps between 0 and
* 255 at every edge, T before it, with T from 0.1 ns up in 0.1 ns steps, two
* edges for each T. Four edges end the run: div high for only 0.5 ns at code
* 255, then div high for 2.2 ns twice, the nominal duty inverted, so that the
* next two edges follow a 1 ns reset, at codes 0 and 255.
let scan = 10
let count = 4 + 2*scan + 4
let begin = 0.5n
let times = begin + period*vector(count)
let widths = high + 0*times
let targets = 0*times
let before = 0*times
let targets[2] = 1
let targets[3] = 1
let before[2] = 2.5n
let before[3] = 2.5n
let k = 4
while k < 4 + 2*scan
  let const.targets[k] = 1 - (k - 4) + 2*floor((k - 4)/2)
  let const.before[k] = 0.1n*(1 + floor((k - 4)/2))
  let const.k = k + 1
end
let tail = 4 + 2*scan
let targets[tail] = 1
let targets[tail + 1] = 1
let targets[tail + 2] = 0
let targets[tail + 3] = 1
let before[tail] = 1.4n
let before[tail + 1] = 1.4n
let before[tail + 2] = 1.4n
let before[tail + 3] = 1.4n
let widths[tail] = 0.5n
let widths[tail + 1] = 2.2n
let widths[tail + 2] = 2.2n

* from the netlist's own operating point again
reset
let divwave = vector(2 + 8*count)
let codewave = vector(2 + 4*count)
let divwave[0] = 0
let divwave[1] = supply
let codewave[0] = 0
let codewave[1] = 0
let k = 0
while k < count
  let rise = times[k]
  let fall = rise + widths[k]
  let const.divwave[2 + 8*k] = rise - edge/2
  let const.divwave[3 + 8*k] = supply
  let const.divwave[4 + 8*k] = rise + edge/2
  let const.divwave[5 + 8*k] = 0
  let const.divwave[6 + 8*k] = fall - edge/2
  let const.divwave[7 + 8*k] = 0
  let const.divwave[8 + 8*k] = fall + edge/2
  let const.divwave[9 + 8*k] = supply
  let change = rise - before[k]
  let previous = 0
  if k > 0
    let previous = targets[k - 1]
  end
  let const.codewave[2 + 4*k] = change
  let const.codewave[3 + 4*k] = previous*supply
  let const.codewave[4 + 4*k] = change + edge
  let const.codewave[5 + 4*k] = targets[k]*supply
  let const.k = k + 1
end
alter @vdivsrc[pwl] = divwave
let bit = 0
while bit < 8
  alter @vcode{$&bit}[pwl] = codewave
  let const.bit = bit + 1
end
let stop = times[count - 1] + 1.5n
let measured = vector(count)
let gaps = vector(count - 1)
tran $&maxstep $&stop
let from = times[4]
let to = times[tail]
let current = 0
meas tran current avg i(vdut) from=$&from to=$&to
let const.power = -1e3*current*supply

let const.k = 0
while k < count
  let n = k + 1
  let start = -1
  let fire = -1
  let back = -1
  let next = -1
  meas tran start when v(div)=$&half rise=$&n
  meas tran fire when v(divd)=$&half rise=$&n
  if start < 0 or fire < 0
    let const.failures = failures + 1
    let fire = start + period
  end
  let const.measured[k] = 1e12*(fire - start)
  if k < count - 1
    let m = n + 1
    meas tran back when v(divd)=$&half fall=$&n
    meas tran next when v(div)=$&half rise=$&m
    if back < fire or next < 0
      let const.failures = failures + 1
    end
    let const.gaps[k] = next - back
  end
  let const.k = k + 1
end

setplot const
let reference = vector(2)
let reference[0] = measured[1]
let reference[1] = measured[3]
let errors = abs(measured - reference[0]*(1 - targets) - reference[1]*targets)
let up = 0
let down = 0
let j = 0
while j < scan
  if errors[4 + 2*j] > lsb/2
    let const.up = before[4 + 2*j]
  end
  if errors[5 + 2*j] > lsb/2
    let const.down = before[5 + 2*j]
  end
  let const.j = j + 1
end
if down > up
  let up = down
end
* A step still off at the scan's last T prints the scan's end plus 0.1 ns, a
* lower bound that fails dtc_settle, so that the other figures still print.
let settle = 0.1n + up
if up >= before[3 + 2*scan]
  echo "dtc: the code step is still off at the scan's end; settle_ns is a lower bound"
end
let last = tail + 3
let pulse_err = vecmax(errors[tail,last])
let reset_err = abs(reference[0] - delays[0])
if abs(reference[1] - delays[255]) > reset_err
  let reset_err = abs(reference[1] - delays[255])
end

* FIGURES
if failures > 0
  echo "dtc: $&failures measurements failed"
  quit 1
end
let settle_ns = 1e9*settle
let pulse_err_ps = pulse_err
let reset_err_ps = reset_err
let divd_gap_ns = 1e9*vecmin(gaps)
let dtc_power_mw = power
echo "settle_ns = $&settle_ns"
echo "pulse_err_ps = $&pulse_err_ps"
echo "reset_err_ps = $&reset_err_ps"
echo "divd_gap_ns = $&divd_gap_ns"
echo "dtc_power_mw = $&dtc_power_mw"
.endc
.end
