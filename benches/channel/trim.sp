* trim: the trim search through d_cosim nulls the sensor baseline, and the offset left is read after the last bit
* At a corner two searches run one after the other, 63 periods each; a mismatch sample is
* one chip calibrated once, so it runs the first search alone.
.include $ROOT/benches/channel/settings.sp

* baselines with ideal codes of 42.3 and 20.7 at tt_27, the channel's own +1.3 mV included
.param baseline = -19.41m
.param baseline2 = 18.56m
.param vcm = 0.9
.param lsb = {vdd / 64 / 16}
.param searches = {MC_MM_SWITCH > 0 ? 1 : 2}
.param per_search = 63

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
* the deck's counts, read back by the control block
vcycles cycles 0 {searches * per_search}
vsearches nsearch 0 {searches}
vper per_search 0 {per_search}

* the second baseline arrives after the first search, between the fall of phi1 and the rise of phi2
vin vin 0 pwl(0 {vcm + baseline} {per_search * 1u + 15n} {vcm + baseline} {per_search * 1u + 20n} {vcm + baseline2})

* start is seen at the fall of phi1 in period 1, and in period 64 for the second search
vstart start_a 0 pwl(0 {vdd} 1.5u {vdd} 1.501u 0 {per_search * 1u + 0.5u} 0 {per_search * 1u + 0.501u} {vdd}
+ {per_search * 1u + 1.5u} {vdd} {per_search * 1u + 1.501u} 0)

.include $ROOT/benches/channel/search.sp

xchannel vdd vss vin vcm vout phi1 phi1e phi2 phi2e phi3 rst d0 d1 d2 d3 d4 d5 vcm vcm channel
cload vout 0 5p

* nodes that only off switches hold at the operating point
.ic v(xchannel.x)=0.9 v(xchannel.y)=0.9 v(xchannel.c1_bot)=0.9 v(xchannel.ct_bot)=0.9
+ v(xchannel.c3_top)=0.9 v(xchannel.cr_top)=0.9 v(xchannel.cr_bot)=0.9

.tran {tstep} {searches * per_search * 1u + 0.1u} 0 {tmax}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cycles) v(nsearch) v(per_search) v(vcm) v(vin) v(vout) v(code) v(done)
+ v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
run
let cycles = v(cycles)[0]
let searches = v(nsearch)[0]
echo "cycles = $&cycles"
echo "searches = $&searches"

* each search: its first period, the period whose phi1 fall raised done, the code and vout there
let k = 1
while k <= searches
  let first = (k - 1) * v(per_search)[0] + 1
  meas tran done_at when v(done)=0.9 rise=$&k
  meas tran code_k find v(code) at=done_at
  meas tran vout_k find v(vout) at=done_at
  meas tran vin_k find v(vin) at=done_at
  let last = floor(done_at / 1u)
  let residual = (vout_k - v(vcm)[0]) * 1000
  let baseline_mv = (vin_k - v(vcm)[0]) * 1000
  echo "search_first_$&k = $&first"
  echo "search_last_$&k = $&last"
  echo "code_$&k = $&code_k"
  echo "baseline_mv_$&k = $&baseline_mv"
  echo "residual_mv_$&k = $&residual"
  let k = k + 1
end
wrdata phases.txt v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
.endc

.end
