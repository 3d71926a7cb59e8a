Design review
=============

The plan was reviewed before design started, by reviewers who had no part in it and who worked concrete
cases through the requirements and the plan. A second reading of the plan later added case S1. Each entry
gives the failing case, its severity, the fix or the reason for none, and the test or run that covers it.
Where the run is not built yet, the entry says "open" and the item stands in signoff/pending.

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
     - trim bench at tt (code, residual and the 50 mV read); the trim-range run at ss and ff is open
       with the model.
   * - R2
     - The typical-code row rests on the same spread, about -14% at ss and +17% at ff with large plates.
     - serious
     - None possible within the kit's MIM spread. The row stays at 12%, is attempted with the large-plate
       array, and is reported out of reach with its best figure after three recorded attempts.
     - read_250mV_typical_code at ss and ff; the three attempts are open.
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
     - whole bench (judges only the DONE after the change, with its COND); tcltest records-wrong-cond;
       the logic bench that changes each pin in each phase is open.
   * - R5
     - The bench diode with EG 1.11 eV scales IS with temperature, so a 5 pA detector carries 7 pA at
       70 C and floating pixels sit at the wrong level.
     - serious
     - Bench detectors have IS 10 fA, XTI 0 and EG 0. Read errors are taken against the current that the
       array delivers to BUS, summed from the selected detector and every leakage path of the array.
       The column switches' own drain currents can't be averaged in a transient (design notes).
     - whole and column benches at every corner; the agree bench is open.
   * - R6
     - The selected pixel floats at a level set by its own current in condition 2, so its row switch
       leaks about a tenth of its neighbours' and 0.84 L_r stays in I_D.
     - serious
     - Long-channel row switches with negative V_GS keep the 15 off row switches of a column under 2 pA at
       ff, 70 C. The model will take L_r from the pixel and column voltages.
     - open: the model's leakage deck and model_id_hot.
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
     - stability bench prints dc_gain_db; the datasheet's .noise estimate is open.
   * - R11
     - A 5 x 5 common centroid with one dummy is impossible, and the series LSB's middle node had no DC path.
     - minor
     - The centroid pattern is the layout's choice. The LSB's middle node is reset with BUS.
     - the integrator's operating point in every bench; its LVS and extracted stability run are open.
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
