* trim_full_scale: the trim search from a full-scale output, with the MSB deciding near its edge
* vin sits at 1.4 V for 16 periods at code 32, then moves to a baseline whose ideal code is
* 32.4 at tt_27, the channel's own +1.33 mV included, where an output left 1.58 mV high clears
* the MSB wrongly. The ideal code keeps a tenth of an LSB from the last bit's rounding edge.
.include $ROOT/benches/channel/settings.sp

.param baseline = -2.03m
.param full_scale = 1.4
.param vcm = 0.9
.param lsb = {vdd / 64 / 16}
* the last period that restarts the search
.param first = 16

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
* the deck's counts, read back by the control block
vcycles cycles 0 {first + 62}
vfirst first 0 {first}

* start is held through the full-scale periods, so the search keeps the DAC at code 32
vin vin 0 pwl(0 {full_scale} {first * 1u + 15n} {full_scale} {first * 1u + 20n} {vcm + baseline})
vstart start_a 0 pwl(0 {vdd} {first * 1u + 0.5u} {vdd} {first * 1u + 0.501u} 0)

.include $ROOT/benches/channel/search.sp

xchannel vdd vss vin vcm vout phi1 phi1e phi2 phi2e phi3 rst d0 d1 d2 d3 d4 d5 vcm vcm channel
cload vout 0 5p

* nodes that only off switches hold at the operating point
.ic v(xchannel.x)=0.9 v(xchannel.y)=0.9 v(xchannel.c1_bot)=0.9 v(xchannel.ct_bot)=0.9
+ v(xchannel.c3_top)=0.9 v(xchannel.cr_top)=0.9 v(xchannel.cr_bot)=0.9

.tran {tstep} {(first + 62) * 1u + 0.1u} 0 {tmax}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cycles) v(first) v(threshold) v(vcm) v(vin) v(vout) v(code) v(done)
+ v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
run
let cycles = v(cycles)[0]
let first = v(first)[0]
echo "cycles = $&cycles"
echo "searches = 1"

* the output when the search starts and at the MSB's decision, against the threshold
let msb_fall = first + 16
meas tran start_out find v(vout) when v(phi1)=0.9 fall=$&first
meas tran msb_out find v(vout) when v(phi1)=0.9 fall=$&msb_fall
let msb_over_threshold = (msb_out - v(threshold)[0]) * 1000
echo "start_out_v = $&start_out"
echo "msb_over_threshold_mv = $&msb_over_threshold"

meas tran done_at when v(done)=0.9 rise=1
meas tran code_k find v(code) at=done_at
meas tran vout_k find v(vout) at=done_at
meas tran vin_k find v(vin) at=done_at
let last = floor(done_at / 1u)
let residual = (vout_k - v(vcm)[0]) * 1000
let baseline_mv = (vin_k - v(vcm)[0]) * 1000
echo "search_first_1 = $&first"
echo "search_last_1 = $&last"
echo "code_1 = $&code_k"
echo "baseline_mv_1 = $&baseline_mv"
echo "residual_mv_1 = $&residual"
wrdata phases.txt v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
.endc

.end
