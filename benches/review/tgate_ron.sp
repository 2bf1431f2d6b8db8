* tgate_ron: on-resistance of the plan's transmission gates near vcm (second plan review, case 1)
* A 1 mV step across the gate at 0.90 V and 0.96 V, for the 1 and 2 um gate
* and for the 4.5 and 9 um gate the plan puts near vcm.

vdd vdd 0 dc 1.8
va a 0 dc 0.9
vb b 0 dc 0.901
xn1 a vdd b 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
xp1 a 0 b vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15
vc c 0 dc 0.9
vd d 0 dc 0.901
xn2 c vdd d 0 sky130_fd_pr__nfet_01v8 w=4.5 l=0.15
xp2 c 0 d vdd sky130_fd_pr__pfet_01v8 w=9 l=0.15

.options klu
.control
set noaskquit
op
let small_090_ohm = 1e-3 / abs(i(vb))
let large_090_ohm = 1e-3 / abs(i(vd))
alter va dc = 0.96
alter vb dc = 0.961
alter vc dc = 0.96
alter vd dc = 0.961
op
let small_096_ohm = 1e-3 / abs(op2.i(vb))
let large_096_ohm = 1e-3 / abs(op2.i(vd))
echo "small_090_ohm = $&op1.small_090_ohm"
echo "large_090_ohm = $&op1.large_090_ohm"
echo "small_096_ohm = $&small_096_ohm"
echo "large_096_ohm = $&large_096_ohm"
.endc

.end
