* noise: the channel with trnoise sources fitted to .noise on its static pieces
* benches/channel/noise.py runs this deck after the channel's netlist with a source in series
* with each switch, and writes sources.sp: noise_step, the switches' amplitudes and the two
* op-amp references. The output is read once a cycle at the end of phi1.
.include $ROOT/benches/channel/settings.sp
.include sources.sp

.param settle = 12
.param record = 50

vdd vdd 0 {vdd}
vss vss 0 0
vcycles cycles 0 {settle + record}
vsettle settle 0 {settle}
vrecord record 0 {record}
vcm vcm 0 0.9
vin vin 0 0.9
* code 32 puts vdac at vcm
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 {vdd}
xchannel vdd vss vin vcm vout phi1 phi1e phi2 phi2e phi3 rst d0 d1 d2 d3 d4 d5 vcm_cds vcm_lp channel
cload vout 0 5p

* nodes that only off switches hold at the operating point
.ic v(xchannel.x)=0.9 v(xchannel.y)=0.9 v(xchannel.c1_bot)=0.9 v(xchannel.ct_bot)=0.9
+ v(xchannel.c3_top)=0.9 v(xchannel.cr_top)=0.9 v(xchannel.cr_bot)=0.9

.tran {tstep} {(settle + record) * 1u + 0.1u} 0 {tmax}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cycles) v(settle) v(record) v(vout) v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
run
let cycles = v(cycles)[0]
echo "cycles = $&cycles"

* the record after the settling periods
let k = 1
while k <= v(record)[0]
  let n = v(settle)[0] + k
  meas tran sample find v(vout) when v(phi1)=0.9 fall=$&n
  echo "sample_$&k = $&sample"
  let k = k + 1
end
wrdata phases.txt v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
.endc
