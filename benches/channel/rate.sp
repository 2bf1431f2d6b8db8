* rate: CPU seconds per simulated microsecond of the channel at the bench settings
* noise_step > 0 sets a trnoise source of zero amplitude at that step across vin, which puts
* a breakpoint at every step as the noise bench's sources will.
.include $ROOT/benches/channel/settings.sp

.param cycles = 62
.param vin = 1.2

vdd vdd 0 {vdd}
vss vss 0 0
* the period count, read back for the phase check
vcycles cycles 0 {cycles}
vcm vcm 0 0.9
vin vin 0 {vin}
* A current source, since a second voltage source in series with vin made the run about 30
* times slower.
inoise vin 0 trnoise(0 {noise_step} 0 0)
* code 32 puts vdac at vcm
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
xchannel vdd vss vin vcm vout phi1 phi1e phi2 phi2e phi3 rst d0 d1 d2 d3 d4 d5 vcm vcm channel
cload vout 0 5p

* nodes that only off switches hold at the operating point
.ic v(xchannel.x)=0.9 v(xchannel.y)=0.9 v(xchannel.c1_bot)=0.9 v(xchannel.ct_bot)=0.9
+ v(xchannel.c3_top)=0.9 v(xchannel.cr_top)=0.9 v(xchannel.cr_bot)=0.9

* whole periods from the first rise of phi2 at 32.25 ns, and a little of the next
.tran {tstep} {cycles * 1u + 0.1u} 0 {tmax}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cycles) v(vout) v(vin) v(xchannel.vcds) v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)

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
let cycles = v(cycles)[0]
if cpu_s > 0
  echo "cpu_s = $&cpu_s"
  echo "cpu_s_per_us = $&cpu_s_per_us"
else
  echo "Error: no CPU time was read for the transient"
end
echo "simulated_us = $&simulated_us"
echo "timepoints = $&timepoints"
echo "cycles = $&cycles"

* output at the end of phi1 in the last two periods, and vcds in reset and transfer
meas tran end_phi1 when v(phi1)=0.9 fall=last
meas tran end_phi2 when v(phi2)=0.9 fall=last
let before_phi1 = end_phi1 - 1u
meas tran vout_v find v(vout) at=end_phi1
meas tran vout_before find v(vout) at=$&before_phi1
meas tran vcds_reset find v(xchannel.vcds) at=end_phi1
meas tran vcds_transfer find v(xchannel.vcds) at=end_phi2
let vout_error_mv = (vout_v - v(vin)[0]) * 1e3
let vout_change_mv = (vout_v - vout_before) * 1e3
let vcds_step_v = vcds_transfer - vcds_reset
echo "vout_error_mv = $&vout_error_mv"
echo "vout_change_mv = $&vout_change_mv"
echo "vcds_step_v = $&vcds_step_v"
wrdata phases.txt v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
.endc

.end
