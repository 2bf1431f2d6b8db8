* tgate_clock: supply current of the switch's clock inverters with phi at 1 MHz
* a and b are held at vcm. The average runs over three whole periods after the first.
* The current with phi standing high and standing low, read late in each half period,
* is their mean as leakage_na, for the hand figure, which counts switched charge only.

xdut a b phi vdd vss tgate
vdd vdd 0 {vdd}
vss vss 0 0
va a 0 dc 0.9
vb b 0 dc 0.9
vphi phi 0 pulse(0 {vdd} 250n 1n 1n 499n 1u)

* At the default tolerances the average moved by up to 5 % as the largest step changed.
* These agree with a 0.1 ns step at reltol 1e-6 within 0.1 % at tt_27 and ff_85.
.options klu reltol=1e-5 abstol=1e-15 chgtol=1e-18
.control
set noaskquit
set num_threads=1
tran 10p 4u 0 1n
meas tran supply_a avg i(vdd) from=1u to=4u
meas tran high_a avg i(vdd) from=3.5u to=3.7u
meas tran low_a avg i(vdd) from=3.9u to=4u
let clock_na = -supply_a * 1e9
let leakage_na = -(high_a + low_a) / 2 * 1e9
echo "clock_na = $&clock_na"
echo "leakage_na = $&leakage_na"
.endc

.end
