Design review
=============

The plan was reviewed once before design work began and read three more times since. These are our own tables of what each reading found, how the plan changed and what covers each finding in the project today. A finding whose test or run does not exist yet says so and keeps its row in ``signoff/pending``.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - 1
     - The low-pass stage inverts, so a non-inverting CDS gives a channel gain of -1 (slope -1 in the sweep, the search runs to code 0).
     - serious
     - Both stages invert about vcm, so ``vout = vin`` and the trim adds ``+(Ct/C2)(vdac - vcm)``.
     - ``benches/channel/sweep.sp`` on the channel's schematic: the best line through 21 steps from 0.4 to 1.4 V has a slope of +0.9978 to +1.0008 at tt_27, ss_85, ff_0 and ss_0, and ``gain_error/schematic`` holds at the three CI corners (``doc/channel.md``, Sweep). The row on the extraction waits for the channel's layout (``channel:spec:gain_error``).
   * - 2
     - A comparator search ends 0 to 1 LSB off, and 6 to 7 cycles a bit leave part of the previous trial, so the residual reaches -2.6 mV against the 2 mV row.
     - serious
     - Threshold half an LSB up, 8 cycles a bit and 6 more at the end, baselines at codes 42.3 and 20.7.
     - ``rtl/tb_trimsearch.v`` ends on every target code from 0 to 63. ``benches/channel/trim.sp`` runs the search through d_cosim on the channel's schematic: the two searches end on the nearest codes at tt_27, ss_85 and ff_0 with at most 0.69 mV left (ss_85), and the 10 mismatch samples leave -0.60 to +0.52 mV, so ``residual_offset/schematic`` and ``residual_offset_mismatch/schematic`` hold. ``benches/review/trim_msb.py``, fed with the extracted DAC's levels and the channel's offset, ends on the bench's codes at tt_27 (``doc/channel.md``, Trim). The rows on the extraction wait for the channel's layout (``channel:spec:residual_offset``, ``channel:spec:residual_offset_mismatch``).
   * - 3
     - A1's reset was in no budget. At 16 uA it leaves 14 mV of a 0.5 V step, so gain error and linearity both fail.
     - serious
     - Reset from the rise of phi3 to the fall of phi1e (about 250 ns), at least 5 V/us, residual under 0.2 % of the step.
     - Partly. ``benches/opamp/reset.sp`` holds our row ``reset_residual`` (at most 1 mV) at the 11 op-amp corners on the extracted op-amp, bias block and switch, with ``vcds`` and ``o1`` precharged in phi3: at worst -0.63 mV at ss_85, and -0.76 mV at ff_27_slowpassives in the crossings (``doc/opamp.md``, ``reports/crossings.md``). In the channel, ``benches/channel/settling.sp`` against the same deck on phases four times slower leaves A1's reset level 1.03 mV low after a period at 1.4 V at ss_0 and 0.54 mV low after 0.4 V at ss_85, which reads as +0.15 and -0.17 % of gain; the sweep holds ``gain_error`` at -0.22 % at worst (ss_85) and ``linearity`` at 0.074 % of span at worst (ff_0) on the schematic (``doc/channel.md``, Settling at the slow corners). The rows on the extraction wait for the channel's layout (``channel:spec:gain_error``, ``channel:spec:linearity``).
   * - 4
     - A2 with a feedback factor of 1/3 does not settle to 0.05 % in the transfer phase.
     - serious
     - Cr across C4 in the transfer raises the feedback factor to about 0.6, both op-amps at 4.5 MHz or more.
     - Partly. The loop-gain rows hold at the 11 op-amp corners on the extraction, with a unity-gain frequency of 4.67 MHz at least (ss_0) and a phase margin of 60.4 degrees at least (ff_0), and ``signoff run signoff/opamp.toml`` ends on SIGNOFF PASS (``doc/opamp.md``). ``benches/channel/settling.sp`` at ss_85 and ss_0 finds A2's summing node within 0.05 mV of the same deck on phases four times slower at the end of the transfer, so A2 settles there. The sweep reads -0.219 % of gain and 0.027 % of span at ss_85, +0.076 % and 0.093 % at ss_0, on the channel's schematic (``doc/channel.md``, Sweep). The rows on the extraction wait for the channel's layout (``channel:spec:gain_error``, ``channel:spec:linearity``).
   * - 5
     - With C3 reset to vcm, A1's offset and flicker noise reach the output at gain one.
     - moderate
     - C3's bottom plate stays on vcds and only its top plate is switched.
     - Not built yet: the run with an offset source in series with A1's input (``release3:cds_sclp``).
   * - 6
     - A transmission gate of 1 and 2 um reads 45 kohm at ss_0 near 0.96 V, and the primitives had no crossings run.
     - serious
     - A primitives crossings configuration, and every switch near vcm sized at ss_0.
     - Partly. ``tgate`` is sized at ss_0 (6 and 12 um) and holds both tgate rows at the five crossing corners in ``tests/test_tgate_bench.py``, at most 6879 ohm and -0.368 mV at ss_0 (``doc/tgate.md``). ``make crossings`` runs ``signoff/primitives_crossings.toml``, which ended on SIGNOFF PASS (``reports/crossings.md``). The plan's 1 and 2 um gate was rerun here at 0.96 V: 45.3 kohm at ss_0 and 12.4 kohm at tt_27 (``reports/review2.md``).
   * - 7
     - trnoise needs a step no coarser than Ron times C, which would push CI far past its time.
     - serious
     - The rate is measured with the noise bench's own step on the schematic and again on the extraction, and cycle counts are fixed after that.
     - Partly: ``reports/cpu.md`` records each CI part and the noise bench's rate at its step, 12 to 18 CPU seconds per us on the schematic. Each switch's source is raised for the sinc^4 of trnoise's interpolation, which leaves 0.66 of kT/C at a step equal to RC (``doc/channel.md``, Noise). The rate on the extraction waits for the channel's layout (``tests:channel_rate``).
   * - 8
     - The supply bench at mid-scale used the DAC's lightest code, and the worst corner reached about 79 uA.
     - moderate
     - One ``opamp`` cell for A1 and A2, 500 kohm DAC units, a 2 uA bias, the worse of the trim codes.
     - ``benches/channel/supply.sp`` runs codes 42 and 21 and reports the worse (code 21 at every CI corner). On the channel's schematic it reads 53.68, 54.97 and 58.29 uA at tt_27, ss_85 and ff_0, and 76.80 uA once at ff_85, 0.2 uA under the 77.0 uA that the blocks' own benches sum to (``reports/opamp_sizing.md``, ``doc/channel.md``). The item ``supply_current/schematic`` of ``signoff/channel.toml`` holds the three corners; the row on the extraction waits for the channel's layout (``channel:spec:supply_current``), and ff_85 for ``channel_full:*``.
   * - 9
     - With the ladder across the supply, the largest nulled baseline falls to 43.4 mV at 1.62 V, and the trimmed output moves with the supply.
     - moderate
     - Baselines of +-30 mV, the crossings run adds them, and the datasheet gives the supply dependence.
     - Not built yet (``channel_crossings:*``, ``release3:view_datasheet``).
   * - 10
     - The noise budget left out the op-amps' sampled thermal noise, and a flat extension below the lowest bin undercounts A2's flicker.
     - moderate
     - The aliased op-amp terms are in the budget, and the spectrum is extended below the lowest bin with the 1/f slope.
     - The op-amps' terms are in the noise bench and in its discrete-time model (``alglayoutkit/sizing/sampled.py``), and the band under the record comes from the fitted sources (``tests/test_sampled.py``). The bench shows the budget itself short: the op-amps' sampled thermal noise is 243 and 155 uVrms at tt_27, and the row ``noise`` is missed on the schematic (``channel:spec:noise``).
   * - 11
     - The bottom-plate check as first stated fails a correct channel, because Miller capacitors land on their nulling resistor and C3 and Cr reach a summing node through a switch.
     - moderate
     - The rule covers C1, C2, Ct, C3, Cr and C4, accepts one switch gated by an early phase, and has its own rule for Miller capacitors.
     - Not built yet: tests of ``checks/bottom_plate.py``, one case each rule (``tests:bottom_plate_rules``).

The review's lesser notes were taken into the plan. One of them, the area of the two capacitor arrays, has moved since: ``caparray_cds`` alone takes 7920 um2, because metal3 must keep 1.2 um from a bottom plate (``doc/caparray.md``).

Cases of the second review
--------------------------

A second reading of the plan raised five cases. Each was checked with the shortest run or calculation that would show it, and ``reports/review2.md`` gives the runs.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 24 30

   * - #
     - case
     - outcome
     - rule for the part
     - covered by
   * - 1
     - Cr is dumped only in phi3 (50 ns). With two 10 kohm gates in series, 8 % of its charge would stay and the gain would be about 9 % high at ss_0.
     - does not hold at the plan's size
     - The plan's gate of 4.5 and 9 um reads 3.57 kohm at vcm at ss_0. It reads 8.3 kohm near 0.96 V, but Cr's plates settle at vcm. 0.09 % of the charge stays, about +0.09 % of gain. Keeping both dump switches closed for all of ``rst`` removes it at no cost, and the channel is to do so.
     - ``benches/review/cr_dump.sp`` at ss_0 in ``tests/test_review_cases.py``, against a hand figure. The sweep at the crossings will hold it once the channel exists (``channel_crossings:*``).
   * - 2
     - The 6 uA tail on 1.5 pF slews at 4 V/us, and the 16 uA sink on 4.2 pF at 3.8 V/us, against the 5 V/us that A1's reset needs. At ss_0 about 10 mV remain, twice in the output.
     - the slew figures hold on the budget's numbers; the residual at ss_0 needs the op-amp
     - A1's reset is budgeted at ss_0, with both slew limits at 5 V/us or more within the 80 uA supply.
     - The op-amp's 6 uA tail on its 1.47 pF Miller capacitor slews at 4 V/us, as the case says, so A1's reset does not rely on slewing: ``vcds`` and ``o1`` are precharged in phi3. ``benches/opamp/reset.sp`` holds our row ``reset_residual`` at the 11 op-amp corners, at worst -0.50 mV at ss_0 and -0.63 mV at ss_85 on the extraction (``doc/opamp.md``).
   * - 3
     - From a 1.4 V output the low-pass stage still carries 1.95 mV after the MSB's 8 cycles, so the MSB is cleared and the search ends at code 31, -2.66 mV.
     - holds in the model
     - The MSB gets 16 cycles. The trim bench starts one search from vin = 1.4 V with a baseline whose ideal code is near 32.5.
     - ``benches/review/trim_msb.py`` in ``tests/test_review_cases.py`` (code 31 and -2.66 mV with 8 cycles, code 33 and +0.86 mV with 16). ``rtl/trimsearch.v`` runs through d_cosim in ``benches/channel/trim_msb.sp`` against a first-order model of the low-pass stage and the extracted trim DAC, and ends on the same codes at tt_27, +0.85 mV with 16 MSB cycles and -2.65 mV with 8 (``tests/test_trim_msb.py``). On the channel, ``benches/channel/trim_full_scale.sp`` holds ``vin`` at 1.4 V for 16 periods and then searches a baseline of ideal code 32.4: the MSB decides 0.92 to 1.71 mV under the threshold, every CI corner ends at code 32 with at most 0.81 mV left, and our row ``residual_offset_full_scale`` holds on the schematic (``doc/channel.md``, Trim).
   * - 4
     - No bench ramps vdd from 0 V, so a dead start-up circuit in ``bias`` would pass every row.
     - holds by reading the plan
     - A power-up bench ramps vdd from 0 V, fast and slow, with every node starting at 0 V, over the op-amp and crossings corners, and fails unless the bias current reaches its normal value.
     - ``benches/opamp/powerup.sp`` holds our row ``bias_startup`` (at least 0.95) at the 11 op-amp corners and the five crossing corners. The two ramps from 0 V could not catch a dead start-up, because from 0 V the PMOS gates start low, so a third start from the zero-current state was added (third reading, finding 5), and the removed start-up is a planted fault that the row catches.
   * - 5
     - C3 and Cr are reset to vcm but meet Y at vcm + Vos2, so charge balance gives ``vout = vin + 2 Vos2``, and no run checks the trim range against it at 1.62 V.
     - holds by charge balance
     - A2 is sized so that 2 Vos2 plus charge injection stays within 13 mV at 3 sigma, and a characterisation run of mismatch samples at 1.62 V uses baselines of +-30 mV.
     - ``make trim-low-supply`` runs the channel's trim bench on 40 mismatch samples at 1.62 V with baselines of +30 and -30 mV, outside CI. On the schematic every sample ends within 0.85 mV, the channel's offset has a sigma of 2.15 mV (-5.03 to +4.16 mV), and the sample that needs the most trim at -30 mV ends at code 58 of 63 (``doc/channel.md``, Trim).

Findings of the third reading
-----------------------------

After the op-amp and the bias block landed as schematics, the remaining plan was read again against their figures, and the op-amp was simulated a second time with decks written apart from ours. That reading also ran a start-up case and a mutation draw on the landed layouts.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - 1
     - The channel supply at ff_85 comes to 79.6 uA against the 80 uA row, with 2.2 uA for the switches' clock inverters where we counted 1 uA.
     - serious
     - At least 3 uA out at ff_85 before the op-amp and bias are drawn, from the replica's standing copy and the cascode-bias branches, and the clock current measured on the extracted switch.
     - The extracted ``tgate`` draws 221 nA from its clock inverters at ff_85 and 104 nA at tt_27 (``benches/primitives/tgate_clock.sp``), within 1 % and 16 % of a C V f hand figure once the leakage is taken off (``tests/test_tgate_clock.py``, ``doc/tgate.md``). Nearly half the ff_85 figure is leakage, so 14 switches take 3.1 uA, not 2.2. The cascode-bias branches went to an eighth of the unit current, the bias core to a quarter of the op-amps' current and the replica's standing copy and reference to a quarter, which took 4.4 uA out at ff_85 with the unity-gain frequency at ss_0 and the phase margin higher than before. ``reports/opamp_sizing.md`` gives 76.96 uA at ff_85, with the extracted trim DAC's 4.08 uA in place of the plan's 3.8 uA, which ``tests/test_opamp_sizing.py`` holds under 77 uA (``doc/opamp.md``, Supply).
   * - 2
     - A stripped channel ran at 1.5 to 2.2 CPU-seconds per simulated microsecond, so the channel benches would not fit CI on two cores.
     - serious
     - The rate is measured on a deck with the real op-amps, bias, switches and d_cosim, the master clock stays digital, and the sweep's steps take 10 cycles.
     - ``benches/channel/rate.sp`` runs both op-amps, the bias block, 14 switches, both capacitor arrays and the phase generator through d_cosim with the master clock as a d_osc. On the extraction at tt_27 and a 2 ns step it reads about 2 CPU-seconds per simulated microsecond, and 6 with the clock as an analog pulse (``reports/cpu.md``). The finding holds: the channel benches would need about 125 CPU-minutes against the 63 budgeted, and their steps and cycle counts are not fixed yet (``tests:channel_rate``).
   * - 3
     - A2 settles behind A1 in the transfer, 0.074 % left at ss_0 against the 0.02 % that each was given.
     - moderate
     - The budget counts the cascade, and a channel run of the reset and transfer with the real switches at ss_0 comes early.
     - ``benches/channel/settling.sp`` at ss_0 and ss_85 against the same deck on phases four times slower: both summing nodes stand within 0.06 mV of the slow runs' at the end of the transfer, so A2 behind A1 leaves no part that matters, and the 0.074 % does not appear. What remains is A1's reset level, which moves with the previous output and reads as +0.15 % of gain at ss_0 and -0.17 % at ss_85, past the 0.07 % budgeted but within the 1 % row. The sweep reads +0.076 % of gain at ss_0 and -0.219 % at ss_85 (``doc/channel.md``, Sweep and Settling at the slow corners). The rows on the extraction wait for the channel's layout (``channel:spec:gain_error``, ``channel:spec:linearity``).
   * - 4
     - The reference-side NMOS cascode m3 sits at the edge of saturation at ss_0 (55 mV across it, vdsat 65 mV), which also gives the 41.8 dB PSRR at ff_85 and 1.62 V.
     - serious
     - Every cascode keeps 50 mV over its vdsat at every op-amp corner and crossing, by a lower ``vcn`` or a mirror of less source-gate voltage.
     - The PMOS mirror went from 16 / 4 to 32 / 2 um, which stands about 100 mV lower in source-gate voltage at the same gate area, and the offset sigma of the sizing from 1.02 to 1.16 mV. ``benches/opamp/cascode_op.sp`` on the schematic and ``python -m alglayoutkit.sizing.headroom`` hold m3 and m4 at least 50 mV over vdsat at the 11 op-amp corners and the crossings, at worst 76 mV at ss_0 on the netlist of drawn fingers (``tests/test_headroom.py``, ``doc/opamp.md``, Headroom). PSRR at ff_85_lowvdd reads 77.5 dB, and its test no longer fails. The input pair keeps only 23 mV over vdsat at sf_85, which no row misses.
   * - 5
     - The power-up bench passes with the start-up device removed, because from 0 V the PMOS gates start low and the core starts alone.
     - serious
     - A start from the zero-current state in the power-up bench, and the removed start-up as a planted fault of the op-amp configuration.
     - ``benches/opamp/powerup.sp`` has a third start, with ``vdd`` standing and ``.ic`` holding the core's gates at the zero-current state, and ``bias_startup_ratio`` is the least of the three. Every start reads 1.0000 at every corner, and with ms3 removed the third reads under 1e-5. ``tests/faults/startup_removed.patch`` leaves ms3 out of the bias block's layout and netlist, and it is a ``[[fault]]`` of ``signoff/opamp.toml`` that ``spec:bias_startup`` catches on the extraction.
   * - 6
     - A guard ring alone holds no device, so signoff's LVS refuses it and the primitives configuration could never end on SIGNOFF PASS.
     - moderate
     - A ring is signed off inside every cell it surrounds and proved closed by the ring check. The ring alone is not a signed-off cell.
     - ``signoff/primitives.toml`` lists the ringed cells and not ``guardring``, whose LVS row is gone from ``signoff/pending``. The ringed cells pass LVS, ``make check-rings`` passes every ring, and the run ends on SIGNOFF PASS (``README.md``, ``doc/guardring.md``).
   * - 7
     - A dummy deleted from the ringed CDS array passed DRC, LVS, extraction, the ratio rows and our own checks, which covered only the bare arrays.
     - serious
     - The centroid and dummy checks cover every built array, ringed ones and those inside blocks included.
     - ``make check-centroid`` and ``make check-dummies`` run on every cell that ``--list-arrays`` names, taken from the primitives each cell draws. ``tests/test_check_ringed_arrays.py`` fails both checks on the deleted ring dummy at row 6, column 0 and on a ring whose array is missing, and ``tests/faults/ring_dummy_deleted.patch`` is caught by both in ``signoff run signoff/primitives.toml`` (``doc/caparray.md``).

Findings of the fourth reading
------------------------------

After the trim DAC, the phase generator and the trim search landed, the channel's simulation rate was studied on variants of the rate deck, and the changed plan for the channel's benches was read once more.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - failing case
     - severity
     - fix in the plan
     - covered by
   * - 1
     - The channel benches do not fit CI at 2.0 CPU-s per simulated us: 4100 us would take 137 CPU-minutes against 120 for all of CI.
     - serious
     - Records as short as the physics allows, reltol 1e-3 with a 50 ns step for the sweep, trim and supply benches, held by a test against a tight run, and pytest held to 10 CPU-minutes.
     - Not met. At reltol 1e-3 the output stood 0.2 to 0.5 mV off the tight run, so the settings are reltol 1e-4 with a 50 ns step, and the channel runs at 3.6 to 4.0 CPU-s per simulated us on its schematic. The channel benches would take about 214 CPU-minutes and CI about 250 (``reports/cpu.md``). Listed as ``tests:channel_rate``.
   * - 2
     - A deck with no XSPICE device runs at trtol 7, and at reltol 1e-3 the output wandered by 0.25 mV from cycle to cycle.
     - moderate
     - Every channel deck sets ``trtol=1``, and one set of settings is held against a tight run within 0.1 mV.
     - ``benches/channel/settings.sp`` sets ``trtol=1``, reltol, the step and KLU for every channel deck. ``tests/test_channel_supply.py`` holds the supply bench's figure and both codes' output at the end of phi1 against the same deck at a 0.5 ns step, within 0.2 uA and 0.1 mV: 0.002 uA and 0.036 mV at most at tt_27 in the settings study (``doc/channel.md``).
   * - 3
     - With a 50-cycle noise record, holding PSD times frequency constant below the lowest bin reads a true 150 uVrms as 217 uVrms on average.
     - serious
     - Below the lowest bin the spectrum comes from the fitted sources, and a Monte Carlo of the post script must fail fewer than 1 % of true 150 uVrms records.
     - ``benches/channel/noise.py`` takes the band under the record from the fitted sources. Its Monte Carlo in ``tests/test_sampled.py`` failed none of 10000 records of a true 150 uVrms at 50 cycles and read 148.8 uVrms on average.
   * - 4
     - A floor run at every corner would cost another 25 CPU-minutes outside the table, since a zero-amplitude trnoise source still sets a breakpoint every step.
     - serious
     - The floor runs at one corner in CI and at every corner in ``make characterise``.
     - The row ``noise_floor`` of ``signoff/channel.toml`` holds the floor at tt_27 in CI (16.4 uVrms), and ``make characterise`` runs it at every corner.
   * - 5
     - Every phasegen-driven deck at a 1 ns step stopped on a time step too small near 16 us, and the tight run and the noise bench need steps that short.
     - serious
     - A channel deck must finish 62 us at 0.5 ns and at the noise bench's trnoise step at each CI corner before the noise record is fixed.
     - The stop is a Newton failure at one event of the phases that a 1 ns grid landed on; a d_source clock or phases, other edge rates and tolerances did not move it, and why Newton fails there was not found. ``benches/channel/rate.sp`` on the channel, with the phases from the d_source vector, finishes 62 us at 0.5 ns and at a 1 ns trnoise step at tt_27, ss_85 and ff_0, with every period on its ticks and the three runs' outputs within 0.05 mV at each corner (``doc/channel.md``). The 1 ns step costs 22 CPU-s per us.
   * - 6
     - At a 10 ns step the d_osc's edges reached phasegen unevenly and a period read 987.5 ns.
     - moderate
     - The channel benches take their phases from a d_source vector of phasegen's outputs, and each fails on a period of phi1 or a phase width off its ticks.
     - ``make models`` writes ``build/rtl/phases.txt`` from phasegen through d_cosim, each edge checked to 2 ps. Every channel deck takes its phases from it and writes them back, and its post script fails on an edge of a whole period more than 1 ns off its tick or on fewer periods than the deck ran (``benches/channel/phases.py``, ``tests/test_channel_phases.py``).
   * - 7
     - The third search from ``vin`` = 1.4 V was budgeted at 62 cycles, but the output needs 13 cycles to reach full scale.
     - moderate
     - 16 settling cycles before the third search.
     - ``benches/channel/trim_full_scale.sp`` runs 16 periods at 1.4 V before the search starts, and the output then stands at 1.4005 to 1.4026 V at the three CI corners. Our row ``residual_offset_full_scale`` holds the search that follows within 2 mV on the schematic (``doc/channel.md``, Trim).

Notes on the first landing
--------------------------

After ``caparray_cds`` landed, it was tried on a clean clone with an empty HOME, as a new user would, and three things were raised. This is what was done with each.

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - note
     - change
     - covered by
   * - 1
     - The project's own bench runner (``alglayoutkit/sim.py``) did what ``signoff sim`` already does.
     - The runner and its tests are gone. The bench tests call ``signoff sim signoff/primitives.toml BENCH``, with and without ``--schematic``, and read the rows from its ``values.csv``. The one review deck that no configuration holds (``benches/review/cr_dump.sp``) runs through a plain ``ngspice -b`` in its own test.
     - ``tests/test_caparray_bench.py``, ``tests/test_review_cases.py``
   * - 2
     - A dummy can float and every check still passes. One probe cut the metal3 link between two dummies of the bottom ring row, another removed one ring dummy, and DRC, LVS, extraction and ``caparray_ratio`` all still passed.
     - ``make check-dummies`` reads Magic's extraction and fails on a missing site and on a dummy whose plates are not both on ``vss``. A removed dummy fails it. A cut that floats a dummy fails it (the inner dummy's link, or two cuts in the ring). The probe's single cut in the bottom row floats nothing, because the ring is a closed loop. The extraction of that variant shows all 30 dummies on ``vss``, and the check passes it.
     - ``tests/test_check_dummies.py`` on the variants in ``tests/cases/``; ``doc/caparray.md``
   * - 3
     - The README's tool table left out what ``signoff`` runs (netgen for LVS, KLayout with the kit's deck for the second DRC).
     - Both are named. The klayout Python package, which our own checks import, is a dependency and is in the table. numpy and scipy come in with the first module that imports them.
     - ``README.md``
