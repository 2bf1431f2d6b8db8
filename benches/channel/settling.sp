* settling: A1's and A2's outputs at the end of phi2 with vin held 0.5 V off vcm
* Each transfer moves A1's output by 0.5 V, and the low-pass stage settles over the run.
* The study compares this deck with the same deck on phases four times slower (scale = 4),
* where both op-amps settle fully, in doc/channel.md.
.include $ROOT/benches/channel/settings.sp

.param cycles = 20
* +1 for vin at 1.4 V, -1 for 0.4 V
.param dir = 1
* the phases' time scale, for the stop time
.param scale = 1

vdd vdd 0 {vdd}
vss vss 0 0
* the period count, read back for the phase check
vcycles cycles 0 {cycles}
vcm vcm 0 0.9
vin vin 0 {0.9 + dir * 0.5}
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

.tran {tstep} {(cycles * 1u + 0.1u) * scale} 0 {tmax}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cycles) v(vin) v(vout) v(xchannel.vcds) v(xchannel.x) v(xchannel.y)
+ v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
run
let cycles = v(cycles)[0]
let before = cycles - 1
echo "cycles = $&cycles"

* the last period: A1's reset level before it, both outputs at the end of phi2, both
* summing nodes one tick earlier (at the fall of phi2e), vout at the end of phi1
meas tran vcds_rst_v find v(xchannel.vcds) when v(phi1e)=0.9 fall=$&before
meas tran vcds_v find v(xchannel.vcds) when v(phi2)=0.9 fall=$&cycles
meas tran x_v find v(xchannel.x) when v(phi2e)=0.9 fall=$&cycles
meas tran vout_phi2_v find v(vout) when v(phi2e)=0.9 fall=$&cycles
meas tran y_v find v(xchannel.y) when v(phi2e)=0.9 fall=$&cycles
meas tran vout_v find v(vout) when v(phi1)=0.9 fall=$&cycles
let a1_step = vcds_v - vcds_rst_v
echo "a1_step_v = $&a1_step"
echo "vcds_v = $&vcds_v"
echo "vout_phi2_v = $&vout_phi2_v"
echo "vout_v = $&vout_v"
wrdata phases.txt v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
.endc

.end
