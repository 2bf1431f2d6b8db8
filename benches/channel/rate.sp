* rate: CPU seconds per simulated microsecond of the CDS and low-pass stage, phases from phasegen through d_cosim
* analog_clock = 1 makes the 80 MHz clock an analog pulse through an adc_bridge instead of a d_osc.

.param analog_clock = 0
.param vin = 1.2
.param vdac = 0.9
.param tstep = 2n

* master clock
* A d_osc, or with analog_clock = 1 a pulse source through an adc_bridge. The one not in use
* is idle (the d_osc at 1 Hz, the pulse not starting until 1 s), and an xor passes the other.
vcontrol control 0 {analog_clock}
aosc control clk_osc osc
.model osc d_osc(cntl_array=[0 1] freq_array=[80e6 1] duty_cycle=0.5 init_phase=0)
vclock clock_a 0 pulse(0 {vdd} {1 - analog_clock} 0.5n 0.5n 5.75n 12.5n)
aclock [clock_a] [clk_pulse] tobit
axor [clk_osc clk_pulse] clk xor
.model xor d_xor(rise_delay=1p fall_delay=1p)

* reset and phase generator
vreset reset_a 0 pwl(0 {vdd} 20n {vdd} 21n 0)
areset [reset_a] [reset] tobit
.model tobit adc_bridge(in_low={vdd / 2} in_high={vdd / 2})
aphasegen [clk reset] [p1 p1e p2 p2e p3 prst] null phasegen
.model phasegen d_cosim(simulation="$ROOT/build/rtl/phasegen.so")
aphases [p1 p1e p2 p2e p3 prst] [phi1 phi1e phi2 phi2e phi3 rst] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 dc 0.9
vin vin 0 dc {vin}
vdac vdac 0 dc {vdac}

* bias and op-amps
xbias vdd vss ib_a ib_b vrep phi3 bias
xa1 vdd vss vcm x vcds o1 ib_a opamp
xa2 vdd vss vcm y vout o1_lp ib_b opamp
cload vout 0 5p

* correlated double sampler
xcds x c1_bot x vcds x ct_bot vss caparray_cds
xreset x vcds rst vdd vss tgate
xc1_in c1_bot vin phi2 vdd vss tgate
xc1_cm c1_bot vcm rst vdd vss tgate
xct_dac ct_bot vdac phi2 vdd vss tgate
xct_cm ct_bot vcm rst vdd vss tgate

* precharge in phi3
xcharge_out0 vcds vcm phi3 vdd vss tgate
xcharge_out1 vcds vcm phi3 vdd vss tgate
xcharge_o1 o1 vrep phi3 vdd vss tgate

* low-pass stage
xlp c3_top vcds cr_top cr_bot y vout vss caparray_lp
xc3_cm c3_top vcm rst vdd vss tgate
xc3_y c3_top y phi2e vdd vss tgate
xcr_top_cm cr_top vcm rst vdd vss tgate
xcr_bot_cm cr_bot vcm rst vdd vss tgate
xcr_top_y cr_top y phi2e vdd vss tgate
xcr_bot_out cr_bot vout phi2 vdd vss tgate

* the nodes that only off switches hold at the operating point
.ic v(x)=0.9 v(y)=0.9 v(c1_bot)=0.9 v(ct_bot)=0.9 v(c3_top)=0.9 v(cr_top)=0.9 v(cr_bot)=0.9

.tran {tstep} 20u
.options klu
.control
set noaskquit
set num_threads=1
save v(vout) v(vcds) v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst) v(control) v(vin)

* CPU time of this process, read from the kernel in clock ticks. ngspice's own rusage
* figures are wall-clock times in this build, so they would grow with the machine's load.
let ticks_per_s = `getconf -a | grep -i "^clk_tck " | tr -s " " | cut -d" " -f2`
let ticks_before = `cut -d" " -f"14,15" /proc/$$/stat | tr " " "+"`
run
let ticks_after = `cut -d" " -f"14,15" /proc/$$/stat | tr " " "+"`

* rate
let cpu_s = (ticks_after - ticks_before) / ticks_per_s
let simulated_us = time[length(time) - 1] * 1e6
let cpu_s_per_us = cpu_s / simulated_us
let timepoints = length(time)
let analog_clock = v(control)[0]
if cpu_s > 0
  echo "cpu_s = $&cpu_s"
  echo "cpu_s_per_us = $&cpu_s_per_us"
else
  echo "Error: no CPU time was read for the transient"
end
echo "simulated_us = $&simulated_us"
echo "timepoints = $&timepoints"
echo "analog_clock = $&analog_clock"

* phases: cycles run and the widths in the second
foreach phase phi1 phi1e phi2 phi2e phi3 rst
  meas tran {$phase}_first when v({$phase})=0.9 rise=1 > /dev/null
  meas tran {$phase}_last when v({$phase})=0.9 rise=last > /dev/null
  meas tran {$phase}_ns trig v({$phase}) val=0.9 rise=2 targ v({$phase}) val=0.9 fall=2 > /dev/null
  let cycles = ({$phase}_last - {$phase}_first) / 1u + 1
  let width = {$phase}_ns * 1e9
  echo "{$phase}_cycles = $&cycles"
  echo "{$phase}_width_ns = $&width"
  unlet cycles width
end

* Every period of phi1 must be 1000 ns. At a 10 ns step phasegen counted some clock edges
* twice, which shows here as a period of 987.5 ns.
let rises = floor((phi1_last - phi1_first) / 1u + 0.5) + 1
let shortest = 1
let longest = 0
let previous = phi1_first
let k = 2
while k <= rises
  meas tran next_rise when v(phi1)=0.9 rise=$&k > /dev/null
  let period = next_rise - previous
  if period < shortest
    let shortest = period
  end
  if period > longest
    let longest = period
  end
  let previous = next_rise
  let k = k + 1
end
let phi1_period_min_ns = shortest * 1e9
let phi1_period_max_ns = longest * 1e9
echo "phi1_period_min_ns = $&phi1_period_min_ns"
echo "phi1_period_max_ns = $&phi1_period_max_ns"

* output at the end of phi1 in the last two cycles, and vcds in reset and transfer
meas tran end_phi1 when v(phi1)=0.9 fall=last > /dev/null
meas tran end_phi2 when v(phi2)=0.9 fall=last > /dev/null
let before_phi1 = end_phi1 - 1u
meas tran vout_v find v(vout) at=end_phi1
meas tran vout_before find v(vout) at=$&before_phi1 > /dev/null
meas tran vcds_reset find v(vcds) at=end_phi1 > /dev/null
meas tran vcds_transfer find v(vcds) at=end_phi2 > /dev/null
let vout_error_mv = (vout_v - v(vin)[0]) * 1e3
let vout_change_mv = (vout_v - vout_before) * 1e3
let vcds_step_v = vcds_transfer - vcds_reset
echo "vout_error_mv = $&vout_error_mv"
echo "vout_change_mv = $&vout_change_mv"
echo "vcds_step_v = $&vcds_step_v"
.endc

.end
