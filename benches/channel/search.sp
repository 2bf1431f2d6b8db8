* search: the trim search through d_cosim on phasegen's phi1, with the bench's ideal comparator
* A deck includes it after setting vcm and lsb, drives start_a, and reads d0 to d5, done and code.

* comparator half an LSB above vcm, so the search rounds
vthreshold threshold 0 {vcm + lsb / 2}
babove above_a 0 v={v(vout) > v(threshold) ? 1 : 0}
ainputs [start_a above_a] [start above] tobit
.model tobit adc_bridge(in_low=0.5 in_high=0.5)

asearch [p1 start above] [s5 s4 s3 s2 s1 s0 sdone] null search
.model search d_cosim(simulation="$ROOT/build/rtl/trimsearch.so")
acode [s0 s1 s2 s3 s4 s5 sdone] [d0 d1 d2 d3 d4 d5 done] tolevel
.model tolevel dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
bcode code 0 v={(32 * v(d5) + 16 * v(d4) + 8 * v(d3) + 4 * v(d2) + 2 * v(d1) + v(d0)) / vdd}
