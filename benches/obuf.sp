obuf: duty, skew and power of the output buffer at 7.96 GHz

.param period={1/7.96g}
.param edge=12p
.csparam supply={vdd}
.csparam period={period}
.csparam settle={20*period}

vbench vddb 0 {vdd}
vdut vdds 0 {vdd}

* STIMULUS
* a full-swing clock like restore's, through a bench inverter
vsrc src 0 pulse(0 {vdd} {period/4} {edge} {edge} {period/2-edge} {period})
Nsp clk src vddb vddb pmos_lvt nfin=6 l=21n  $ 3 to 2 like restore
Nsn clk src 0 0 nmos_lvt nfin=4 l=21n
* the divider's first stage on the same net
Cdiv clk 0 1f

* DEVICE UNDER TEST
Xdut clk clkp clkn vdds 0 obuf
* serializer loads
Cp clkp 0 20f
Cn clkn 0 20f

.tran 0.25p {40*period} 0 0.5p
.options method=trap

.control
set noaskquit
run
let half = supply/2
let failures = 0
let cycles = 8

* DUTY AND SKEW OVER EIGHT CYCLES
let high_p = 0
let high_n = 0
let high_in = 0
let skew = 0
let k = 0
while k < cycles
  let start = settle + k*period
  let rp = -1
  let fp = -1
  let rn = -1
  let fn = -1
  let ri = -1
  let fi = -1
  meas tran rp when v(clkp)=$&half rise=1 td=$&start
  meas tran fp when v(clkp)=$&half fall=1 td=$&rp
  * the complement's edges nearest those of the true output
  let early = rp - period/2
  meas tran fn when v(clkn)=$&half fall=1 td=$&early
  meas tran rn when v(clkn)=$&half rise=1 td=$&fn
  meas tran ri when v(clk)=$&half rise=1 td=$&start
  meas tran fi when v(clk)=$&half fall=1 td=$&ri
  if rp < 0 | fp < 0 | rn < 0 | fn < 0 | ri < 0 | fi < 0
    let failures = failures + 1
  end
  let high_p = high_p + fp - rp
  let high_n = high_n + (period - (rn - fn))
  let high_in = high_in + fi - ri
  if abs(rp - fn) > skew
    let skew = abs(rp - fn)
  end
  if abs(rn - fp) > skew
    let skew = abs(rn - fp)
  end
  let k = k + 1
end
let stop = settle + cycles*period
let current = 1
meas tran current avg i(vdut) from=$&settle to=$&stop
if current = 1
  let failures = failures + 1
end

* FIGURES
let duty_p_pct = 100*high_p/(cycles*period)
let duty_n_pct = 100*high_n/(cycles*period)
let duty_in_pct = 100*high_in/(cycles*period)
let skew_ps = skew*1e12
let obuf_power_mw = -current*supply*1e3
if failures = 0
  print duty_p_pct duty_n_pct skew_ps obuf_power_mw duty_in_pct
else
  echo "obuf bench: $&failures measures failed, no figures printed"
end
.endc
.end
