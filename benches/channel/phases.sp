* phases: phasegen's outputs through d_cosim, written as the channel benches' d_source vector
* Run by make models in build/rtl/phases, next to build/rtl/phasegen.so.

* clock, reset and phase generator, as in the gap bench
aosc cv clk osc
vcc cv 0 0
.model osc d_osc(cntl_array=[0 1] freq_array=[80e6 80e6] duty_cycle=0.5 init_phase=0)
vreset reset 0 pwl(0 1.8 30n 1.8 30.1n 0)
areset [reset] [rsd] adc
.model adc adc_bridge(in_low=0.54 in_high=1.26)
agen [clk rsd] [phi1 phi1e phi2 phi2e phi3 rst] null gen
.model gen d_cosim(simulation="../phasegen.so")

.control
set noaskquit
set num_threads=1
tran 1n 300u 0 1n
eprvcd phi1 phi1e phi2 phi2e phi3 rst > phases.vcd
.endc

.end
