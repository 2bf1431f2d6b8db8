* powerup: the bias block's current after it starts, against its operating point
* The bias block feeds one op-amp, a unity-gain buffer at vcm. The operating point gives the
* current into the op-amp's ibias. Then vdd ramps from 0 V in 1 us and in 1 ms with every node
* at 0 V (uic, no operating point), and the current is read 20 us after the ramp ends. Last,
* vdd stands at its value and the core is held at its zero-current state by .ic (PMOS gates
* at vdd, NMOS gates at 0 V) for the initial point, and the current is read 10 us later.
* bias_startup_ratio is the least of the three ratios.

.param ramp = 1u
.param held = 0

xdut vdd vss vcm out out o1 ibias opamp
xbias vdd vss ib_a ib_b vrep vss bias
vsense ib_a ibias dc 0
vdd vdd 0 dc {vdd} pwl(0 {held * vdd} {ramp} {vdd})
vss vss 0 0
vcm vcm 0 dc 0.9
cload out 0 5p

* zero-current state; with uic every node starts at 0 V, so vp follows held
.ic v(xbias.vp)={held * vdd} v(xbias.vn)=0

* gear: a current read at one time point rings under the trapezoidal rule
.options klu method=gear
.control
set noaskquit
* every analysis makes a plot of its own, so the currents are kept in the const plot
setplot const
let currents = vector(4)

op
let const.currents[0] = i(vsense)

tran 10n 21u uic
meas tran bias_end find i(vsense) at=21u
let const.currents[1] = bias_end

alterparam ramp = 1m
reset
tran 1u 1.02m uic
meas tran bias_end find i(vsense) at=1.02m
let const.currents[2] = bias_end

* initial point solved with the core held, then released
alterparam held = 1
reset
tran 10n 10u
meas tran bias_end find i(vsense) at=10u
let const.currents[3] = bias_end

setplot const
let bias_op_ua = currents[0] * 1e6
let ratio_fast = currents[1] / currents[0]
let ratio_slow = currents[2] / currents[0]
let ratio_held = currents[3] / currents[0]
let least = ratio_fast
if ratio_slow < least
  let least = ratio_slow
end
if ratio_held < least
  let least = ratio_held
end
echo "bias_op_ua = $&bias_op_ua"
echo "ratio_fast = $&ratio_fast"
echo "ratio_slow = $&ratio_slow"
echo "ratio_held = $&ratio_held"
echo "bias_startup_ratio = $&least"
.endc

.end
