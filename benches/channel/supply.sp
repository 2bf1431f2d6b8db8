* supply: the channel's average vdd current over 10 periods at the trim bench's codes, 42 and 21
.include $ROOT/benches/channel/settings.sp

.param cycles = 16

* baselines whose ideal codes are the trim bench's, so vout sits near vcm at each code
.param ideal = 42.3
.param code = {floor(ideal + 0.5)}
.param vin = {0.9 - (vdd * ideal / 64 - 0.9) / 16}

vdd vdd 0 {vdd}
vss vss 0 0
* the period count, read back for the phase check
vcycles cycles 0 {cycles}
vcm vcm 0 0.9
vin vin 0 {vin}
vd0 d0 0 {vdd * (code - 2 * floor(code / 2))}
vd1 d1 0 {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vd2 d2 0 {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vd3 d3 0 {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vd4 d4 0 {vdd * (floor(code / 16) - 2 * floor(code / 32))}
vd5 d5 0 {vdd * floor(code / 32)}
xchannel vdd vss vin vcm vout phi1 phi1e phi2 phi2e phi3 rst d0 d1 d2 d3 d4 d5 vcm vcm channel
cload vout 0 5p

* nodes that only off switches hold at the operating point
.ic v(xchannel.x)=0.9 v(xchannel.y)=0.9 v(xchannel.c1_bot)=0.9 v(xchannel.ct_bot)=0.9
+ v(xchannel.c3_top)=0.9 v(xchannel.cr_top)=0.9 v(xchannel.cr_bot)=0.9

.tran {tstep} {cycles * 1u + 0.1u} 0 {tmax}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
foreach code 42 21
  if $code = 21
    alterparam ideal = 20.7
    reset
  end
  run
  if $code = 42
    let cycles = v(cycles)[0]
    echo "cycles = $&cycles"
  end

  * periods 6 to 15, after five to settle; vout at the last fall of phi1
  meas tran window_start when v(phi2)=0.9 rise=6
  meas tran window_end when v(phi2)=0.9 rise=16
  meas tran vdd_avg avg i(vdd) from=window_start to=window_end
  meas tran read_at when v(phi1)=0.9 fall=last
  meas tran vout_v find v(vout) at=read_at
  meas tran vdac_v find v(xchannel.vdac) at=read_at
  let supply = -vdd_avg * 1e6
  echo "supply_ua_$code = $&supply"
  echo "vout_v_$code = $&vout_v"
  echo "vdac_v_$code = $&vdac_v"
  wrdata phases_{$code}.txt v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
end
.endc

.end
