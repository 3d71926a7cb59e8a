Design review
=============

The plan was reviewed before design started, by reviewers who had no part in it and who worked concrete
cases through the requirements and the plan. A second reading of the plan later added case S1, and a
review of the plan for the drawn integrator, the model and the logic flow added cases V1 to V5. The
reviews of the first cut asked for the repairs T1 to T6, and drawing the integrator met cases D1 to D4.
The review of the specification's landing asked for the repairs U1 to U6, and the review of the plan
beyond the specification found cases W1 to W6, of which W2 to W5 belong to the reference read and are
below; W1 (the test diode) and W6 (the drawn comparator and DAC) will join the table with their parts.
The review of the plan for the test diode, the CI budget and the 32 x 32 array found cases X1 to X5;
X5 belongs to the 32 x 32 array and will join with it. Building the reference read met case E1, and the
two tries at the test diode cases E2 to E4. Each entry gives the failing case, its severity, the fix or
the reason for none, and the test or run that covers it. Every entry is covered by a run in CI except
the noise estimate of R10, the sink's settling in E1 and the diode figures of E2 and X1, whose benches
no row judges, and X3, whose configuration is not built.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The kit's MIM is C = Ca (w + dw)(l + dw). Small 1.1 um units move by +29% and -24% at the cap
       corners, so at ff code 15 of an all-unit array reaches only 53 fF and the trim search runs out.
     - serious
     - Fixed 48 fF from a few large plates, each bit from the largest plates a common centroid allows,
       sized from the kit's expression at all three corners. Production trim records the residual gain
       of its final code, and the test software applies it.
     - trim bench at tt (code, residual and the 50 mV read); trim-range bench at every corner (rows
       trim_range_high, trim_range_low).
   * - R2
     - The typical-code row rests on the same spread, about -14% at ss and +17% at ff with large plates.
     - serious
     - None possible within the kit's MIM spread. The row stays at 12%, is attempted with the large-plate
       array, and is reported out of reach with its best figure after three recorded attempts.
     - read_250mV_typical_code at ss and ff, with three recorded attempts in doc/attempts/.
   * - R3
     - ngspice's default gmin of 1e-12 S puts 0.65 pA across every junction at 0.65 V, about 11 pA on BUS.
     - serious
     - gmin is 1e-15 in the configuration's [spice] options.
     - leakage bench at tt: 0.021 pA into BUS with every switch off, against 10.4 pA at the default gmin
       (row leakage_floor).
   * - R4
     - The sequencer aborted only during integration and never sampled TRIM and TIMEOUT, so condition 4
       could repeat and time out in place of condition 1, and an equality compare let a lowered timeout
       run to 65535.
     - serious
     - Every pin is latched, a change from latching to DONE restarts the measurement, the timeout compare
       is count >= limit, COND reports the latched condition, and the test software rejects a wrong tag.
     - whole bench (judges only the DONE after each change, with its COND and REFERENCE tags); logic
       bench changing each pin, REF included, in each phase (row logic_bench) and its fault
       timeout_left_out_of_restart; tcltest records-wrong-cond.
   * - R5
     - The bench diode with EG 1.11 eV scales IS with temperature, so a 5 pA detector carries 7 pA at
       70 C and floating pixels sit at the wrong level.
     - serious
     - Bench detectors have IS 10 fA, XTI 0 and EG 0. Read errors are taken against the current that the
       array delivers to BUS, summed from the selected detector and every leakage path of the array.
       The column switches' own drain currents can't be averaged in a transient (design notes).
     - whole and column benches at every corner; agree bench at every corner (row model_agreement).
   * - R6
     - The selected pixel floats at a level set by its own current in condition 2, so its row switch
       leaks about a tenth of its neighbours' and 0.84 L_r stays in I_D.
     - serious
     - Long-channel row switches with negative V_GS keep the 15 off row switches of a column under 2 pA at
       ff, 70 C. The model takes L_r from the pixel and column voltages, and the floating pixel's level
       from its own current.
     - the array block deck (benches/block_array.sp) in the cancel bench at ff, and row model_id_hot
       with 100 pA neighbours around 5 pA detectors; fault row_switches_low_threshold.
   * - R7
     - Clamped conditions 1 and 3 carry only femtoamps below about 60 C and time out, flagging every I_D.
     - minor
     - The test software keeps a flag for each condition and the error bound that the timed-out
       conditions allow.
     - tcltest timeout-one, timeout-two, timeout-three and records-bound.
   * - R8
     - VCLAMP shared the OTA (+) tap, and a neighbour shorted to DETCOM moved the row's bias by 175 mV.
     - minor
     - VCLAMP has its own mux from the step tap, the clamp path is over 1 MOhm, and 2 kOhm segments keep
       each tap's source under 10 kOhm.
     - column bench, neighbour on the selected row shorted to DETCOM (row neighbour_short).
   * - R9
     - A plain binary search can end one LSB from the target.
     - minor
     - The search tries both bracketing codes and keeps the nearer, and the residual gain removes the rest.
       The codes that the next two steps could read are simulated in parallel, which leaves the result
       of the sequential search unchanged.
     - trim bench at tt.
   * - R10
     - OTA noise times 1 + C_BUS/Cf and a low finite gain would eat the 50 mV budget.
     - minor
     - DC gain of 66 dB or more, input pair no larger than the offset needs.
     - stability bench at every corner (row integrator_dc_gain); the noise bench, run outside CI by
       `signoff sim` at each corner, gives the datasheet's estimate, 0.85% of a 100 pA read at ff.
   * - R11
     - A 5 x 5 common centroid with one dummy is impossible, and the series LSB's middle node had no DC path.
     - minor
     - The centroid pattern is the layout's choice. The LSB's middle node is reset with BUS.
     - the integrator's operating point in every bench; its LVS in signoff/integrator.toml and the
       extracted loop bench (row pm_reset_drawn).
   * - R12
     - 60 column runs of 1 ms each would outweigh the whole-circuit runs.
     - minor
     - Operating points per step and a 10 us integration at step 5, on the analog core with static gate
       levels.
     - column bench: one run took 6.9 s of CPU at tt; CI logs each run.
   * - S1
     - The stability bench fixed Cf but not the array state. Conditions 1 and 3 leave about 0.3 pF on BUS,
       which raises the reset crossover while the OTA's inner poles stay put.
     - serious
     - Both loop-gain analyses run in condition 1 and in condition 4, and each row takes the smaller
       margin. Condition 3 leaves the same bus as condition 1.
     - stability bench: 67.1 deg in reset and 82.4 deg while integrating, worst of the three corners.
   * - T1
     - Production trim took its residual gain from the simulated current into BUS, which no tester can
       measure.
     - serious
     - The residual gain is the applied 100 pA over the trimmed read. The 50 mV read is still judged
       against the current that the array delivers to BUS.
     - trim bench at tt.
   * - T2
     - The stability and integrator-ramp benches fed the OTA's bias from an ideal 1 uA source, an ideal
       source between two blocks of the IP.
     - minor
     - Both benches bias the integrator through the bias_mirror cell from the bench's IREF.
     - stability and integrator_ramp benches at every corner.
   * - T3
     - A column-line deviation of 0.23 mV against 8 mV was taken for a missing unit prefix, and
       columns_driven read "not measured".
     - minor
     - Every bench whose figures can honestly sit far below their limit lists them in as_printed.
     - whole, column, leakage and trim benches.
   * - T4
     - The trim search read the whole circuit for every code and took 24 minutes of a 32-minute CI run.
     - serious
     - The search runs on the real-number model, whose parameters come from the bench's own block decks,
       and tries both bracketing codes. Two whole-circuit reads at the chosen code then run together:
       100 pA at 250 mV gives the residual gain and 100 pA at 50 mV is read with it, so the model's own
       error never enters the trimmed read. Until the model existed the search read a short read-chain
       deck, which has left the project.
     - trim bench at tt.
   * - T5
     - The test software added the bound of every timed-out condition to one error bound with the size
       of its weight, so conditions 1 and 3 timed out at 32768 cycles gave 1.01 pA. Their weights have
       opposite signs, and each condition lies between zero and its bound.
     - medium
     - dark_current returns the signed interval (error_low, error_high) and error_bound as its larger
       side: at code 5, -0.52 pA to +0.48 pA with conditions 1 and 3 timed out, and -1.03 pA to +0.48 pA
       with condition 2 as well.
     - tcltest cases timeout-two, timeout-three, interval-order-a and -b (unequal bounds in both
       orders), interval-condition2, interval-records-two and -three.
   * - T6
     - dark_current took a current of Inf and returned -Inf, and stopped with Tcl's own message on NaN,
       because Tcl's number test passes both.
     - medium
     - Every current, bound, coefficient and residual gain must be a finite decimal number in its range,
       or the call fails with the software's own error.
     - tcltest cases current-*, bound-*, coefficient-* and residual-*.
   * - V1
     - A planted logic fault that writes the timeout compare as equality cannot be caught, because the
       counter starts at zero and passes every value, so equality fires on the same edge as count >=
       limit at every code.
     - serious
     - The logic fault leaves TIMEOUT out of the pin compare that restarts a measurement. The logic
       bench checks that COUNT equals each limit exactly with TIMED_OUT set, and that a change of any
       pin in any phase withdraws the result of the old pins.
     - logic bench (row logic_bench); fault timeout_left_out_of_restart, which the bench counts as 540
       failed checks.
   * - V2
     - A circuit fault that makes the row switches leakier cannot be seen by the agree bench, because
       the model takes its leakage from block decks on the same patched netlist.
     - serious
     - The circuit fault is aimed at model_id_hot, whose reference is the detector current set in the
       model, and the cancel bench trims on the four-condition I_D, so the hot leakage never folds into
       the gain. The row switches placed from the reset switch (nfet_01v8_lvt, W 1.0 um, L 0.15 um) leak
       1.32 pA each at the 100 pA level at ff and move the I_D ratio from 0.16 to 1.13. The same device at
       the drawn W 0.42 um and L 0.5 um leaks 0.11 pA and moves it only to 0.21, which the cancellation
       absorbs, so that slip is no fault here.
     - fault row_switches_low_threshold on the cancel bench at ff.
   * - V3
     - Swapping two low trim bits changes none of the codes that the rows read, so a miswired array
       would pass.
     - medium
     - The trim-range bench prints Cf at codes 0, 1, 2, 4, 8 and 15, and a project row holds each bit at
       its binary weight of the LSB within 10%.
     - row trim_bit_weights at every corner; fault trim_bits_swapped.
   * - V4
     - A configuration of kind analog for the drawn integrator needs locked limits of its own name.
     - serious
     - signoff/integrator.toml includes the locked integrator limits (row pm_reset_drawn) and `make
       check` runs every configuration in signoff/.
     - signoff/integrator.toml in CI.
   * - V5
     - A separate port for the OTA's inverting input breaks every deck that uses the old port list.
     - medium
     - netlist/integrator_bus.spice ties the port to BUS for every deck but the two loop benches, which
       break the loop between the drawn cell's two ports.
     - every bench on the extracted integrator.
   * - D1
     - The extracted array is about 5% larger than its schematic, because Magic adds about 4.3% of every
       plate from the capm edge to the bottom plate, and code 0 at ss came within 2% of the trim target.
     - serious
     - The fixed plate was shrunk to 4.735 um so the drawn cell gave 50.0 fF at code 0 at tt, and the
       datasheet's LSB is the extracted 2.0 fF. With the dummy-compensated reset the plate is 4.755 um
       (50.6 fF), which centres the untrimmed reads as far as the 67 fF row at code 8 allows.
     - trim-range bench on the extraction at every corner.
   * - D2
     - The bit-0 series node carries about 1.4 fF of wiring, so bit 0 is 6% to 9% light against the
       other bits.
     - minor
     - None. It is within the 10% of the bit-weight row, and a larger bit-0 unit would break the
       common centroid of equal plates.
     - row trim_bit_weights.
   * - D3
     - Magic's cap_mim_m3_1 generator stops at 2 um plates, while the unit plate is 1.21 um (rule capm.1
       allows 1 um).
     - minor
     - The unit plates are painted by the layout script, and LVS compares every plate's W and L.
     - LVS of signoff/integrator.toml.
   * - D4
     - A bias mirror listed as a cell of the drawn integrator's configuration has no layout, so the loop
       row was judged "no layout yet".
     - minor
     - The mirror's schematic comes in as a [spice] include of that configuration, and only the
       integrator is its cell.
     - row pm_reset_drawn.
   * - U1
     - The test software took a count above 32768 without the timeout flag as a current (40000 gave
       0.495 pA), although no such count can leave the macro.
     - medium
     - A count above the longest timeout is a garbled record and fails with the software's own error.
     - tcltest above-timeout-*, above-timeout-record-* and above-timeout-flagged-*.
   * - U2
     - A count with a leading zero read as decimal or failed by its digits, because Tcl reads 0180 as
       bad octal.
     - medium
     - Every string of decimal digits is read as decimal, in counts, trim codes and currents alike.
     - tcltest leading-*, leading-zero-record, leading-zero-timeout, zero-count, trim-leading-zero and
       current-leading-zero*.
   * - U3
     - With no timed-out condition dark_current returned error_bound -0.0.
     - minor
     - The bound is a plain 0.
     - tcltest interval-plain-zero and interval-plain-zero-records.
   * - U4
     - This table said that every entry was covered by a run in CI while R4, R5, R6 and R10 still read
       "open".
     - minor
     - Each "Covered by" cell names what runs now, and the opening says which entries no CI run covers.
     - this table.
   * - U5
     - The datasheet said that the test software drops the first DONE after a pin change, which doubled
       a measurement to 198 ms, while the logic bench shows that DONE belongs to the new pins.
     - minor
     - The datasheet gives the procedure that the logic supports: set the next pins on DONE and take the
       next DONE, checking COND and REFERENCE, about 99 ms a detector and step at tt.
     - logic bench (row logic_bench), which changes every pin in every phase.
   * - U6
     - The cells' schematics were typed out by a schematic writer and did not say they were generated.
     - medium
     - Each leaf cell is one xschem schematic, saved from xschem, with notes beside the devices giving
       the reasons for their sizes; the writer and its scripts left cells/ and the Makefile. The netlists
       written from the saved schematics were compared with those from before and are identical.
     - `make netlist` in CI writes every cell's netlist from its schematic for every bench.
   * - W2
     - The CPU plan left out the reference read's 200 us in every whole run.
     - serious
     - Only the whole bench reads the reference; agree, trim, cancel and lowlight read none.
     - CI time in the README: 23.0 minutes in the CI run of 1d87b53.
   * - W3
     - The sink hangs on a bias mirror with its own 5% budget, and its junctions on BUS were in no budget.
     - medium
     - The 3% is split as mirror branch 1%, divider 1.5% and sink junctions 0.5% at 70 C. The mirror
       branch and every divider ratio are counts of equal units. The three output stacks put 0.7% of junction
       current on the sink node at ff, over the plan's 0.5%, and the row, which includes it, holds.
     - reference bench, row ref_current at tt, ss and ff, worst of 20 samples: -2.27% at ss (2.18% at tt, -2.00% at ff).
   * - W4
     - A row holding the steered-away sink's current into BUS within 0.05 pA cannot pass, because the
       steering switch's BUS-side junction alone leaks about 71 fA at 70 C.
     - medium
     - The row judges the channel only, as the BUS current with the sink on VCLAMP less that with the sink
       node at the BUS level. The junction is in the leakage bench's floor.
     - row ref_off_leakage at ff: 1.6e-7 pA; fault sink_switch_gates_shared; row leakage_floor.
   * - W5
     - Condition 1 at the 64-cycle code always times out, so the referenced read keeps n L_c, about 1.1%
       of I_ref at ff, and a 64-cycle bound says nothing about I1.
     - medium
     - The budget carries it at ff. The test software refuses a condition 1 timed out below 32768 cycles,
       and at 32768 cycles enters it as zero with its bound widening the interval.
     - row read_250mV_typical_code at ff through the reference read; tcltest
       referenced-condition1-short-*, referenced-condition1-longest and -longest-bound.
   * - E1
     - The sink takes about 2.2 ms to settle within 1% after power-up, and the first whole run read its
       reference from a sink whose drain had sat at 0 V, 51% off.
     - serious
     - The sink runs into VCLAMP whenever it is not on BUS, from reset. The datasheet asks for 3 ms after
       power-up and 0.6 ms after a step change before a reference read. The whole bench starts VCLAMP
       at the step's level, as earlier reads at the step leave it, in place of the operating point's
       undriven VCLAMP.
     - whole bench at every corner; sink_settle deck outside CI (design notes).
   * - E2
     - The kit's smallest P+/N-well diode (0.45 x 0.45 um) leaks 0.30 pA into its pixel at ff and 70 C
       against the test diode's 0.1 pA, and its card's sub-ohm series resistance leaves a floating pixel
       with the diode on it unsolvable in ngspice.
     - serious
     - The low-Vt variant (55 fA at ff) is the planned device. Its series resistance is E3, and the test
       diode and TESTK are still not in the macro.
     - test_diode deck outside CI at tt, ss and ff (design notes).
   * - X1
     - TESTK taken from the plain diode's forward drop leaves the low-Vt diode, with 0.18 of the plain
       sidewall current, at about 180 pA, and every test read times out at 64 cycles.
     - serious
     - The test_diode deck measures the low-Vt diode's drop at 1 nA: 0.550 V at tt, 0.644 V at ss and
       0.396 V at ff, 55 mV to 69 mV above the plain diode's, so TESTK for step 7 sits at 0.200 V,
       0.106 V and 0.354 V.
     - test_diode deck outside CI at tt, ss and ff; the test-read bench that takes TESTK from it waits
       with the diode (signoff/pending, row test_diode).
   * - X2
     - No one TESTK serves every die and temperature, because the drop at 1 nA moves by about 250 mV
       over the corners while one pixel, two and none stand apart by about 60 mV.
     - serious
     - The tester sets TESTK on each die by a short search at one address, and the test software judges
       every address against the array's median count: one pixel at 0.7 to 1.4, two at 0.35 to 0.7,
       none when timed out, out of range otherwise.
     - tcltest judge-* (each verdict at and beside its edges, the median in both orders of unequal
       counts, and each refused record); the bench rows test_read_count and test_read_ratio wait with
       the diode.
   * - X3
     - The 32 x 32 lock holds whole-circuit rows at tt with no whole-circuit run planned in CI.
     - serious
     - A short 32 x 32 whole run in CI, started first, and the full referenced read as a make target.
     - not built: signoff/pending, row array_32x32.
   * - X4
     - The Makefile ran the configurations one after another, so every new configuration waited for the
       macro's whole-circuit runs.
     - serious
     - One make target for each configuration, run side by side by `make -j` after the tests, the
       macro's first; the agree bench's three whole-circuit runs folded into the whole bench.
     - CI time and longest bench in the README: 30.7 minutes in the CI run of 848c9d6, the whole bench
       at ss the longest at 28.1 minutes against its time-out of 70.
   * - E3
     - The kit's combined model library, which the sign-off loads, gives the pd2nw_05v5_lvt card rs =
       600e-12 Ohm over the area in um2, 3 nOhm at 0.2025 um2. No floating pixel carrying the diode
       solves: the leakage floor read -2,474.5 pA at tt and the whole-circuit test read stopped at
       pixel 0. The kit's libs.tech/ngspice card has rs = 600 Ohm over the area, 2.96 kOhm, and the same
       pixel solves there.
     - serious
     - None in the design. The diodes and TESTK stay out of the macro, the failing case is kept as a
       deck, and a check on the kit's ngspice library stands in. Neither a project copy of the card nor
       a second model library in the sign-off is made without review.
     - test_diode_pixel deck (`signoff sim`, outside CI); tests/test_diode_pixel.test in CI;
       signoff/pending, row test_diode.
   * - E4
     - The leakage floor row had only a maximum, so the unsolved pixels' -2,474.5 pA read as met. A test
       diode with anode and cathode swapped leaves that floor unchanged, because every column is clamped
       in its deck.
     - medium
     - The row now has a minimum of -0.05 pA. The fault for a swapped test diode goes on the column
       bench, which reads 422 mV off at step 1 with it, once the diode is placed.
     - row leakage_floor at tt.
