* bias start-up on supply ramps from 0 V, settling with fast high and the step at its release

.param tend=14u

* SUPPLIES
Vfast vdd_fast 0 pwl(0 0 10p {vdd})
Vmedium vdd_medium 0 pwl(0 0 1u {vdd})
Vslow vdd_slow 0 pwl(0 0 10u {vdd})
Vrelease vdd_release 0 pwl(0 0 1u {vdd})
Vfast_release fast_release 0 pwl(0 0 1u {vdd} 6u {vdd} 6.00002u 0)

* DEVICES UNDER TEST
* fast follows each supply, as the sequencer holds it high from reset
Xfast ib_cp_fast ib_vtoi_fast ib_uga_fast ib_dtc_fast vmid_fast vdd_fast vdd_fast 0 bias
Xmedium ib_cp_medium ib_vtoi_medium ib_uga_medium ib_dtc_medium vmid_medium vdd_medium vdd_medium 0 bias
Xslow ib_cp_slow ib_vtoi_slow ib_uga_slow ib_dtc_slow vmid_slow vdd_slow vdd_slow 0 bias
Xrelease ib_cp_release ib_vtoi_release ib_uga_release ib_dtc_release vmid_release fast_release vdd_release 0 bias

* LINE HELD APART
* fast high and low at full supply, for the line's DC shift
Vhigh vdd_high 0 {vdd}
Vlow vdd_low 0 {vdd}
Xhigh ib_cp_high ib_vtoi_high ib_uga_high ib_dtc_high vmid_high vdd_high vdd_high 0 bias
Xlow ib_cp_low ib_vtoi_low ib_uga_low ib_dtc_low vmid_low 0 vdd_low 0 bias

* CONSUMERS
* ib_vtoi is a gate line, read by a copy of the fixed header's unit. The ring's
* fixed headers hang on it as in the product, all three segments on (range 3),
* their drains at 0.62 of the supply, about the ring's running average there.
.subckt loads ib_cp ib_vtoi ib_uga ib_dtc vdd
Vcp ib_cp load_cp 0
Vvtoi load_vtoi 0 0
Vuga ib_uga load_uga 0
Vdtc ib_dtc load_dtc 0
Ncp load_cp load_cp 0 0 nmos_lvt nfin=2 l=42n
Nvtoi load_vtoi ib_vtoi vdd vdd pmos_slvt nfin=8 l=42n
Nuga load_uga load_uga 0 0 nmos_lvt nfin=2 l=42n
Ndtc load_dtc load_dtc 0 0 nmos_lvt nfin=2 l=42n
Nfixed ring_supply ib_vtoi vdd vdd pmos_slvt nfin=600 l=42n
Nfixed_range0 ring_supply ib_vtoi vdd vdd pmos_slvt nfin=200 l=42n
Nfixed_range1 ring_supply ib_vtoi vdd vdd pmos_slvt nfin=400 l=42n
Ering ring_drain 0 vdd 0 0.62
Vring ring_supply ring_drain 0
.ends loads
Xloadfast ib_cp_fast ib_vtoi_fast ib_uga_fast ib_dtc_fast vdd_fast loads
Xloadmedium ib_cp_medium ib_vtoi_medium ib_uga_medium ib_dtc_medium vdd_medium loads
Xloadslow ib_cp_slow ib_vtoi_slow ib_uga_slow ib_dtc_slow vdd_slow loads
Xloadrelease ib_cp_release ib_vtoi_release ib_uga_release ib_dtc_release vdd_release loads
Xloadhigh ib_cp_high ib_vtoi_high ib_uga_high ib_dtc_high vdd_high loads
Xloadlow ib_cp_low ib_vtoi_low ib_uga_low ib_dtc_low vdd_low loads

.options method=trap reltol=1e-4
.tran 1n {tend} 0 1n

.control
* LINE SHIFT
op
let shift = (v(ib_vtoi_low) - v(ib_vtoi_high))*1000
set line_shift_mv = "$&shift"
* the header unit's 50 uA and the headers' current are the ring's, not the bias's
let supply = (-i(vlow) - i(v.xloadlow.vvtoi) - i(v.xloadlow.vring))*v(vdd_low)
let power = 1e6*supply
set bias_power_uw = "$&power"

* an aborted run leaves a short plot, so print nothing then
run
set finished = 0
if time[length(time)-1] ge 13.99u
  set finished = 1
end
let last = length(time) - 1
let late = time ge 13u
let ramp_end = vector(3)
let ramp_end[0] = 10p
let ramp_end[1] = 1u
let ramp_end[2] = 10u
let started = 1
let start_worst = 0
let index = 0

* EACH RAMP AND OUTPUT
foreach run fast medium slow
  foreach out cp vtoi uga dtc
    let current = i(v.xload{$run}.v{$out})
    let final = current[last]
    let reference = i(v.xloadslow.v{$out})[last]
    let top = vecmax(current*late)
    let bottom = vecmin(current + 1 - late)
    if final lt 5u
      let started = 0
    end
    if top gt 1.2*final
      let started = 0
    end
    if bottom lt 0.8*final
      let started = 0
    end
    if abs(final - reference) gt 0.02*reference
      let started = 0
    end

    * last time outside the 20 % band
    let outside = (current lt 0.8*final) or (current gt 1.2*final)
    let entry = vecmax(time*outside)
    let delay = entry - ramp_end[index]
    if delay gt start_worst
      let start_worst = delay
    end
  end
  let index = index + 1
end

* SETTLING WITH FAST HIGH
* last time that a filtered output sits outside 0.1 % of its final value, from the ramp's end
let settle_worst = 0
let index = 0
foreach run fast medium slow
  foreach out vtoi dtc
    let current = i(v.xload{$run}.v{$out})
    let final = current[last]
    let outside = abs(current - final) gt 1e-3*final
    let settle = vecmax(time*outside) - ramp_end[index]
    if settle gt settle_worst
      let settle_worst = settle
    end
  end
  let index = index + 1
end

* STEP AT THE RELEASE OF FAST
* fast falls at 6 us; the largest move in the following 2 us against the mean of the 0.5 us before
let before = (time ge 5.5u) and (time lt 6u)
let after = (time gt 6u) and (time le 8u)
let release_worst = 0
foreach out vtoi dtc
  let current = i(v.xloadrelease.v{$out})
  let held = mean(current*before)/mean(before)
  let move = vecmax(abs(current - held)*after)/held
  if move gt release_worst
    let release_worst = move
  end
end

* OPERATING POINT AFTER THE SLOW RAMP
let ib_cp_ua = 1e6*i(v.xloadslow.vcp)[last]
let ib_vtoi_ua = 1e6*i(v.xloadslow.vvtoi)[last]
let ib_uga_ua = 1e6*i(v.xloadslow.vuga)[last]
let ib_dtc_ua = 1e6*i(v.xloadslow.vdtc)[last]
let vmid_v = v(vmid_slow)[last]
let kick_mv = 1e3*v(xslow.kick)[last]
let start_us = 1e6*start_worst
let settle_fast_us = 1e6*settle_worst
let release_step_pct = 100*release_worst

if $finished eq 1
  echo "started = $&started"
  echo "start_us = $&start_us"
  echo "settle_fast_us = $&settle_fast_us"
  echo "release_step_pct = $&release_step_pct"
  echo "ib_cp_ua = $&ib_cp_ua"
  echo "ib_vtoi_ua = $&ib_vtoi_ua"
  echo "ib_uga_ua = $&ib_uga_ua"
  echo "ib_dtc_ua = $&ib_dtc_ua"
  echo "vmid_v = $&vmid_v"
  echo "bias_power_uw = $bias_power_uw"
  echo "kick_mv = $&kick_mv"
  echo "line_shift_mv = $line_shift_mv"
end
.endc

.end
