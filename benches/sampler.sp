sampler: flip point, trim and resolve time of the sign sampler

* STIMULUS
* four REF cycles: divd forced early, divd at the offset under test, divd
* forced late, divd at the offset again, so the sign toggles in one of them
.param period=3.2n
.param edge=20p
.param first=1n
.param offset=0
.param bit5=1 bit4=0 bit3=0 bit2=0 bit1=0 bit0=0
.csparam supply={vdd}
.csparam period={period}
.csparam edge2={first+period}
.csparam edge4={first+3*period}
.csparam decide2={first+1.5*period+0.1n}
.csparam decide4={first+3.5*period+0.1n}

vbench vddb 0 {vdd}
vdut vdds 0 {vdd}

* sources drive the pins inverted through bench inverters
vrefsrc refsrc 0 pulse({vdd} 0 {first} {edge} {edge} {period/2-edge} {period})
vdivsrc divsrc 0 pwl(0 {vdd}
+ {first-200p} {vdd} {first-200p+edge} 0 {first+1.2n} 0 {first+1.2n+edge} {vdd}
+ {first+period+offset} {vdd} {first+period+offset+edge} 0 {first+period+1.2n} 0 {first+period+1.2n+edge} {vdd}
+ {first+2*period+200p} {vdd} {first+2*period+200p+edge} 0 {first+2*period+1.2n} 0 {first+2*period+1.2n+edge} {vdd}
+ {first+3*period+offset} {vdd} {first+3*period+offset+edge} 0 {first+3*period+1.2n} 0 {first+3*period+1.2n+edge} {vdd})

Nrp ref refsrc vddb vddb pmos_lvt nfin=4 l=21n
Nrn ref refsrc 0 0 nmos_lvt nfin=4 l=21n
Ndp divd divsrc vddb vddb pmos_lvt nfin=4 l=21n
Ndn divd divsrc 0 0 nmos_lvt nfin=4 l=21n
* the PFD's input buffers also sit on both pins
Nrlp refload ref vddb vddb pmos_lvt nfin=2 l=21n
Nrln refload ref 0 0 nmos_lvt nfin=2 l=21n
Ndlp divload divd vddb vddb pmos_lvt nfin=2 l=21n
Ndln divload divd 0 0 nmos_lvt nfin=2 l=21n

vt5 trim5 0 {bit5*vdd}
vt4 trim4 0 {bit4*vdd}
vt3 trim3 0 {bit3*vdd}
vt2 trim2 0 {bit2*vdd}
vt1 trim1 0 {bit1*vdd}
vt0 trim0 0 {bit0*vdd}

* DEVICE UNDER TEST
Xdut ref divd trim5 trim4 trim3 trim2 trim1 trim0 sign vdds 0 sampler

* a logic flop's input
Nslp signload sign vddb vddb pmos_lvt nfin=1 l=21n
Nsln signload sign 0 0 nmos_lvt nfin=1 l=21n

* the run ends 0.1 ns after the last decision is read, 1.8 ns after REF's last
* rise, so a sign later than the 1.6 ns allowed still fails
.tran 1p 12.4n 0 10p
* start the sign latch in a definite state, not at its balance point
.ic v(xdut.q)=0 v(xdut.qb)={vdd}
* the default charge tolerance is far above these nodes' charge and stalls the step control;
* the 1 Tohm shunts give the idle trim capacitors' internal nodes a path, or the operating point
* fails at ff -40 C
.options method=trap reltol=1e-4 chgtol=1e-17 rshunt=1e12

.control
set noaskquit
let half = supply/2
let resolve = 0
let failures = 0
let power = 0
let flips = vector(3)
let signs = vector(2)

let codes = vector(5)
let codes[0] = 32
let codes[1] = 0
let codes[2] = 63
let codes[3] = 32
let codes[4] = 32
let ci = 0
while ci < 5
  let code = codes[ci]
  let b5 = floor(code/32)
  let b4 = floor(code/16) - 2*floor(code/32)
  let b3 = floor(code/8) - 2*floor(code/16)
  let b2 = floor(code/4) - 2*floor(code/8)
  let b1 = floor(code/2) - 2*floor(code/4)
  let b0 = code - 2*floor(code/2)
  alterparam bit5 = $&b5
  alterparam bit4 = $&b4
  alterparam bit3 = $&b3
  alterparam bit2 = $&b2
  alterparam bit1 = $&b1
  alterparam bit0 = $&b0

  * BRACKET
  * code 32 about zero, the ends where the middle code and 0.6 to 1.4 ps steps put them;
  * the last two runs are single points 2 ps either side of zero at the pins
  let runs = 11
  let lo = -16e-12
  let hi = 16e-12
  if ci = 1
    let runs = 11
    let lo = flips[0] - 32e-12 - 24e-12
    let hi = flips[0] - 32e-12 + 24e-12
  end
  if ci = 2
    let runs = 11
    let lo = flips[0] + 31e-12 - 24e-12
    let hi = flips[0] + 31e-12 + 24e-12
  end
  if ci > 2
    let runs = 1
    let lo = (2*ci - 7)*2e-12 - skew
  end
  let lo_pin = 0
  let hi_pin = 0
  let mid = lo
  let steps = 0
  while steps < runs
    let used = mid
    alterparam offset = $&mid
    reset
    run
    let dec2 = -1
    let dec4 = -1
    let pin = 1
    let r2 = -1
    let r4 = -1
    let pwr = 1
    meas tran dec2 find v(sign) at=$&decide2
    meas tran dec4 find v(sign) at=$&decide4
    meas tran pin trig v(ref) val=$&half rise=2 targ v(divd) val=$&half rise=2
    * sign toggles in cycle 2 when late and in cycle 4 when early
    if dec2 > half
      meas tran r2 trig v(ref) val=$&half rise=2 targ v(sign) val=$&half rise=1 td=$&edge2
    else
      meas tran r4 trig v(ref) val=$&half rise=4 targ v(sign) val=$&half fall=1 td=$&edge4
    end
    meas tran pwr avg i(vdut) from=$&decide2 to=$&decide4
    set sdec2 = "$&dec2"
    set sdec4 = "$&dec4"
    set spin = "$&pin"
    set sr2 = "$&r2"
    set sr4 = "$&r4"
    set spwr = "$&pwr"
    destroy all
    setplot const

    * CHECKS
    let s2 = $sdec2 gt half
    let s4 = $sdec4 gt half
    let pin = $spin
    if $sdec2 < -0.5 | $sdec4 < -0.5 | pin = 1 | $spwr = 1
      let failures = failures + 1
    end
    if s2 <> s4
      let failures = failures + 1
    end
    if s2 = 1
      if $sr2 < 0 | $sr2 > period/2
        let failures = failures + 1
      end
      if $sr2 > resolve
        let resolve = $sr2
      end
    else
      if $sr4 < 0 | $sr4 > period/2
        let failures = failures + 1
      end
      if $sr4 > resolve
        let resolve = $sr4
      end
    end
    if code = 63
      let power = -$spwr*supply
    end

    * BISECTION
    if runs = 1
      let signs[ci - 3] = s2
    else
      if steps = 0
        if s2 <> 0
          let failures = failures + 1
        end
        let lo_pin = pin
        let mid = hi
      end
      if steps = 1
        if s2 <> 1
          let failures = failures + 1
        end
        let hi_pin = pin
      end
      if steps > 1
        if s2 = 1
          let hi = mid
          let hi_pin = pin
        else
          let lo = mid
          let lo_pin = pin
        end
      end
      if steps > 0
        let mid = (lo + hi)/2
      end
    end
    let steps = steps + 1
  end
  if ci < 3
    let flips[ci] = (lo_pin + hi_pin)/2
  end
  * pins lag the sources by a bench skew, taken from the last run at code 32
  if ci = 0
    let skew = pin - used
  end
  let ci = ci + 1
end

* FIGURES
let sign_early = signs[0]
let sign_late = signs[1]
let offset_ps = flips[0]*1e12
let trim_range_ps = (flips[2] - flips[1])*1e12
let trim_step_ps = trim_range_ps/63
let resolve_ns = resolve*1e9
let sampler_power_uw = power*1e6
if failures = 0
  print sign_early sign_late offset_ps trim_range_ps trim_step_ps resolve_ns sampler_power_uw
else
  echo "sampler bench: $&failures runs or measures failed, no figures printed"
end
.endc
.end
