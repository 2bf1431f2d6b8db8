* sweep: the channel's transfer over 21 input steps of 50 mV from 0.4 to 1.4 V at code 32
* The channel settles at 0.35 V, then each step runs per periods and the output is read at
* the end of phi1 in the step's last period. Equal steps leave the same part unsettled at
* every point, which the best-fit line takes as an offset.
.include $ROOT/benches/channel/settings.sp

.param settle = 14
.param per = 6
.param steps = 21
.param vstart = 0.35
.param vstep = 0.05
* vin steps between the fall of phi1 and the rise of phi2, while C1's bottom plate is off it
.param t0 = {settle * 1u + 15n}

vdd vdd 0 {vdd}
vss vss 0 0
* the deck's counts, read back by the control block
vcycles cycles 0 {settle + steps * per}
vsettle settle 0 {settle}
vper per 0 {per}
vsteps steps 0 {steps}
vcm vcm 0 0.9
vin vin 0 pwl(0 {vstart}
+ {t0 +  0 * per * 1u} {vstart} {t0 +  0 * per * 1u + 5n} {vstart + 1 * vstep}
+ {t0 +  1 * per * 1u} {vstart + 1 * vstep} {t0 +  1 * per * 1u + 5n} {vstart + 2 * vstep}
+ {t0 +  2 * per * 1u} {vstart + 2 * vstep} {t0 +  2 * per * 1u + 5n} {vstart + 3 * vstep}
+ {t0 +  3 * per * 1u} {vstart + 3 * vstep} {t0 +  3 * per * 1u + 5n} {vstart + 4 * vstep}
+ {t0 +  4 * per * 1u} {vstart + 4 * vstep} {t0 +  4 * per * 1u + 5n} {vstart + 5 * vstep}
+ {t0 +  5 * per * 1u} {vstart + 5 * vstep} {t0 +  5 * per * 1u + 5n} {vstart + 6 * vstep}
+ {t0 +  6 * per * 1u} {vstart + 6 * vstep} {t0 +  6 * per * 1u + 5n} {vstart + 7 * vstep}
+ {t0 +  7 * per * 1u} {vstart + 7 * vstep} {t0 +  7 * per * 1u + 5n} {vstart + 8 * vstep}
+ {t0 +  8 * per * 1u} {vstart + 8 * vstep} {t0 +  8 * per * 1u + 5n} {vstart + 9 * vstep}
+ {t0 +  9 * per * 1u} {vstart + 9 * vstep} {t0 +  9 * per * 1u + 5n} {vstart + 10 * vstep}
+ {t0 + 10 * per * 1u} {vstart + 10 * vstep} {t0 + 10 * per * 1u + 5n} {vstart + 11 * vstep}
+ {t0 + 11 * per * 1u} {vstart + 11 * vstep} {t0 + 11 * per * 1u + 5n} {vstart + 12 * vstep}
+ {t0 + 12 * per * 1u} {vstart + 12 * vstep} {t0 + 12 * per * 1u + 5n} {vstart + 13 * vstep}
+ {t0 + 13 * per * 1u} {vstart + 13 * vstep} {t0 + 13 * per * 1u + 5n} {vstart + 14 * vstep}
+ {t0 + 14 * per * 1u} {vstart + 14 * vstep} {t0 + 14 * per * 1u + 5n} {vstart + 15 * vstep}
+ {t0 + 15 * per * 1u} {vstart + 15 * vstep} {t0 + 15 * per * 1u + 5n} {vstart + 16 * vstep}
+ {t0 + 16 * per * 1u} {vstart + 16 * vstep} {t0 + 16 * per * 1u + 5n} {vstart + 17 * vstep}
+ {t0 + 17 * per * 1u} {vstart + 17 * vstep} {t0 + 17 * per * 1u + 5n} {vstart + 18 * vstep}
+ {t0 + 18 * per * 1u} {vstart + 18 * vstep} {t0 + 18 * per * 1u + 5n} {vstart + 19 * vstep}
+ {t0 + 19 * per * 1u} {vstart + 19 * vstep} {t0 + 19 * per * 1u + 5n} {vstart + 20 * vstep}
+ {t0 + 20 * per * 1u} {vstart + 20 * vstep} {t0 + 20 * per * 1u + 5n} {vstart + 21 * vstep})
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

.tran {tstep} {(settle + steps * per) * 1u + 0.1u} 0 {tmax}

.control
set noaskquit
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(cycles) v(settle) v(per) v(steps) v(vin) v(vout) v(xchannel.vcds)
+ v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
run
let cycles = v(cycles)[0]
echo "cycles = $&cycles"

* each step's last period: vin and A1's output at the end of phi2, vout at the end of phi1
let k = 0
while k < v(steps)[0]
  let n = v(settle)[0] + (k + 1) * v(per)[0]
  meas tran vin_k find v(vin) when v(phi2)=0.9 fall=$&n
  meas tran vcds_k find v(xchannel.vcds) when v(phi2)=0.9 fall=$&n
  meas tran vout_k find v(vout) when v(phi1)=0.9 fall=$&n
  echo "vin_v_$&k = $&vin_k"
  echo "vcds_v_$&k = $&vcds_k"
  echo "vout_v_$&k = $&vout_k"
  let k = k + 1
end
wrdata phases.txt v(phi1) v(phi1e) v(phi2) v(phi2e) v(phi3) v(rst)
.endc

.end
