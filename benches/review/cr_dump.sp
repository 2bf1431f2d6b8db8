* cr_dump: charge left on Cr after the phi3 dump at ss_0 (second plan review, case 1)
* Cr (1 pF) starts at 0.5 V across its plates and each plate is dumped to vcm
* through one transmission gate of 4.5 um NMOS and 9 um PMOS, the plan's size
* near vcm. Both gates close for 50 ns (phi3) and, for the proposed fix, 250 ns.

.param wn = 4.5
.param wp = 9

vdd vdd 0 dc 1.8
vcm vcm 0 dc 0.9
von on 0 pwl (0 0 1n 0 2n 1.8)
voff off 0 pwl (0 1.8 1n 1.8 2n 0)

xna a on vcm 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xpa a off vcm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
xnb b on vcm 0 sky130_fd_pr__nfet_01v8 w={wn} l=0.15
xpb b off vcm vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15
cr a b 1p
.ic v(a)=1.15 v(b)=0.65

.options klu
.control
set noaskquit
tran 0.1n 260n uic
let vcr = v(a) - v(b)
meas tran left_50ns find vcr at=52n
meas tran left_250ns find vcr at=252n
let left_50ns_pct = left_50ns / 0.5 * 100
let left_250ns_pct = left_250ns / 0.5 * 100
echo "left_50ns_pct = $&left_50ns_pct"
echo "left_250ns_pct = $&left_250ns_pct"
.endc

.end
