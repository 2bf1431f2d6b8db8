* dnl: the trim DAC at all 64 codes, static, and Ct's step left at the end of phi2
* For every code the deck writes vdac, the supply current and the output resistance (from
* 1 nA more into vdac) to dnl.dat, and benches/trimdac/dnl.py reads them. Last, at the code
* of the largest output resistance, a 100 fF Ct swings between vcm in phi1 and vdac in
* phi2 (700 ns) at 1 MHz, and ct_left_mv is vdac less its static value at the end of phi2.

.param c0 = 0
.param c1 = 0
.param c2 = 0
.param c3 = 0
.param c4 = 0
.param c5 = 0
.param probe = 0

xdut vdd vss vdac d0 d1 d2 d3 d4 d5 trimdac
vdd vdd 0 {vdd}
vss vss 0 0
vd0 d0 0 dc {c0 * vdd}
vd1 d1 0 dc {c1 * vdd}
vd2 d2 0 dc {c2 * vdd}
vd3 d3 0 dc {c3 * vdd}
vd4 d4 0 dc {c4 * vdd}
vd5 d5 0 dc {c5 * vdd}
iprobe 0 vdac dc {probe}

* Ct's bottom plate on vcm through one switch and on vdac through the other
vcm vcm 0 dc 0.9
vtop top 0 dc 0.9
vphi1 phi1 0 dc {vdd} pulse({vdd} 0 300n 1n 1n 699n 1u)
vphi2 phi2 0 dc 0 pulse(0 {vdd} 301n 1n 1n 697n 1u)
xto_vcm bottom vcm phi1 vdd vss tgate
xto_dac bottom vdac phi2 vdd vss tgate
ct bottom top 100f

.options klu
.control
set noaskquit
setplot const
let vout = vector(64)
let isup = vector(64)
let rout = vector(64)
let code = 0
while code < 64
  let bits = code
  let k = 0
  while k < 6
    let bit = bits - 2 * floor(bits / 2)
    let bits = floor(bits / 2)
    if k = 0
      alterparam c0 = $&bit
    end
    if k = 1
      alterparam c1 = $&bit
    end
    if k = 2
      alterparam c2 = $&bit
    end
    if k = 3
      alterparam c3 = $&bit
    end
    if k = 4
      alterparam c4 = $&bit
    end
    if k = 5
      alterparam c5 = $&bit
    end
    let k = k + 1
  end
  alterparam probe = 0
  reset
  op
  let const.vout[const.code] = v(vdac)
  let const.isup[const.code] = -i(vdd)
  alterparam probe = 1n
  reset
  op
  let const.rout[const.code] = (v(vdac) - const.vout[const.code]) / 1n
  setplot const
  let code = code + 1
end
* wrdata writes against the plot's scale
let index = vector(64)
setscale index
wrdata dnl.dat vout isup rout

* the code of the largest output resistance
let worst = 0
let code = 0
while code < 64
  if rout[code] > rout[worst]
    let worst = code
  end
  let code = code + 1
end
let bits = worst
let static = vout[worst]
echo "ct_code = $&worst"
let k = 0
while k < 6
  let bit = bits - 2 * floor(bits / 2)
  let bits = floor(bits / 2)
  if k = 0
    alterparam c0 = $&bit
  end
  if k = 1
    alterparam c1 = $&bit
  end
  if k = 2
    alterparam c2 = $&bit
  end
  if k = 3
    alterparam c3 = $&bit
  end
  if k = 4
    alterparam c4 = $&bit
  end
  if k = 5
    alterparam c5 = $&bit
  end
  let k = k + 1
end
alterparam probe = 0
reset
tran 1n 5u
meas tran end_phi2 find v(vdac) at=4.998u
let ct_left_mv = (end_phi2 - const.static) * 1e3
echo "ct_left_mv = $&ct_left_mv"
.endc

.end
