* trim_msb: the trim search through d_cosim, the trim DAC and a first-order model of the low-pass stage
* Second plan review, case 3: from an output of 1.4 V with a baseline of -0.9 mV (ideal code
* 32.51 with an ideal DAC), the MSB decided after 16 cycles and, as the plan first had it, after 8.

.param vcm=0.9 baseline=-0.9m initial=1.4
.param lsb={vdd / 64 / 16}

* master clock, phases and both searches
vcc cv 0 0
aosc cv clk osc
.model osc d_osc(cntl_array=[0 1] freq_array=[80e6 80e6] duty_cycle=0.5 init_phase=0)
vreset reset_a 0 pwl(0 {vdd} 20n {vdd} 21n 0)
* start is seen at the first fall of phi1, 1.007 us; the output is held at 1.4 V until then
vstart start_a 0 pwl(0 {vdd} 1.01u {vdd} 1.011u 0)
adigital [clk reset start above16 above8] [phi1 phi2 d16_5 d16_4 d16_3 d16_2 d16_1 d16_0 done16_d
+ d8_5 d8_4 d8_3 d8_2 d8_1 d8_0 done8_d] null searches
.model searches d_cosim(simulation="$ROOT/build/rtl/trim_msb.so")
aresets [reset_a start_a above16_a above8_a] [reset start above16 above8] tobit
.model tobit adc_bridge(in_low=0.5 in_high=0.5)
alevels [phi1 phi2 done16_d done8_d] [p1 p2 done16 done8] level
.model level dac_bridge(out_low=0 out_high=1 t_rise=0.1n t_fall=0.1n)
abits [d16_5 d16_4 d16_3 d16_2 d16_1 d16_0 d8_5 d8_4 d8_3 d8_2 d8_1 d8_0]
+ [b16_5 b16_4 b16_3 b16_2 b16_1 b16_0 b8_5 b8_4 b8_3 b8_2 b8_1 b8_0] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
bcode16 code16 0 v={(32 * v(b16_5) + 16 * v(b16_4) + 8 * v(b16_3) + 4 * v(b16_2) + 2 * v(b16_1) + v(b16_0)) / vdd}
bcode8 code8 0 v={(32 * v(b8_5) + 16 * v(b8_4) + 8 * v(b8_3) + 4 * v(b8_2) + 2 * v(b8_1) + v(b8_0)) / vdd}

* trim DACs
vdd vdd 0 {vdd}
vss vss 0 0
xdac16 vdd vss vdac16 b16_0 b16_1 b16_2 b16_3 b16_4 b16_5 trimdac
xdac8 vdd vss vdac8 b8_0 b8_1 b8_2 b8_3 b8_4 b8_5 trimdac

* low-pass stage of each search: Cr charged to the target between phases, shared with C4 in phi2
.subckt lowpass vdac p2 hold vout params: vcm=0.9 baseline=0 initial=1.4
btarget target 0 v={v(hold) > vdd / 2 ? initial : vcm + baseline + (v(vdac) - vcm) / 16}
scharge target cr 0 p2 inverse
sshare cr vout p2 0 ideal
ccr cr 0 1p
cc4 vout 0 1p ic={initial}
.ends
.model ideal sw(vt=0.5 ron=1k roff=1e12)
.model inverse sw(vt=-0.5 ron=1k roff=1e12)
xlp16 vdac16 p2 start_a vout16 lowpass vcm={vcm} baseline={baseline} initial={initial}
xlp8 vdac8 p2 start_a vout8 lowpass vcm={vcm} baseline={baseline} initial={initial}

* comparators half an LSB above vcm
babove16 above16_a 0 v={v(vout16) > vcm + lsb / 2 ? 1 : 0}
babove8 above8_a 0 v={v(vout8) > vcm + lsb / 2 ? 1 : 0}

.options klu
.control
set noaskquit
set num_threads=1
tran 2n 66u uic
meas tran done16_s when v(done16)=0.5 rise=1
meas tran code_msb16 find v(code16) when v(done16)=0.5 rise=1
meas tran code_msb8 find v(code8) when v(done8)=0.5 rise=1
meas tran end16 find v(vout16) when v(done16)=0.5 rise=1
meas tran end8 find v(vout8) when v(done8)=0.5 rise=1
meas tran first_edge when v(p1)=0.5 fall=1
let residual_msb16_mv = (end16 - 0.9) * 1000
let residual_msb8_mv = (end8 - 0.9) * 1000
let search_cycles = (done16_s - first_edge) / 1u
echo "code_msb16 = $&code_msb16"
echo "code_msb8 = $&code_msb8"
echo "residual_msb16_mv = $&residual_msb16_mv"
echo "residual_msb8_mv = $&residual_msb8_mv"
echo "search_cycles = $&search_cycles"
.endc

.end
