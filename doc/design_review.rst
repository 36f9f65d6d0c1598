Design review
=============

This table holds every case found against the plan of the ring oscillator, with its fix (or the reason there is none) and the bench or test that covers it. Rows 1 to 18 are findings 1 to 18 of *Design review of the architecture*, row 19 comes from a second review of the plan, filed as an issue, and rows 20 to 33 are findings 20 to 33. The figures in rows 1 to 18 were worked out from the kit's model files without simulation, unless a row says they were simulated.

The primitives (inv_starved, mirror_cc, pair_id, res_array, cap_array, ring_ptap and ring_ntap) are covered by the primitives configuration. Its sample cells are judged by DRC, LVS and extraction. Its own bench rows require the mirror ratio to be within 2 %, the starved inverter's slewing current within 10 % of its starving current, each resistor array within 1 % of its expected value and two matched halves within 0.5 % of each other, and each capacitor array within 5 % of its expected capacitance.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - The NMOS source follower that was to set VRING runs out of headroom. Its body sits at VSS, so at VRING = 2.0 V its threshold is about 0.4 V higher, and its gate needs about 3.1 V at tt and 3.4 V at slow_cold. A cascoded source on a 3.0 V supply only reaches 2.7 V to 2.85 V, so VRING follows VDD (about -21 %/V at tt and -49 %/V at slow_cold) and drifts by +10 % and -16 % at slow_cold.
     - Blocks line_sensitivity, drift_low and drift_high.
     - Superseded by the ring on VDD, which has no VRING rail. The first fix, a flipped voltage follower, failed in its turn (row 11).
     - Line and drift benches at all three corners, with the ring's benches (not built yet).
   * - 2
     - A linear 5-bit trim cannot span the corner spread. The spread to cover was estimated at 1.65 (R·C 1.494, temperature 1.06, MOS 1.03, supply 1.01), while a linear binary trim whose largest step is 2 % reaches at most 1.62, and the planned 1.9 % step reached 1.59.
     - Blocks trim_range_low or trim_range_high in both oscillators.
     - The trim mirror is binary-weighted on its input and its output, which gives a range of 1.72 at a largest nominal step of 1.78 %. That covers the spread of 1.42 simulated for the ring on VDD, and coverage is checked directly at every corner (row 15). A second output that lowered VRING was tried first and gave only 1.55. The relaxation oscillator keeps a two-output trim, because there the two terms multiply exactly (the architecture, section The relaxation oscillator).
     - Rows trim_range_low and trim_range_high on the schematic at the three corners and -40, 27 and 125 °C (the CI run at b5c42b8, *Ring oscillator*, section Frequency and current), with rows trim_range_low_ends and trim_range_high_ends at 3.0 V and 3.6 V. The sizing study (the sizing study run at 905f879) checks coverage directly at all 45 corner, temperature and supply points (*Sizing of the ring oscillator*, section Coverage), and tests sizing-3.1, sizing-4.1 to sizing-4.5 and sizing-7.3 hold the range, the coverage check and the committed study's result.
   * - 3
     - The step at code 0 is larger than the unit current over the base current. Trip voltages rise with IS, so f goes as IS to a power g of about 1.07 at tt and 1.10 at fast_hot. A 1.9 % unit then gives a step of 2.04 % at tt and 2.10 % at fast_hot.
     - Blocks trim_step.
     - The sizing script takes g from simulation at each point and sizes the step where it is largest. The exploratory runs gave g between 0.9 and 1.0, but the extracted design decides.
     - Row trim_step on the schematic (the CI run at b5c42b8), from transients at the two pairs with the largest current steps. The sizing study (the sizing study run at 905f879) gives g at every point from three code pairs, and the largest step uses the largest g (*Sizing of the ring oscillator*, section Trim step). Tests sizing-2.1 (known exponents 1.0 and 0.9), sizing-2.2 and sizing-3.4.
   * - 4
     - A starving mirror cut to half width cannot fail supply_current. With the output device halved, calibration ends at code 31 near 6 MHz and about 15 µA. With the input device halved it ends at code 0, still well below 40 µA. A planted fault judged on supply_current alone would never be caught.
     - The faults check fails.
     - The fault halves the trim mirror's input device. Coverage catches it through trim_range_low at fast_hot, and our own mirror ratio row (IS at code 0 over IN + IP, against the sizing script's ratio) catches the current. A fault that is not caught on the schematic first is listed as a miss (the architecture, section Planted faults).
     - Faults trim_input_halved_range (judged by trim_range_low) and trim_input_halved_ratio (judged by trim_ratio) of signoff/ringosc.toml, both from tests/faults/trim_input_halved.patch (the CI run at b5c42b8).
   * - 5
     - The supply budget left branches out. With the trim output, a 1:1 PMOS reference and crowbar current counted, the total came to about 34 µA at tt and 39 µA at slow_cold, not the 20 µA claimed.
     - Margin on supply_current.
     - The starving references carry IS/4, and crowbar current and every branch are in the budget, now 29 µA at tt against 40 µA (the architecture, section Budgets at the typical corner, 10 MHz). Of that, 22.3 µA was simulated at 10.6 MHz with ideal summing.
     - Row supply_current on the schematic at the three corners (the CI run at b5c42b8, see row 21). The sizing study (the sizing study run at 905f879) gives the supply current at 10 MHz at tt, slow_cold and fast_hot with every branch (*Sizing of the ring oscillator*, section Supply and line).
   * - 6
     - EN low was not a defined state. The start-up branch stayed on and fought the EN switch while the loop sat at zero current. VRING collapsed, both level-shifter inputs fell, and the cross-coupled latch kept OUT high if EN fell while OUT was high.
     - Breaks the port table's promise that OUT is low with EN low.
     - Superseded by the ring on VDD. There is no start-up branch and no cross-coupled level shifter. EN opens both replica branches, and a NOR with the inverted EN drives OUT in the VDD domain. The level shift into the core domain is two inverters on VDDC after the NOR, so OUT_CORE follows OUT and is low with EN low (xschem/ringosc/out_stage.sch, *Ring oscillator*, section Output stage). See also row 19.
     - Disabled bench (benches/disabled.sp): EN falls a quarter period after a rising edge of OUT, and row disabled_outputs holds OUT and OUT_CORE low within 0.026 periods at the three corners, row disabled_current the supply current with EN low at 3.9 nA at most (signoff sim runs at 3c1592f, *Ring oscillator*, section Disabled state). Tests disabled_post-1.1 to 1.7.
   * - 7
     - The calibration and trim benches looked at the wrong codes. A binary search stops on the lower bracketing code, so with f(15) = 9.91 MHz and f(16) = 10.06 MHz it returns 15 although 16 is nearer, and code_error is 1. The short trim form ran codes up to 16 only, so fmax_mhz was f(16), about 0.82 of f(31), and a correct design failed trim_range_high at slow_cold.
     - Blocks calibration and trim_range_high on a correct design.
     - The search ends by measuring the code on the other side of 10.0 MHz and keeps the nearer one, with the exhaustive sweep's tie rule (the lower code). The short form adds codes 30 and 31.
     - calcheck row at tt and slow_cold, and a test of the search on a tabulated frequency curve with 10.0 MHz in the upper half of a step, both with the calibration bench (not built yet).
   * - 8
     - The line budget did not add up. 15 mV of VRING at 55 %/V plus 1 % of IS over 0.6 V already makes 3.05 %/V, over the limit, where 1.5 %/V was claimed.
     - Margin on line_sensitivity.
     - Superseded by the ring on VDD, which has no rail to share out. The target is now 1.5 %/V against the 3 %/V limit. The exploratory runs stayed within 1.5 %/V with ideal summing, and the summing mirrors add a term of their own, which the line bench measures.
     - Line bench at all three corners, with the ring's benches (not built yet). The sizing study (the sizing study run at 479b611) gives the line sensitivity at codes 0, 16 and 31 at every process corner and temperature (*Sizing of the ring oscillator*, section Supply and line).
   * - 9
     - CI would not finish in 60 minutes on two cores. About 730 transients of 10 µs or more would leave under 10 s for each.
     - Blocks the CI time limit.
     - Each bench steps the code inside one transient, calcheck is one stepped transient, the supply current comes from the calibration run, and the FFT cross-check runs once per bench. One extracted transient is timed before the bench list is settled, and the short forms are cut by codes and temperatures, never by dropping a row.
     - The run time that CI prints at the end of every run and of each step. The two-core CI run at 78dd9ef took 61.1 minutes, with 7,002 s of oscillator runs (rows 28 to 33, *Ring oscillator*, section Simulation cost), and the start-ups then moved to reltol 1e-3 (estimated at 57 minutes, not timed). The timed extracted transient comes with the oscillator layout (not built yet).
   * - 10
     - The relaxation oscillator's comparator delay is too large to leave uncompensated. At a few µA it takes about 8 ns at fast and cold and 13 ns at slow and hot. That is a tenth of the 100 ns period, and it moves the frequency by 5 % across corners, which uses up the trim window.
     - Blocks the relaxation oscillator's trim_range rows.
     - The delay is compensated, either by a replica delay stage that lowers the threshold or by a higher comparator bias near the threshold, and the trim has two outputs.
     - Trim and drift benches of the relaxation oscillator, with the relaxation oscillator (not built yet).
   * - 11
     - The flipped voltage follower cannot regulate VRING. At tt and 3.3 V its pass gate must sit near 2.55 V to hold VRING at 2.0 V, but that gate is the drain of a PMOS sense device whose source is at 2.0 V. The sense device enters triode, the pass device turns into a diode, and VRING settles near VDD - VSG. The follower only works with 0.3 V to 0.65 V between VDD and VRING, and the design needs 0.4 V to 2.0 V.
     - Blocks line_sensitivity (-43 to -57 %/V), drift_low (about -20 %) and trim_range_high at fast_hot.
     - The ring runs on VDD, and its current is the sum of two supply-referenced replica branches, (VDD - VGS(M2N))/R1N + (VDD - VSG(M2P))/R1P, which cancels the supply and both thresholds to first order. With ideal summing this moved by 0.6 % or less over temperature and 1.5 %/V or less over supply at every corner. The same cell on an unregulated lower rail gave +27 %/V, so there is no lower rail (the architecture, section Resilient bias cell).
     - Line and drift benches at all three corners, with the ring's benches (not built yet).
   * - 12
     - With EN low, the rail's pass device turned fully on. VRING was grounded, the sense drain and the well diode held the pass gate near 0.7 V, and the pass device drove 0.5 mA to 1 mA into the pull-down.
     - Breaks the disabled state.
     - Superseded by the ring on VDD, which has no rail. EN opens a switch in each replica branch and pulls the mirror gates to their off rails.
     - Disabled bench, with the ring's benches (not built yet). For the bias cell and the trim mirror, rows disabled_bias_current and disabled_gates of the oscillator's configuration (benches/bias_off.sp) hold EN low at codes 0 and 31 on the schematic: at most 1.8 nA and 0.00045 mV at the three corners, and at most 1.52 nA at the crossings (the signoff run and benches/crossings_ringosc.sh at bca8928, *Ring oscillator*, sections Rows on the schematic and Crossings).
   * - 13
     - The rail's loop had about 3° of phase margin. The pass-gate pole near 0.5 MHz and the VRING pole near 2 MHz were both far below a unity-gain frequency of 35 MHz to 50 MHz, which is also where the ring's charging pulses fall. A 1 µA stage would take 4.6 µs to slew 2.3 pF to 2.0 V.
     - Breaks the promised 45° margin and the start-up budget.
     - Superseded by the ring on VDD, which has no loop. Each replica branch has one operating point and needs no start-up circuit.
     - Rows startup, startup_ends and startup_restart on the schematic at the three corners (*Ring oscillator*, section Start-up, figures of the aid's second version, and the CI run for the cell as drawn). The bias cell has no loop, and its start-up is the trim gate's charge (row 17).
   * - 14
     - The trim step had no room for mismatch. With a one-sided trim at 1.95 % per code, the smallest unit carries about 27 nA with a current sigma near 4 %. The step at code 0 then fails in about 35 % of dies, and the carry from 15 to 16 has a sigma near 22 %, which fails another 8 %. The Monte Carlo bench ran at one code only, so nothing measured this.
     - trim_step on silicon.
     - A two-sided binary-weighted trim, with output units added and input units taken away as the code rises, reaches 1.72 at a largest nominal step of 1.78 %. The unit sizes come from the mismatch study, and the largest step over 40 seeds is a row of our own.
     - Our own Monte Carlo trim-step row (the trim bench's short form on each of 40 seeds), with the Monte Carlo bench (not built yet). The sizing script sizes the units for the sigma that the step allows at every code (the sizing study run at 479b611, *Sizing of the ring oscillator*, section Trim step), with tests sizing-3.7 to sizing-3.10, and benches/study_unit_mc.sh checks the unit sigma by Monte Carlo. On the drawn trim mirror, row trim_step_mismatch takes the largest current step of a DC sweep over all 32 codes on each of 40 fixed seeds, scaled by the sizing study's largest g: mean plus three sigma 1.49 %, 1.75 % and 1.58 % at tt, slow_cold and fast_hot against 2 % (the signoff run at bca8928). The transient check of one seed comes with the trim bench.
   * - 15
     - The coverage product treats correlated terms as independent. The exploratory runs' own terms (R·C 1.494, temperature 1.046, MOS 1.018, supply 1.008) multiply to 1.60, above the 1.547 range at fast_hot, yet the simulated spread at code 0 is 1.50 and direct coverage passes by 5.4 %. Sizing to the product would need a 2.16 % step, which fails trim_step.
     - trim_step, or a fallback that is not needed.
     - Coverage is checked directly at every corner, temperature and supply from the simulated table, and the product is kept only as a hand cross-check (the architecture, section Sizing script).
     - Tests sizing-4.1 to sizing-4.4: correlated corner data just inside and just past the limit, where the product of terms fails and direct coverage passes. The sizing study (the sizing study run at 479b611) prints the product beside the direct check.
   * - 16
     - The trim step's margin for mismatch was overstated. At tt with a unit sigma of 2 %, the step from 15 to 16 is 1.75 % nominal, and its sigma is √62 × 2 % × 0.87 % = 0.137 %, more than half of the 0.25 % margin. 3.2 % of seeds go over 2 % at that step and 0.5 % at the step from 7 to 8, so a 40-seed row fails in about 78 % of seed sets.
     - Our own Monte Carlo trim-step row, and trim_step on silicon.
     - The trim units are sized for a unit sigma of 1.1 % or less, as series stacks of long narrow devices in strong inversion with about 27 µm² of gate each. mirror_cc takes a stack count for this.
     - Our own Monte Carlo trim-step row, with the Monte Carlo bench (not built yet). The unit sizing of the sizing script (the sizing study run at 479b611), with test sizing-3.8 (the carry at a unit sigma of 2 % gives 0.136 %; the 0.137 % above rounds the half step to 0.87 %) and sizing-3.9. The stack count of mirror_cc is drawn now and covered by the mirror_p_stack sample (LVS and the mirror_p_ratio row of the primitives configuration). Row trim_step_mismatch on the drawn trim mirror (see row 14).
   * - 17
     - Start-up misses 5 µs at slow_cold. Weak-inversion units of about 100 µm² each put about 23,000 µm² of gate on the trim array's gate, which EN holds at VSS. Raising it by 0.15 V takes about 16 pC from 3.5 µA, or 4.6 µs, and settling adds about 1 µs, so start-up takes 5.6 µs at slow_cold and 4 µs at tt.
     - Blocks startup at slow_cold, and strains the 2 µs budget and the area row.
     - Stacked units cut the gate charge to about 3 pC, or about 2 µs. Start-up is budgeted from the gate charge, and a precharge pulse on the rising edge of EN is added if it is still over 2 µs (the architecture, section Resilient bias cell).
     - The cell as drawn took 4.5 µs at tt and 5.4 µs at slow_cold at code 16 (trials of the start-up aid), so the aid was added to bias_res: a window of about 0.9 µs after EN rises, four times the copies and an extra diode MX of a little under four times the input side's W/L (*Ring oscillator*, section Start-up, with four schemes tried). Rows startup, startup_ends and startup_restart on the schematic at the three corners: with the aid's second version the starts at codes 0 and 31 took 2.50 µs to 3.91 µs at the corners and 2.58 µs to 4.00 µs at the crossings (signoff sim runs at 3c1592f and crossing runs at ce02e4d, *Ring oscillator*, section Start-up), and the CI run judges the cell as drawn. The 2 µs target is missed, and the section says what limits it. The sizing script still prints the gate's charge at Cox, 7.2 µs at slow_cold (*Sizing of the ring oscillator*, section Start-up), which the bench replaces.
   * - 18
     - The N replica's current density would be set by trim matching. If M2N were the trim mirror's input array, its units would run at an inversion coefficient near 0.1 against about 13 for the ring's switching NMOS. VGS would then be 0.54 V instead of about 0.75 V, the sum's supply slope would fall by 1.6 %/V, and the line sensitivity would come to about -2.3 %/V against the 3 %/V limit.
     - Margin on line_sensitivity.
     - M2N is a device of its own at the switching density. Its current is copied and folded into the trim input, which adds about 2 µA to the budget.
     - Line bench at all three corners, with the ring's benches (not built yet). M2N and M2P are devices of their own in the sizing study (the sizing study run at 479b611), at the density the drift study chose, and the study's line sensitivity is in *Sizing of the ring oscillator*, section Supply and line. In xschem/ringosc/bias_res.sch M2N is a 0.812/1.309 µm device of its own, copied by MCN and folded through MFD and MFO, and row bias_current holds IN + IP within 0.2 % of the formula at the three corners and the crossings (the signoff run at bca8928).
   * - 19
     - With EN low, the output stage's input can float to mid-supply and draw crowbar current. When EN falls, the bias gates go to their off rails and no starving device conducts. EN holds one ring node low, and the other four float on about 50 fF each. If out_stage takes its input from one of those four, leakage can pull it to mid-supply within tens of milliseconds. The first squaring inverter then conducts continuously while OUT stays low, and the disabled bench, which measures within microseconds of EN falling, still passes.
     - Breaks the port table's promise of leakage only with EN low (the architecture, section The ring oscillator).
     - Either the node that EN holds low is the one that drives out_stage, or the first squaring inverter is gated by EN. The disabled bench also measures idd_off_na with each floating node forced to mid-supply in turn. The case holds. The ring and out_stage are not drawn yet, so ``benches/study_en_low.sh`` builds five inv_ring stages from their schematic with the starving gates at their off rails and node 1 held low. At tt the other nodes settle at 1.69 V to 2.76 V, and a 0.5/2 um and 1/2 um inverter on node 3 draws 4.8 uA. At ss, -40 C and 3.0 V the nodes sit at 1.34 V to 1.82 V and the inverter on node 2 draws 2.9 uA. At ff, 125 C and 3.6 V junction leakage pulls every node to VDD, and the inverter draws 22 pA (run at commit 5324e24).
     - Disabled bench (benches/disabled.sp): with EN low at codes 0 and 31, each of N1 to N4 at mid-supply in turn moves the supply current by 6 % at most, and row disabled_current holds it at 0.0076 nA at tt, 9.6e-05 nA at slow_cold and 3.9 nA at fast_hot (signoff sim runs at 3c1592f, *Ring oscillator*, section Disabled state).

   * - 20
     - CI cannot run the planned transients with the stacked trim array in the netlist. Every PSP device of the trim array is evaluated at every time point, and a 1 µs transient at 50 ps steps took 1.8 s for a bare five-stage ring and 108 s with 600 biased devices added. Eleven codes of 3 µs on each of 40 seeds would take about 40 hours on one core at the step that the measurement needs.
     - Blocks the CI time limit.
     - IS is swept over all 32 codes in one DC run, transients run only at codes 0 and 31 and at the two adjacent pairs with the largest current steps, and the Monte Carlo step row is judged from the DC sweep on each seed, scaled by g. The trim units are stacks of two instead of six, which takes the whole oscillator from 160 to 116 devices. The runs took about 31,300 s of one thread at 1354e00, and 7,002 s after rows 28 to 33 (*Ring oscillator*, section Simulation cost).
     - The two-core CI run at 78dd9ef (*Ring oscillator*, section Simulation cost), which took 61.1 minutes.
   * - 21
     - The starving current was budgeted with a swing of 3.6 V, while VSW = 2·VDD - VTRIP,N - VTRIP,P is about 4.8 V. At the planned 50 fF a node, IS and the total would have been higher than budgeted, about 38 µA to 39 µA at ff, 125 °C and wcs capacitance at 3.3 V.
     - Margin on supply_current.
     - CN is 30 fF of cap_cmim plus the devices, and R1 is set from the sizing study, so IS follows the simulated node. The drawn oscillator draws 30.71 µA at tt, 29.47 µA at slow_cold and 32.69 µA at fast_hot at 10 MHz and 3.3 V, VDD and VDDC together.
     - Row supply_current on the schematic (the CI run at b5c42b8), and the current bench at ff, wcs, 125 °C and 3.3 V outside CI: 33.22 µA at code 26 (benches/crossings_trim.sh, *Ring oscillator*, section Crossings).
   * - 22
     - Taken from the calibration run, the supply current would be read at 3.0 V at slow_cold and at 3.6 V at fast_hot, while the row asks for 3.3 V. At fast_hot the 3.6 V reading is about 11 % high.
     - A false fail, or a false pass at slow_cold.
     - benches/current.sp calibrates at its own supply, which the row's ``at = {vdd = 3.3}`` sets to 3.3 V at every corner. It sweeps IS over the codes, places code 16 with a short run, walks from the code that IS^g predicts until two adjacent codes bracket 10.0 MHz, and reads the current of the nearer one (the lower on a tie).
     - Row supply_current (the CI run at b5c42b8), and tests ringosc_trim_bench (the walk from both sides, both orders of nearness, a tie, the ends) and ring_post (the code picked from a log). The walk is shared with the drift and line benches (benches/code_walk.inc), which find their fixed code at 27 °C and 3.3 V inside each corner the same way and read 3.0 V and 3.6 V each at its own supply, never from the corner's: rows drift_low, drift_high and line_sensitivity in runs of their decks at 982dade (*Ring oscillator*, section Drift and line), tests drift_bench-6.1 to 6.6, line_bench-7.1 to 7.5 and ring_post-7.13 to 7.15 (the deck's pick held against its points, within the print's rounding of a tie).
   * - 23
     - Trim coverage at the extremes is judged only at the corner's own supply, so a design with f(0) above 10.0 MHz at 3.0 V passes at fast_hot, which runs at 3.6 V.
     - A false pass on trim_range_low or trim_range_high.
     - Rows of our own run benches/trim_ends.sp (codes 0 and 31) at -40, 27 and 125 °C at the supply that the locked rows do not read inside each corner: trim_range_low_3v0 and trim_range_high_3v0 at 3.0 V at tt and fast_hot, trim_range_low_3v6 and trim_range_high_3v6 at 3.6 V at tt and slow_cold (until d26956f two rows at both supplies at every corner, row X19).
     - The rows on the schematic (the CI run at b5c42b8): the highest f(0) 9.522 MHz (fast_hot, -40 °C, 3.6 V) and the lowest f(31) 10.37 MHz (slow_cold, -40 °C, 3.0 V). In the two-core CI run at d26956f the own rows read f(0) up to 9.494 MHz (fast_hot, 3.0 V) and f(31) down to 10.54 MHz (slow_cold, 3.6 V), and the locked rows the same corner supplies as before. The line bench likewise reads its fixed code at 3.0, 3.3 and 3.6 V inside every corner, not at the corner's supply alone (row line_sensitivity in the two-core CI run at df3a0df, and the full form at the crossings in *Ring oscillator*, section Drift and line).
   * - 24
     - A trim array of separate stacked units cannot be simulated in CI. The 62 units, each a stack of six narrow long devices, reach the netlist as 372 devices with 310 inner nodes, and such an array added to the ring did not finish 1 µs of transient in 22 minutes.
     - Blocks the CI time limit for every transient row.
     - The units of one bit share the inner node of their stack. In xschem/ringosc/trim_mirror.sch each bit is one stack of two 0.5/22 µm devices with the bit's weight in fingers, and each base one device of 68 fingers, so the array is 22 devices and the trim mirror 50.
     - benches/trim_cost.sh at bca8928 (37.8 s for 1 µs with the array of six-device stacks, 15.2 s with the study's one-device bits), and the whole-oscillator timing in *Ring oscillator*, section Simulation cost. The extracted layout is timed again when it exists.
   * - 25
     - A code stepped inside one transient is read before the trim gate settles (time constant near 0.5 µs), so steps read small and f(31) reads low.
     - False fails of the range rows and a false pass of trim_step.
     - Every code is measured from its own operating point (the TRIM sources are altered and a new transient starts with its own operating point). Every measurement checks itself: its two successive 10-period windows must agree within 0.05 %, or the post-processing (benches/ring_post.tcl) gives no figure. The window opens after four periods or 0.4 µs, whichever is later, because the ring's bias nodes settle in about 0.1 µs after the start (row X1).
     - Tests freq_meas-2.1 to 2.4 (a source that steps from 9 MHz to 10 MHz and approaches exponentially with a 0.6 µs time constant reads windows 2.3 % apart 0.3 µs after the step and fails, and 0.00016 % apart 6 µs after and passes) and the window cases of ring_post. In the CI run at b5c42b8 the windows agreed within 0.0028 % at every point. The drift and line benches move the temperature with ``option temp`` and the supply with ``alterparam`` and ``reset``, and read each point from a new transient's own operating point, never after a change inside a run: in their runs at 982dade the windows agreed within 0.0020 % at every reading, and tests sweep_post-7.2 (windows just over 0.05 % apart fail in the walk or any reading) and drift_bench-6.2 and line_bench-7.2 (only the fixed code is read after the walk).
   * - 26
     - The start-up aid is never run where it fails. A fixed boost's charge goes as its delay capacitor times the swing, so it is largest with ff, wcs capacitance, 125 °C and 3.6 V, where it can overshoot, and least with ss, bcs capacitance, -40 °C and 3.0 V at code 31, where it falls short. The CI corners pair the benign ones.
     - startup could be missed at a pairing no bench runs, and the promise that the boost stops short of the final voltage would never be measured.
     - The trials of a fixed pulse showed the case: the longest pulse that stopped short at the most-charge pairing left the gate 460 mV short at the least (4.91 µs). The drawn aid's boost runs toward an equilibrium set by MX's density, so it stops short by construction, and its window's length matters little. The bench prints the trim gate at the window's end against its final value at every start (pulse_gate_mv), and benches/crossings_startup.sh runs the bench at both pairings and at the sizing study's crossings.
     - Rows startup_aid_short and startup_aid_short_ends at the three corners, and the crossings of benches/crossings_startup.sh at ce02e4d: with the aid's second version every window closed with the gate below its final voltage, by 0.4 mV at the least (ss, wcs, 125 °C, 3.6 V, code 0), and every start settled within 4.0 µs. The crossings with sf and bcs passives were not run.
   * - 27
     - A worst over several points passes when a point is missing, so a trim range without its -40 °C run, or a step without one of its pairs, would pass.
     - trim_range_low, trim_range_high and trim_step can pass with a point never judged.
     - benches/ring_post.tcl recomputes from the printed IS sweep which points the bench must have measured (codes 0 and 31 and the two pairs, or codes 0 and 31 for trim_ends, or a bracketing pair for the current), and fails on a point that is missing, repeated, unexpected or not a number. The temperatures and supplies are signoff's runs, and a run that gives no value fails its row.
     - Tests ring_post (each expected point left out in turn, a repeated and an unexpected point, garbled numbers) and ringosc_trim_bench (the decks on a stub oscillator of known frequency). For the start-up bench, benches/startup_post.tcl fails a segment shorter than three times its settle time, one with fewer than 20 periods in its last third, and one whose final frequency is more than 0.5 % from the code's steady frequency, and it expects the four starts and three steady points by name. Tests startup_post-1.1 to 1.6 (a geometric approach with its settle time worked by hand, from above and below, a period just past 1 % either way, 2.994 and 3.021 times the settle time, 19 and 20 periods), 2.1 to 2.11 (the worst end in both orders, 0.5 % on both sides, every start and point left out in turn, repeated and garbled lines) and 3.1. For the disabled bench, tests disabled_post-1.2 (the worst in both orders) and 1.4 to 1.6. For the drift and line benches, the post script expects the walk, its pick and each named reading at its temperature and supply, and the worst includes 27 °C itself: tests sweep_post-1.1 to 1.7 and 2.1 to 2.4 (hand values, the fall and rise at either end in both orders, drift just past ±8 %, line just past ±3 %/V, duty just outside 45 % and 55 %), 3.1 to 3.7 (each reading left out in turn, repeated, at another temperature, supply or code, a shared reading printed twice), 4.1 to 8.2 (corner lines, picks, walks that never bracket, duty lines, garbled numbers, windows, steps, a missing or empty log).
   * - 28
     - CI cannot land on a two-core machine. At a two-thousandth of the period the oscillator's runs summed to about 31,300 s of one thread in the clean-clone run at 1354e00 (109 minutes on eight cores), about 4.3 hours on two, against the 120 minutes after which a change does not land and the 60 minutes of the plan.
     - Blocks every landing on a two-core machine, and every bench still to come.
     - The largest step is a two-hundred-fiftieth of the period at a reltol of 1e-4 (1e-3 for the starts since 3e16568), both from benches/time_step.inc, chosen by the study of *Ring oscillator*, section Time step (every frequency within 0.016 % of a two-thousandth). Row step_convergence of our own reads code 0 at a thousandth at every corner and fails past ±0.05 %. A run reads only the codes that its rows judge (rows 29 and 33).
     - Row step_convergence at the three corners, tests ring_post-11.1 to 11.9 and convergence-4.1, and the two-core CI time in *Ring oscillator*, section Simulation cost: 61.1 minutes at 78dd9ef, 50.4 at d26956f (rows X19 to X21), and 59.2 at df3a0df with the drift and line benches, against the 60 of the plan and the 30 that the cost repair aimed at.
   * - 29
     - A code's step followed from the code read before it, so the same code could be read on two grids, and a reading moves with its grid.
     - A near-tie of the calibration could flip between the search and the sweep.
     - Every code's estimate is f_ref, read once from a short run at code 0, times (IS/IS(0))^g with the sizing study's largest g, and its step follows from that alone (benches/code_read.inc). The current bench's walk uses the same estimate.
     - Test code_read-5.1 (code 31 reads with the same step after code 30, after code 2 and after code 0), and the benches that read codes, which share the include.
   * - 30
     - A 13 µs start-up segment cannot judge a settle time between 4.33 µs and 5 µs, because the post script fails a segment shorter than three times its settle time, and the reruns that lengthened it cost a whole start.
     - A false fail of startup, startup_ends and startup_restart.
     - Every segment lasts 15 µs and nothing is run again (benches/startup_run.inc). The three-times rule, the 20 periods and the 0.5 % agreement stay. Since d26956f one startup bench runs all four starts (row X21).
     - Test startup_post-2.16 (a start that settles at 4.9 µs in a 15 µs segment passes, one at 5.1 µs fails), and the start-up rows at the three corners.
   * - 31
     - The cost table left out benches and set-up that CI runs, among them the convergence row, the disabled bench at 0.1 ns steps and the DC benches.
     - The 60-minute budget.
     - The disabled bench places its edge at a 1 ns step and drops EN at the benches' step, and every bench's CPU time is taken from a clean two-core run.
     - *Ring oscillator*, section Simulation cost, with the CPU seconds of each bench from the two-core run.
   * - 32
     - The budget covered one of the two oscillators.
     - The 60-minute budget.
     - None in this issue beyond the measured ring. The relaxation oscillator's first transient is timed before its bench list is settled, against its 15 minutes.
     - The relaxation oscillator's schematic issue (not built yet).
   * - 33
     - The trim bench carried the step pairs and the 32-code sweep at every run, and a range fault reran them at its nine points.
     - The trim step and fault lines of the budget.
     - The trim deck reads the pairs, and IS over all codes, only at the corner's own temperature, which it takes from its supply because the corners pair 3.0 V with -40 °C, 3.3 V with 27 °C and 3.6 V with 125 °C. Elsewhere it reads codes 0 and 31, each from its measured IS. It prints its temperature, and the post script fails one that differs from signoff's. signoff runs the own temperature twice (row X6), so six trim runs carry the pairs, because no deck can tell those runs apart. The range faults name our own rows at the other end of the supply range, whose bench reads codes 0 and 31 only, at six points each (row X20).
     - Tests ring_post-9.1 to 9.6, trim_bench-1.12 and 1.13, and the three faults caught in the two-core CI run at d26956f.

Review of the first primitives
------------------------------

These cases were found against the built primitives, their tests and their
sign-off configuration, after Primitives I had landed.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - P1
     - The mirror ratio rows could not fail. With the output held at the input's voltage, no mismatch and no wire resistance, mirror_n_ratio and mirror_p_ratio read 2e-9 % and 1e-7 %, and a wrong drawn ratio is already an LVS error. With 300 mismatch seeds the ratio error of mirror_n_ref has a sigma of 3.03 % and that of mirror_p_stack 0.56 %.
     - A weak check. Nothing judged matching, which sets the trim step.
     - Every measured mirror has a mismatch row (40 fixed seeds at each corner, mean ± 3 sigma within 2 %). mirror_p_stack and the new mirror_n_trim, whose units are stacks of six 0.5/9 um devices as the trim units will be, hold it as binding rows, worst at slow_cold with -1.84 % and -1.73 %. mirror_n_ref keeps it as a stretch row at about ±9 %, because its error is common to every code and the calibration removes it. The sigmas agree with a hand calculation from the kit's mismatch parameters within 11 % (Layout primitives, section Hand calculations).
     - mirror_p_mismatch and mirror_trim_mismatch of the primitives configuration, run in CI (commit ed77636).
   * - P2
     - A listed miss did not run. The test helpers ran a test marked knownMiss only on request, so CI would have skipped every listed miss and its state could not be seen.
     - A known bug could go unreported, and a mended one would stay listed.
     - tests/all.tcl reads tests/misses.txt and runs every listed test in every run. A listed test that fails is printed as a miss with its case and does not fail the suite. One that passes, is skipped or matches no test fails the suite, and so does a list that is missing or garbled.
     - tests/runner.test, on the case folders in tests/cases/runner.
   * - P3
     - No upper bound on -w, -width or -ratio, nor on the number of devices. A mistyped array was accepted and Magic worked on it for minutes.
     - A stalled build.
     - A finger is at most 10 um wide, a guard ring at most 5 um wide around at most 1000 um, a ratio at most 64 on either side, the node capacitor's room at most 100 um, and a cell holds at most 4096 devices. Each error names its argument.
     - Tests at each bound and just past it, in the test file of each generator.
   * - P4
     - Outside Magic, potarc::write_cell created the folder and deleted the old .mag before the load failed.
     - An earlier layout was lost by a call that could not draw.
     - write_cell refuses before it touches the folder when Magic is not loaded.
     - tests/write_cell.test.


Review of the second primitives
-------------------------------

These cases were found against pair_id, res_array and cap_array, their
samples, benches and tests, after they were built. Rows Q1 to Q8 come from a
review of the built primitives that ran its own extractions and planted
changes in a scratch clone. Rows Q9 and Q10 were found while the primitives
were built.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - Q1
     - cap_array with three or more groups ran each group's straps across the other groups' buses. Five groups of 25 um² (``-w 3.55 -l 3.55 -columns 10 -groups 5``) carried 11.2 to 15.6 fF of wiring each, 29 % to 40 % above the model, with about 6 fF between groups, and the document advised exactly that array for the ring's five node capacitors.
     - Breaks the node budget (device and wiring capacitance under 12 fF) and couples ring nodes to each other.
     - An array holds at most two groups, whose buses do not cross. The advice is withdrawn, and the node capacitors are five arrays (about 2500 um²). A routing with more groups is not built.
     - cap_array-3.7 and 3.8 (two groups accepted, three refused).
   * - Q2
     - Nothing checked the order that res_array draws. Drawing the segments sorted (all of A, then all of B) passed every test, LVS and res_halves_match, because LVS merges series resistors and the kit's mismatch model has no gradient.
     - Matched halves could lose their interleave unnoticed.
     - The tests trace each group's chain from its port 1 to its port 2 through the drawn heads and wiring, and require the drawn order to equal the computed one and to be common centroid. Both planted changes, the sorted order and a series link on the wrong head, now fail them.
     - res_array-6.1 and 6.2, on five parameter sets.
   * - Q3
     - Three rows of pair_id drew ``A A B A / B B B B / A B A A``, the middle row all B, and four rows at the smallest share gave one unit a row. The rows are not evenly spaced, so the gate-area centroids of GA and GB were 0.40 um apart in pair_rows3, although the unit-index check passed. mirror_cc shared the cause (mirror_p_rows3 was ``B / A / B``).
     - Systematic offset from edge and well proximity, not simulated. pair_comp (two rows) was not affected.
     - The middle row holds each device nearest its own proportion, and the share is the smallest one whose rows each hold every device, else the smallest that places. Three rows of the pair are now ``B A B A / A B B A / A B A B`` and mirror_p_rows3 is ``B A B`` in every row (three units a share). No benched mirror changed.
     - pair_id-4.7, 4.8 and 7.10 (drawn gate-area centroids), mirror_cc-8.1 and 8.2.
   * - Q4
     - The pair's drain buses run side by side. In pair_comp 3.69 fF of each drain's 5.74 fF is coupling from DA to DB, which a differential step sees twice, about 9.4 fF a drain.
     - The comparator's delay, the main period error of the relaxation oscillator, would be sized too small from 5.74 fF.
     - The layout is kept and the document gives the coupling, so the comparator is sized with it. A layout with the S bus between the drains can follow if the delay bench asks for it.
     - The relaxation oscillator's benches (relaxosc:benches, listed in signoff/pending).
   * - Q5
     - With signoff's "rc" extraction the resistor samples read res_par +15 %, res_min +8.2 % and res_rhigh +1.8 %, while the rows use "c" and cannot see contact or wire resistance.
     - A low-value array could come out high with its row still green, if "rc" were right.
     - None. The kit's model already holds the heads and contacts in its end term (35 ohm·um a end for rppd, 80 for rhigh), and "rc" counts them a second time. The Metal1 and Metal2 links are under 1 ohm. The document says so.
     - res_min_value and res_par_value, where the end term is a third of the value.
   * - Q6
     - res_array, pair_id, mirror_cc and inv_starved had no bound on a cell's size. ``-w 10 -l 200 -segments 256 -groups 8`` drew a 21.5 mm row of 147,585 shapes, and pair_id ``-fingers 1024`` a 42.5 mm one.
     - A stalled build and a cell no block can hold.
     - Every generator builds the shape list in its check proc and refuses a cell over 1000 um in either direction, naming the arguments that set the size.
     - A test at the bound and just past it in each test file (res_array-2.11 and 2.12, pair_id-6.6 and 6.7, mirror_cc-7.9 and 7.10, inv_starved-4.7 to 4.10).
   * - Q7
     - ``-value 1250000`` and ``-value 1.25e6`` were refused as "not a resistance", because the parser capped the numeral at 1e6.
     - A misleading error for ordinary input.
     - -value takes plain, exponent and suffixed forms up to 1 Gohm.
     - res_array-3.6 and 3.7.
   * - Q8
     - Two pair_id tests named for the pair_p_min sample drew four rows instead of its one, and pair_id-4.6 claimed a centroid check that the check proc had already made.
     - Tests that do not test what they say.
     - The sample's own parameters are tested, a four-row case has its own name, and pair_id-4.6 says what it checks.
     - pair_id-7.1, 7.2 and 4.6.
   * - Q9
     - Read literally, the capacitor row (area times 1.5 fF/um² plus the perimeter term, within 5 %) fails at slow_cold and fast_hot, because the kit moves the area density by ±10 % over cornerCAP.
     - The row could not hold at two of its three corners.
     - The 1.5 fF/um² is the typical density, and the bench scales it with the corner's ``cap_carea``. The rows judge the drawing and its wiring, and the process spread is left to the blocks that use the arrays. The document states the reading.
     - cap_node_value, cap_1p_a_value and cap_1p_b_value.
   * - Q10
     - In cap_1p, group A holds the outer columns and carries 2.9 fF more wiring than group B, so the two timing capacitors differ by 0.6 %.
     - The relaxation oscillator's two half periods differ by about 0.3 % each way. Its period, the sum, does not move.
     - None in the layout, because both buses already span all columns. The relaxation oscillator's benches will show whether the duty cycle matters.
     - cap_1p_a_value and cap_1p_b_value (+3.19 % and +2.60 % at tt).

Findings of the sizing study
----------------------------

These cases were found while the sizing script and its study were built. Each was met in a study run and changed the study or the script.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - With each trim bit drawn as one device of the bit's whole width, the current step from code 15 to 16 read 4.3 % at ss, -40 °C and 3.0 V in a trial run of the study, against 1.75 % nominal. The 8 µm bit carries more current per micron than the 0.5 µm units (a narrow-width effect).
     - Would break trim_step.
     - Every unit is one finger of the unit's width in the study, and the layout must draw every unit and every base finger alike. In the main study at A = 100 the current steps read 1.70 % to 1.76 %, against 1.75 % and 1.78 % nominal.
     - The main study's current steps at codes 0 to 1 and 15 to 16, at every point.
   * - S2
     - A base drawn as one wide device in a stack of two, beside units in stacks of six, compressed the step at code 0 from 1.78 % to 1.42 % in current, because the shorter base has more channel-length modulation at the output's drain voltage.
     - Moves every step and the range away from the formula.
     - The base was made fingers of the unit's width in a stack of three, with a count of A·3/6, so A is even. The step check uses the formula's ratio with the largest simulated g, which is the larger of the two while the simulated current steps stay below the formula's. Since the units became stacks of two 0.5/22 µm devices (row 20), the base is one device of 68 fingers of 0.5/22 µm, and the study at 905f879 measures the steps with that base (*Sizing of the ring oscillator*, section Trim step).
     - The main study's current steps, and test sizing-3.2.
   * - S3
     - The drift study alone chose a replica density (2 times the matched W/L) whose line sensitivity was +3.19 %/V at tt in the later drift and line study, and about +6.7 %/V at ss and -40 °C in a main study run at that density, which was stopped once this was seen.
     - Blocks line_sensitivity.
     - The drift study runs 3.0 V and 3.6 V as well, and the choice takes the candidate whose larger of drift over 8 % and line over 3 %/V is least.
     - The drift study's line column and tests sizing-5.7 and sizing-5.8.
   * - S4
     - The unit sigma formula treats a stack of six as one long device, but the drain-end device counts about three times as much as the source-end one. A Monte Carlo of 200 stacks gave 1.12 % against 0.99 % from the formula, on three seeds.
     - The trim step's mismatch margin would be overstated by about 10 %.
     - The formula's threshold term is weighted by 1.1.
     - benches/study_unit_mc.sh, and test sizing-3.10.
   * - S5
     - At ngspice's default tolerances the unit's gm/ID, taken from a 1 % current step, can read 6.93 /V instead of 7.44 /V, because the gate moves by only 1.3 mV.
     - Would undersize the trim units.
     - The unit run sets reltol, abstol and vntol tight.
     - The unit run of the main study.
   * - S6
     - The drift depends on the trim's geometry. The candidate chosen with one-device bits (density 0.5, starving length 2 µm) drifted by +4.0 % and -4.3 % once the units were fingers.
     - Blocks the drift target of ±2 % and moves the line sensitivity.
     - ``make study`` runs the drift study before the main study, so a change of the trim's geometry is followed by a new choice.
     - The drift study's table.

Findings of the bias cell and trim mirror schematics
----------------------------------------------------

These cases were found while bias_res and trim_mirror were drawn and held to their rows on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The trim output over IN + IP misses the sizing script's formula by +7.9 % to +14.0 % over the three corners in the signoff run at bca8928, and by +7.9 % to +13.8 % in the CI run at b5c42b8. Nearly all of it is the copies MCN and MCP, which run at the replicas' short lengths with 1.4 V to 2.5 V more drain voltage than the replicas, so channel-length modulation raises their currents by 8.4 % to 13.3 %, and the error grows by about 3.5 %/V with supply.
     - Row trim_chain_ratio is unmet. No locked row is affected yet, because the sizing study ran with the same copies.
     - None for now. The study's window, drift and line figures contain this error, and its supply term is part of the line balance (+0.31 %/V at tt would become about -3.6 %/V without it, estimated with g = 1.12). The row stays listed in signoff/pending with its best figure, and the cascode study of the summing mirrors decides the copies.
     - Row trim_chain_ratio on the schematic (the signoff run at bca8928), listed in signoff/pending.
   * - R2
     - With the output stacks draining straight into the PMOS reference, their drains sat 1.0 V to 1.6 V above the input's, and the trim ratio read +1.21 % at code 0 at tt and +1.19 % at ss, -40 °C, 3.0 V in a first run, against the 1 % of row trim_ratio.
     - Would break row trim_ratio.
     - A diode-connected 2/2 µm NMOS between IOUT and the output stacks' drains puts them about a threshold lower. The ratio then reads -0.49 % to +0.60 % over the three corners. It lowers IS by about 1 %, so the ring's frequency at a given code falls by about 0.8 % (9.892 MHz against 9.972 MHz in the cost run), and the window must be centred again on the ring's schematic.
     - Row trim_ratio (the signoff run at bca8928).
   * - R3
     - A DC sweep of the code decoded by ``floor(v(code)/2^k)`` read ratio errors of up to ±16 % at most codes, because a swept value such as 2.9999999 falls to the lower integer and sets the wrong bits.
     - Would make every row of the DC sweep meaningless.
     - The decoder adds 1e-3 before each floor, and the bench gives no figure unless it holds exactly the codes 0 to 31 in order.
     - tests/ringosc_benches.test, on a stub trim mirror with a known ratio.
   * - R4
     - Rows bias_current and trim_chain_ratio read IN and IP from the rppd instances of the schematic (``@n.xbias.xr1n.nr1[ibody]``). An extracted netlist renumbers its devices, so the two benches cannot run on the layout as they are.
     - Rows bias_current and trim_chain_ratio cannot be judged on the layout.
     - None yet. The benches must take the resistors' currents from the extracted netlist's names when the layout exists, and the rows stay pending until then.
     - Named in *Ring oscillator*, section What was not run.

Findings of the ring and output stage schematics
------------------------------------------------

These cases were found while starved_ring, out_stage and the top cell were drawn and the trim and current benches were run on them.

.. list-table::
   :header-rows: 1
   :widths: 4 34 14 28 20

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - X1
     - With every ring node forced to 0 or VDD for the operating point, the first periods ran up to 7.6 % short and settled over about eight periods, so the two 10-period windows differed by 0.05 % to 0.15 % after a start of 2.5 periods, most where the supply differed from the forced levels.
     - The bench would fail its own settling check at some points, or read f(31) high.
     - RING is forced low for the operating point, and the other nodes start at the levels that RING low gives them at the run's own supply. With RING alone forced, the first period was 1.9 % short and the fourth within 0.03 %. N1 to N4 are now forced to those same levels as well (row X7), which moves the operating point by 6 µV at most. The window opens after four periods or 0.4 µs.
     - The window check of every point (benches/ring_post.tcl).
   * - X2
     - The output stage's first gate loads RING. With a 0.5/2 µm gate the ring ran 4.2 % slower at tt and code 16, and with the level shift of the trim output the sizing study's window no longer fitted the drawn ring.
     - Would have broken trim_range_high at slow_cold (the study's margin there was +2.90 %).
     - The first gate is 0.5/1 µm (2.3 %), the study's netlist carries the output stage as xschem writes it, the level shift and the held node's device, and R1 was scaled by 0.966 from the study at dbd422a. The study at 905f879 closes the window with +3.91 % and +2.81 %.
     - The sizing study at 905f879 and rows trim_range_low and trim_range_high on the schematic.
   * - X3
     - A parameter missing from the parameter file made xschem write ``l=?`` into the netlist and exit without an error, so a netlist with an unevaluated size was built.
     - A broken netlist would reach the benches and, later, LVS.
     - The Makefile fails a netlist that holds ``=?``, and the sizing script also writes the schematic's values when its study table is stale.
     - The Makefile rule of build/xschem, and the planted netlists of tests/ringosc_netlist.test.
   * - X4
     - ngspice prints a whole value without a decimal point, and the post-processing divided two such words as integers (13/12 = 1), so an unsettled point passed and a step read wrong.
     - Would pass an unsettled measurement.
     - Every ratio is taken in floating point.
     - ring_post-4.6, 4.7 and 5.5.
   * - X5
     - In the planted fault with the trim input halved, the ring runs near 20 MHz at fast_hot and 125 °C, and four periods (0.2 µs) did not settle its bias nodes: the windows differed by 0.051 %, the run gave no value, and signoff did not count the fault as caught.
     - The fault check failed on a fault that the row does catch.
     - The window opens after four periods or 0.4 µs, whichever is later.
     - Fault trim_input_halved_range (the CI run at b5c42b8).
   * - X6
     - signoff runs the trim deck at each corner's own temperature twice, once for trim_step, which has no ``at``, and once among the temperatures of the range rows. The two runs are the same deck.
     - Costs about a quarter of the trim bench's time in CI.
     - None in the project, because the rows are locked and the deck cannot tell the two runs apart. Since row 33 the runs at the other temperatures read codes 0 and 31 only, so what remains is the second run at each corner's own temperature with its sweep and pairs, about 100 s to 145 s of one thread a corner in the two-core CI run at 78dd9ef. It is the next cut named in *Ring oscillator*, section Simulation cost, and needs signoff to run a point that two rows share once.
     - *Ring oscillator*, section Simulation cost.
   * - X7
     - With RING alone forced low, the transient's operating point did not converge at ff, -40 °C and 3.0 V (gmin and source stepping failed, at codes 0 and 31). The trim_ends runs there and the crossing run at ff, wcs, -40 °C and 3.0 V gave no value, and the CI run at 342ea74 failed on rows trim_range_low_ends and trim_range_high_ends (since d26956f trim_range_low_3v0 and trim_range_high_3v0 at that point).
     - Both ends rows had no value at that point.
     - The three benches also force N1 to N4 to the levels that RING low gives them (VDD or 0 of the run's supply). The operating point then converges at codes 0 and 31 there, and at tt 27 °C 3.3 V, ss -40 °C 3.6 V and ff 125 °C 3.0 V it moves by 6 µV at most against RING alone.
     - Rows trim_range_low_ends and trim_range_high_ends at fast_hot, -40 °C, 3.0 V (the CI run at b5c42b8), since d26956f rows trim_range_low_3v0 and trim_range_high_3v0 there, and the crossing at ff, wcs, -40 °C, 3.0 V.
   * - X8
     - The ends mode of the post-processing gives f(0) and f(31) without checking that f(0) is the lower.
     - None in effect.
     - None, because the own range rows ask for f(0) of at most 10.0 MHz and f(31) of at least 10.0 MHz at the same points, which together hold only with f(0) at or below f(31). A trim that runs the wrong way fails both rows.
     - Rows trim_range_low_3v0, trim_range_high_3v0, trim_range_low_3v6 and trim_range_high_3v6 (until d26956f trim_range_low_ends and trim_range_high_ends).
   * - X9
     - The architecture's budget gives the output stage 3.0 µA at tt and 10 MHz. In the sizing study at 905f879 the supply current at tt is about 8.5 µA above the sum of the ring's and the bias branches, and the studies at dbd422a and 479b611 give the same difference. The output stage's own current was not measured apart from the rest, so how much of the difference is its crowbar current on RING's slow edges is not known.
     - The total stays inside the 40 µA limit (row supply_current).
     - None yet. The output stage's own current is to be measured with its duty-cycle bench, and the first gate's length chosen again if it is the output stage.
     - Row supply_current on the schematic (the CI run at b5c42b8).
   * - X10
     - The first drawn start-up aid switched its boost devices with PMOS switches in series from VDD. Outside the window the node between switch and boost device floated, held only by leakage, and the operating point with EN high failed at tt (gmin and source stepping, then the transient op), so the DC sweep of the start-up bench stopped at code 2.
     - Every bench of the oscillator would have lost its operating point.
     - The window switches the boost devices' gates instead (MGP and MGN to CP and FD, MUGP and MUGN to VDD outside it). Row X17 found the same fault in MX's drain switch.
     - The startup and disabled benches at the three corners (signoff sim runs at 3c1592f) and the CI run.
   * - X11
     - With EN low and the ring's nodes free, the operating point of the whole oscillator did not converge at tt (gmin and source stepping failed) and ngspice fell back to a transient operating point, which left 10 µA flowing through the node capacitors' series resistors. A disabled bench on that operating point would have read a false current.
     - A false fail of disabled_current, or a start from a state that is not settled.
     - The startup and disabled benches force the ring's nodes for the operating point (to the levels that RING low gives them, or one at mid-supply), and the operating point then converges directly. The trials of the start-up aid ran without that and began from the transient operating point, whose trim gate was within 0.2 mV of VSS, so their settle times stand.
     - The disabled bench at the three corners (0.0076 nA at tt).
   * - X17
     - The aid's second version switched the extra diode MX at its drain (MXS from IOUT to MX's drain, MX's gate on IOUT). Outside the window MX's drain was held only by leakage, and the DC sweep of IS over the codes stopped part way (trouble at the trim mirror's drain nodes, ENB or ISUM) at tt and -40 °C at 3.0 V, 3.3 V and 3.6 V and at ff, wcs, -40 °C; sf, wcs, -40 °C and fs, bcs, -40 °C at 3.0 V. The trim, trim_ends, current and start-up benches all begin with that sweep, and the first three ran without the aid at every one of those points. Holding the drain with a pull-down or making MX a diode of its own moved the failures to other points.
     - The trim rows at tt and -40 °C would have had no value in CI.
     - MX's drain now sits on IOUT, and the window switches its gate: MXS connects it to IOUT during the window and MXP holds it at VSS outside. That alone did not mend the sweep, which then stopped at ff, bcs, -40 °C at 3.3 V and 3.6 V, ss, wcs, -40 °C, 3.6 V and sf, bcs, -40 °C, 3.0 V, and neither did gmin, rshunt, KLU or more iterations. The sweep solves the ring at its metastable point, where five inverters sit at their trip points, and any change to the circuit moved the points where it failed. The trim, trim_ends, current and start-up benches therefore take IS at each code from the operating point of a one-step transient, which holds the ring's nodes as every measured point does, and that reached all 32 codes at the five points above and at tt, -40 °C, 3.3 V (probes of the netlist, outside the repository). The trim_dc bench sweeps bias_res and trim_mirror without the ring and keeps its DC sweep. No start-up transient of this version was run before the CI run, and the review found that a variant switching MX at its gate kicked the trim gate 23 mV down as the window closed, against 3 mV to 10 mV (row X13).
     - The CI run (every bench at the three corners), and test current_bench-2.8 (a reference that carries no current leaves the sweep short of 32 codes). The start-up crossings are to be run again on this version.
   * - X18
     - In the CI run at e94ea88 signoff failed row disabled_gates on the schematic, because a gate 1.0 µV from its rail at fast_hot (0.0010003 mV) read to it as a figure without its unit's prefix. The bias cell's disabled current at slow_cold (6.1e-05 nA) is of the same kind. Both values are right: the aid's devices moved the gate that sits nearest its rail.
     - CI failed on a row whose figure is met.
     - The bias_off bench lists both figures as printed in their units (as_printed), as the disabled bench does. signoff sim of bias_off at the three corners then met both rows. A whole CI run after the change was not made in this issue.
     - Rows disabled_gates and disabled_bias_current.
   * - X12
     - The aid does not stop short everywhere. With the window held open, its equilibrium at code 0 and 125 °C lies 3.6 mV (ff) to 7.1 mV (ss) above the final gate voltage at every MOS corner, both supplies and both resistor corners, with IS 3 % to 6 % high, and in a transient from EN the gate is 2.7 mV above its final voltage when the window closes at ss, wcs, 125 °C, 3.6 V, code 0. MX's W/L alone would put the equilibrium above final at every code below 24. It sits below only because MX's 4 µm channel carries more current for its W/L than the units' 44 µm stacks (1.47 times at -40 °C, 1.08 times at 125 °C). Found by the review of the aid, with DC sweeps and transients of bias_res and trim_mirror and a PMOS diode in place of the ring.
     - Breaks the promise that the aid stops short of the final voltage (finding 26) at 125 °C and low codes. The start-up limit is not at risk, because an overshoot of a few millivolts recovers faster than a shortfall.
     - Not mended in this issue. Widening MX to about 29.5/4 µm would move every equilibrium about 9 mV down and lengthen the cold starts by about 0.1 µs, and needs the corners and crossings run again. Listed as a miss.
     - Row startup_aid_short at the three corners, where the gate stays below its final voltage, and the start-up crossing at ss, wcs, 125 °C, 3.6 V (at ce02e4d, with MX switched at its drain: -0.4 mV at code 0, so the window closed just short there, against the review's +2.7 mV from bias_res and trim_mirror alone).
   * - X13
     - Closing the window kicks the trim gate down by 3 mV to 10 mV within 5 ns to 30 ns (CP rises by 74 mV and FD by 32 mV at a 0.1 ns step), from MXS's channel and overlap charge, MX's channel, MGP and MGN, and the boost turning off a nanosecond or two before MX. Where the gap is otherwise near zero this kick sets about 1 µs of tail. Found by the same review.
     - Costs up to about 1 µs against the 2 µs target. No limit is broken.
     - Not mended in this issue: a smaller MXS (1/0.5 µm), MX switched off no later than the boost, and dummy switches on CP and FD are the candidates, and each must be simulated, because a first variant with MX switched at its gate did worse. Listed as a miss.
     - None judges the kick apart from the settle times, because the bench's gate figure is read as the window closes.
   * - X14
     - The 200 ns restart asked for is a full reset in this cell. Within about 10 ns of EN falling, D is at 0.08 V and the trim gate at 0.22 V, so row startup_restart repeats a start from the disabled state. Partial resets come from EN low pulses of a few nanoseconds. The review ran them: after 3 ns no window opens and the gate is within 0.66 mV of final 3 µs later, and after 5 ns a 0.32 µs window opens and the gate is within 0.47 mV.
     - None for the rows. The partial case has no row.
     - The row is kept at 200 ns as the issue sets it, and the document says what it tests. A restart after 3 ns to 5 ns has no bench yet, listed as a miss.
     - Row startup_restart at the three corners.
   * - X15
     - A measure that fails in ngspice keeps the vector of the same name, so the restart segment could report the first segment's window and gate if its window never opened or closed, and the post script took any number for them. A cell without MRD would then have passed startup_restart wherever an unaided start is under 5 µs.
     - A false pass of startup_restart (finding 27's rule).
     - The start's deck removes each measured vector before it measures again, so a failed measure voids the run, and the post script fails a window that did not close 0.3 µs to 2.0 µs after EN.
     - Tests startup_post-2.12 (0.29, 2.01 and a negative window fail, 0.31 and 1.99 pass) and 2.13.
   * - X16
     - Power-on with EN tied to VDD. The review ramped VDD in 1 µs, 10 µs and 100 µs at tt and code 16: the window opens near VDD = 1 V, and the gate is within 1.9 mV of final 2 µs after a 1 µs ramp and within 0.3 mV after 3 µs. The 1 µs ramp needed gear integration in ngspice to pass the window's close.
     - None found.
     - None needed. No bench runs a supply ramp, listed as a miss.
     - None.
   * - X19
     - The own range rows ran trim_ends at 3.0 V and 3.6 V at every corner, so at slow_cold, whose supply is 3.0 V, and at fast_hot, at 3.6 V, six runs read codes 0 and 31 at the points where the locked range rows' trim runs read them against the same limits.
     - About 350 s of one thread in every CI run, and a run that no new figure comes from.
     - Four rows at the supply that the locked rows do not read: trim_range_low_3v0 and trim_range_high_3v0 at tt and fast_hot, trim_range_low_3v6 and trim_range_high_3v6 at tt and slow_cold, each with its reason. Every corner, temperature and supply is still judged against the same limit.
     - The two-core CI run at d26956f (twelve trim_ends runs, 738 s, every figure as at 3e16568).
   * - X20
     - The range faults named the locked range rows, whose bench carries trim_step's 32-code sweep and step pairs at each corner's own temperature, so each fault ran the trim deck at nine points with the pairs at three, about 800 s of one thread each.
     - About 1,600 s of every CI run for two faults.
     - The faults name trim_range_high_3v6 and trim_range_low_3v0, coverage rows whose bench reads codes 0 and 31 only, at six points each. With the trim input halved f(0) reads 13.4 MHz to 19.6 MHz at 3.0 V at tt and fast_hot. With the MSB branch removed f(31) reads 9.41 MHz to 9.51 MHz at slow_cold and 3.6 V, about 5 % below the limit, and 11.2 MHz at tt, so only slow_cold catches it; the locked row at slow_cold's 3.0 V reads about 1.6 % lower still. This departs from the architecture's table of planted faults, which names the locked rows, and no fault now runs the trim deck. That deck keeps its own guards on the stub oscillator: exactly codes 0 and 31 at a temperature other than the corner's (trim_bench-1.13) and the slowest and fastest codes found away from the ends (trim_bench-1.9). The fresh review of this change counted this as a weakening of the fault coverage, and the choice is for the plan's owners: back on the locked rows it costs about 560 s of one thread.
     - The three faults caught in the two-core CI run at d26956f (1,043 s for the two range faults).
   * - X21
     - The start-up benches were two decks, so each corner measured codes 0 and 31 from their own operating points twice before its starts.
     - About 170 s of one thread in every CI run.
     - One startup bench runs the pick's start and restart and then the starts at codes 0 and 31, skipping an end that is the pick. The post script expects exactly those starts by name and prints every figure both benches printed.
     - Tests startup_post-2.1, 2.5, 2.7, 2.8 and 2.13 on the merged log (a pick at code 0 and at code 31 among them), and the start-up rows in the two-core CI run at d26956f, equal to those at 3e16568.
   * - X22
     - The walk to the code nearest 10.0 MHz took code 0 or 31 whenever its last reading lay on one side of 10.0 MHz, also after its eight runs ended short of that end, so the drift and line decks would read a code that was never measured.
     - No wrong figure, because the post script also failed the walk, but readings at a code the walk never placed.
     - The walk keeps a code only where two adjacent readings bracket 10.0 MHz or an end is measured, and otherwise leaves the pick at -1, after which the decks read nothing.
     - Test line_bench-7.5 (a stub with g = 8 walks from code 16 to 9 and reads no block).
   * - X23
     - The post script held the deck's pick against the one its six printed digits give, so a valid walk whose two codes tie within that rounding failed.
     - A false fail of supply_current, drift or line at a near-tie.
     - The deck's pick stands where the printed pair ties within 1e-5 of 10.0 MHz, as the trim mode already allows for its pairs.
     - Test ring_post-7.15.
   * - X24
     - Line sensitivity is 2.70 %/V at slow_cold, inside the ±3 %/V limit and above the architecture's 1.5 %/V target, as the sizing study found (2.6 %/V there).
     - Margin on line_sensitivity (0.30 %/V).
     - None yet. A cascode on both copies with an ideal bias moved the line figures to -2.67, -1.51 and -3.43 %/V (tt, slow_cold, fast_hot), made the drift two to five times larger and lowered the frequency at a fixed code by about 10 %, so f(31) at slow_cold fell below 10.0 MHz. It narrowed the spread over the corners from 3.65 %/V to 1.92 %/V, so a cascode with the replicas' density and R1 re-centred by the sizing study is the way to the target. The drawn version stays (*Ring oscillator*, section Cascode on the summing mirrors).
     - Row line_sensitivity at slow_cold, and benches/study_cascode.sh.
   * - X25
     - duty_core is read with VDDC at its low end only where VDD is at its low end (slow_cold), so OUT_CORE at fast_hot with VDDC at 1.08 V, or at 3.0 V with VDDC at 1.32 V, is never run. VDDC is a supply of its own.
     - An OUT_CORE duty outside 45 % to 55 % at a VDDC and VDD pairing no bench runs. The smallest margin read is 1.8 points (46.81 %).
     - None yet. The row follows the issue's pairing. A VDDC of its own at 1.08 V and 1.32 V in the drift deck, or a parameter swept with ``at``, would cover it at the price of more runs.
     - Row duty_core at the three corners.
   * - X26
     - The merged startup deck skips an end's start where the pick is that end, and that branch has not run in ngspice, because the picks were 16, 29 and 4.
     - A false fail at most: a start run twice fails the post script as repeated.
     - None yet. The post script's side is covered by hand-made logs.
     - Test startup_post-2.8.
   * - X27
     - Drift is read at -40, 27 and 125 °C only, so a curve that bows between them could peak unseen.
     - Small against the margin (at most 1.46 % read against the ±8 % limit).
     - None yet. A reading at 0 °C and 85 °C outside CI, in benches/study_sweeps.sp, would show the bow.
     - None.
   * - X28
     - The bias cell's replica and copy mismatch spreads IS beyond the trim window's margin and stretch row mc_spread.
     - Misses mc_spread; some dies miss the window.
     - None yet.
     - None; the Monte Carlo bench is not built.
