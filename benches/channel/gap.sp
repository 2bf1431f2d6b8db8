* gap: non-overlap of the phases after the switches' clock inverters
* phasegen runs through d_cosim on the 80 MHz clock, and each phase drives one tgate.

* clock, reset and phase generator
aosc cv clk osc
vcc cv 0 0
.model osc d_osc(cntl_array=[0 1] freq_array=[80e6 80e6] duty_cycle=0.5 init_phase=0)
vreset reset 0 pwl(0 {vdd} 30n {vdd} 30.1n 0)
areset [reset] [rsd] adc
.model adc adc_bridge(in_low={0.3 * vdd} in_high={0.7 * vdd})
adut [clk rsd] [p1 p1e p2 p2e p3 prst] null dut
.model dut d_cosim(simulation="$ROOT/build/rtl/phasegen.so")

* A 0.3 ns edge stands for a clock buffer driving a few tens of um of wire to the switch.
aphases [p1 p1e p2 p2e p3 prst] [phi1 phi1e phi2 phi2e phi3 rst] dac
.model dac dac_bridge(out_low=0 out_high={vdd} out_undef={vdd / 2} t_rise=0.3n t_fall=0.3n)

* one switch a phase, each side 1 kohm to vcm with 1 pF to vss
xphi1 a1 b1 phi1 vdd vss tgate
xphi1e a1e b1e phi1e vdd vss tgate
xphi2 a2 b2 phi2 vdd vss tgate
xphi2e a2e b2e phi2e vdd vss tgate
xphi3 a3 b3 phi3 vdd vss tgate
xrst ar br rst vdd vss tgate
ra1 a1 vcm 1k
rb1 b1 vcm 1k
ra1e a1e vcm 1k
rb1e b1e vcm 1k
ra2 a2 vcm 1k
rb2 b2 vcm 1k
ra2e a2e vcm 1k
rb2e b2e vcm 1k
ra3 a3 vcm 1k
rb3 b3 vcm 1k
rar ar vcm 1k
rbr br vcm 1k
ca1 a1 vss 1p
cb1 b1 vss 1p
ca1e a1e vss 1p
cb1e b1e vss 1p
ca2 a2 vss 1p
cb2 b2 vss 1p
ca2e a2e vss 1p
cb2e b2e vss 1p
ca3 a3 vss 1p
cb3 b3 vss 1p
car ar vss 1p
cbr br vss 1p

vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 dc 0.9

.options klu
.control
set noaskquit
set num_threads=1
tran 10p 2.1u 0 0.1n

* A switch is on while its s2 is above vdd/2 or its s1 below, so it turns on at the
* earlier of the two crossings and off at the later. Measures print to /dev/null to
* keep only the gaps in the log, and a failed one still prints its error.
define earlier(first, second) first + (second - first) * (second lt first)
define later(first, second) first + (second - first) * (second gt first)
meas tran supply find v(vdd) at=1n > /dev/null
let half = supply / 2

* window opens as the first period's phi1 falls
meas tran window when v(xphi1.s2)=half fall=1 > /dev/null

* turn-on and turn-off of each phase
foreach phase phi1 phi1e phi2 phi2e phi3 rst
  meas tran s1_on_{$phase} when v(x{$phase}.s1)=half fall=1 td=window > /dev/null
  meas tran s2_on_{$phase} when v(x{$phase}.s2)=half rise=1 td=window > /dev/null
  let on_{$phase} = earlier(s1_on_{$phase}, s2_on_{$phase})
  meas tran s1_off_{$phase} when v(x{$phase}.s1)=half rise=1 td=on_{$phase} > /dev/null
  meas tran s2_off_{$phase} when v(x{$phase}.s2)=half fall=1 td=on_{$phase} > /dev/null
  let off_{$phase} = later(s1_off_{$phase}, s2_off_{$phase})
end

* Each gap runs from the falling phase's turn-off to the rising phase's next turn-on after
* the falling one turned on. A rising phase already on at that moment has overlapped, and
* its last turn-on before then is taken instead, so an overlap always reads negative.
set falls = ( phi2 phi2e phi3 phi3 phi1 phi1 phi1e phi1e rst rst phi2 phi2e )
set rises = ( phi3 phi3 phi1 phi1e phi2 phi2e phi2 phi2e phi2 phi2e rst rst )
let gaps = vector($#falls)
let measured = 0
let k = 1
while k <= $#falls
  set fall = $falls[$&k]
  set rise = $rises[$&k]
  set pair = {$fall}_{$rise}
  meas tran s1_at_{$pair} find v(x{$rise}.s1) at=on_{$fall} > /dev/null
  meas tran s2_at_{$pair} find v(x{$rise}.s2) at=on_{$fall} > /dev/null
  let already = (s1_at_{$pair} lt half) or (s2_at_{$pair} gt half)
  if already
    meas tran s1_{$pair} when v(x{$rise}.s1)=half fall=last to=on_{$fall} > /dev/null
    meas tran s2_{$pair} when v(x{$rise}.s2)=half rise=last to=on_{$fall} > /dev/null
  else
    meas tran s1_{$pair} when v(x{$rise}.s1)=half fall=1 td=on_{$fall} > /dev/null
    meas tran s2_{$pair} when v(x{$rise}.s2)=half rise=1 td=on_{$fall} > /dev/null
  end
  let gap = (earlier(s1_{$pair}, s2_{$pair}) - off_{$fall}) * 1e9
  echo "gap_{$pair}_ns = $&gap"
  let gaps[k - 1] = gap
  let measured = measured + length(gap)

  * no stale value reaches the next pair
  unlet gap already
  let k = k + 1
end

* the least only once every pair has its gap
if measured eq $#falls
  let gap_ns = vecmin(gaps)
  echo "gap_ns = $&gap_ns"
end
.endc

.end
