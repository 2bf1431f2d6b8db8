* settings: solver and phases shared by every channel bench
* A deck includes this file with .include $ROOT/benches/channel/settings.sp and runs
* .tran {tstep} TSTOP 0 {tmax}, so tight = 1 gives the reference run and noise_step the
* trnoise step.

.param tight = 0
.param noise_step = 0
.param settings_step = {tight == 1 ? 0.5n : 50n}
.param tmax = {noise_step > 0 ? noise_step : settings_step}
.param tstep = {min(tmax, 1n)}

* ngspice cuts trtol to 1 only in a deck that holds an XSPICE device, so it is set here
.options reltol=1e-4 trtol=1 klu

* phases from phasegen's own outputs; make models writes the vector
aphasevector [p1 p1e p2 p2e p3 prst] phasevector
.model phasevector d_source(input_file="$ROOT/build/rtl/phases.txt")
aphases [p1 p1e p2 p2e p3 prst] [phi1 phi1e phi2 phi2e phi3 rst] rail
.model rail dac_bridge(out_low=0 out_high={vdd} t_rise=0.3n t_fall=0.3n)
