loop closed on behavioural blocks around the RTL core
* Proves polarity, the core's launch timing and its pipeline before any
* transistor block goes in. Parameters are those of the first loop sizing.
* The pump is enabled after the first divider edge has reset the PFD, so the
* loop starts from a clean phase step of about 100 ps.

.param vdd=0.7 vmid=0.35
.param fvco=8.0e9 kvco=1.5e9 icp=80u
.param r1=3.7k c1=88p c2=2.9p
.param vstart=0.35 tenable=6.672n tpump=9.85n

* SUPPLY AND STIMULUS
vdd vdd 0 {vdd}
vrst rst 0 pwl(0 {vdd} 0.3n {vdd} 0.32n 0 1.5n 0 1.52n {vdd})
ven en 0 pwl(0 0 {tenable} 0 {tenable+20p} {vdd})
vpump cp_en 0 pwl(0 0 {tpump} 0 {tpump+20p} {vdd})

* LOGIC AND BEHAVIOURAL BLOCKS
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)
.model vco d_osc(cntl_array=[0 0.7] freq_array=[{fvco-kvco*vmid} {fvco+kvco*(0.7-vmid)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)
* The core's output delay must exceed the largest time step: with a shorter
* one d_cosim truncates the step and drops the inputs queued behind it.
.model logic d_cosim simulation="ivlng" sim_args=["loop_behavioural.vvp"] delay=10e-12
abridge [rst en] [drst den] adc
aosc vctrl dclk vco
alogic [drst dclk den] [dup ddn] logic
aout [dup ddn] [up dn] dac

* CHARGE PUMP AND FILTER
bcp 0 vctrl i={icp*(v(up)-v(dn))*v(cp_en)/(vdd*vdd)}
r1 vctrl c1top {r1}
c1 c1top 0 {c1}
c2 vctrl 0 {c2}

.ic v(vctrl)={vstart} v(c1top)={vstart}
.options method=trap
.tran 5p 1.5u 0 5p uic
.control
run
meas tran vctrl_end avg v(vctrl) from=1.4u to=1.5u
.endc
.end
