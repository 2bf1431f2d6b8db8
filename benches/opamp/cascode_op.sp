* cascode_op: headroom of the op-amp's first-stage devices over vdsat (schematic only)
* The op-amp is a unity-gain buffer at vcm, fed by the bias block as in the loop-gain
* bench. Each device prints vds less vdsat in mV, from its first finger; the kit's pfet
* gives both as magnitudes.

xdut vdd vss vcm out out o1 ibias opamp
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 dc 0.9
xbias vdd vss ibias ib_b vrep vss bias
cload out 0 5p

.options klu
.control
set noaskquit
op
let m1_margin_mv = (@m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm1_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m2_margin_mv = (@m.xdut.xm2_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm2_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m3_margin_mv = (@m.xdut.xm3_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm3_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m4_margin_mv = (@m.xdut.xm4_0.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xm4_0.msky130_fd_pr__nfet_01v8[vdsat]) * 1e3
let m5_margin_mv = (@m.xdut.xm5_0.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm5_0.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let m6_margin_mv = (@m.xdut.xm6_0.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm6_0.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let m7_margin_mv = (@m.xdut.xm7_0.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm7_0.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
let m8_margin_mv = (@m.xdut.xm8_0.msky130_fd_pr__pfet_01v8[vds] - @m.xdut.xm8_0.msky130_fd_pr__pfet_01v8[vdsat]) * 1e3
echo "m1_margin_mv = $&m1_margin_mv"
echo "m2_margin_mv = $&m2_margin_mv"
echo "m3_margin_mv = $&m3_margin_mv"
echo "m4_margin_mv = $&m4_margin_mv"
echo "m5_margin_mv = $&m5_margin_mv"
echo "m6_margin_mv = $&m6_margin_mv"
echo "m7_margin_mv = $&m7_margin_mv"
echo "m8_margin_mv = $&m8_margin_mv"
* for the hand check: m3's and m5's vds from the node voltages, and m3's 2 id / gm
let m3_vds_mv = @m.xdut.xm3_0.msky130_fd_pr__nfet_01v8[vds] * 1e3
let m3_vdsat_mv = @m.xdut.xm3_0.msky130_fd_pr__nfet_01v8[vdsat] * 1e3
let m3_two_id_gm_mv = 2 * @m.xdut.xm3_0.msky130_fd_pr__nfet_01v8[id] / @m.xdut.xm3_0.msky130_fd_pr__nfet_01v8[gm] * 1e3
let m5_vds_mv = @m.xdut.xm5_0.msky130_fd_pr__pfet_01v8[vds] * 1e3
echo "m3_vds_mv = $&m3_vds_mv"
echo "m3_vdsat_mv = $&m3_vdsat_mv"
echo "m3_two_id_gm_mv = $&m3_two_id_gm_mv"
echo "m5_vds_mv = $&m5_vds_mv"
let vcn_v = v(xdut.vcn)
let vcp_v = v(xdut.vcp)
let d1_v = v(xdut.d1)
let a1_v = v(xdut.a1)
let b1_v = v(xdut.b1)
let vdd_v = v(vdd)
echo "vcn_v = $&vcn_v"
echo "vcp_v = $&vcp_v"
echo "d1_v = $&d1_v"
echo "a1_v = $&a1_v"
echo "b1_v = $&b1_v"
echo "vdd_v = $&vdd_v"
.endc

.end
