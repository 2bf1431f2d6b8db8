* loopgain: the op-amp as a unity-gain buffer at vcm into 5 pF, loop gain by a Tian probe at the output
* The probe's voltage source sits between the output and the feedback wire, with the
* current source injecting at the output. Two AC runs, one for each injection, give the
* loop gain T; dc_gain_db is |T| at 1 Hz, and the phase margin is 180 degrees plus the
* phase of T where |T| crosses 0 dB. The op-amp and the bias block have supplies of their
* own: opamp_ua is the op-amp's, bias_ua the block's with the op-amp's bias current
* (ibias_ua) in it, and boost_ua what the block draws more with its phi3 boost on.

xdut vdda vss vcm fb out o1 ibias opamp
vdda vdda 0 {vdd}
vdd vdd 0 {vdd}
vphi3 phi3 0 dc 0
vss vss 0 0
vcm vcm 0 dc 0.9
xbias vdd vss ib_a ib_b vrep phi3 bias
vsense ib_a ibias dc 0
cload load 0 5p
vprobe out load dc 0 ac 0
iprobe 0 out dc 0 ac 0
rwire load fb 1

.options klu
* a start near the answer; some mismatch samples overflow rz's model in gmin stepping without it
.nodeset v(out)=0.9 v(o1)=0.75 v(xdut.nz)=0.75 v(xdut.d1)=0.75 v(xdut.vcn)=1.2 v(xdut.vcp)=0.35
.control
set noaskquit
op
let out_v = v(out)
let o1_v = v(o1)
let offset_mv = (v(out) - v(vcm)) * 1e3
let opamp_ua = -i(vdda) * 1e6
let bias_ua = -i(vdd) * 1e6
let ibias_ua = i(vsense) * 1e6
echo "out_v = $&out_v"
echo "offset_mv = $&offset_mv"
echo "o1_v = $&o1_v"
echo "opamp_ua = $&opamp_ua"
echo "bias_ua = $&bias_ua"
echo "ibias_ua = $&ibias_ua"
set op_run = $curplot

* replica level with its boost on, as in phi3
let supply_v = v(vdd)
alter vphi3 dc = $&supply_v
op
let replica_mv = (v(vrep) - v(o1)) * 1e3
let boost_ua = -i(vdd) * 1e6 - {$op_run}.bias_ua
echo "replica_mv = $&replica_mv"
echo "boost_ua = $&boost_ua"
alter vphi3 dc = 0

* each ac makes a plot of its own; the first one's name is kept to read it later
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1 1g
set voltage_run = $curplot
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1 1g
let ip11 = {$voltage_run}.i(vprobe)
let vx11 = {$voltage_run}.v(out)
let ip21 = i(vprobe)
let vx21 = v(out)
let loop = 1 / (1 / (2 * (ip11 * vx21 - vx11 * ip21) + vx11 + ip21) - 1)
let loop_db = db(loop)
let loop_deg = 180 / pi * cph(loop)
let dc_gain_db = loop_db[0]
echo "dc_gain_db = $&dc_gain_db"
meas ac ugf_hz when loop_db=0
meas ac phase_at_ugf find loop_deg when loop_db=0
let phase_margin_deg = 180 + phase_at_ugf
echo "phase_margin_deg = $&phase_margin_deg"
.endc

.end
