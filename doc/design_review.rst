Design review
=============

The plan was reviewed before any circuit was drawn, by reading it against the specification and working concrete cases by hand. A second reading of the plan added cases S1 to S6, a review of the first whole-channel cut, run at tt with the integrator, clock and bias nodes saved, added cases V1 to V4 and W1 to W3, and a review of the corners landing added cases X1 to X7. The table keeps each fault that held, the fix that the design carries, and the run that covers it. A covering run that does not exist yet is named as not built.

.. list-table::
   :header-rows: 1
   :widths: 5 35 12 28 20

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The output chopper sat between the input pair and its mirror load, so load mismatch was demodulated once and stayed in the mean of both chop phases (0.35 mV input-referred sigma for a 20 um2 load).
     - blocks amp_offset
     - The output chopper swaps which load device is diode-connected, so pair and load both sit between the choppers.
     - amp_offset, 20 mismatch samples at every corner.
   * - R2
     - In the inverted half, k = n + bs moves the integrator the same way for either decision, so the loop runs open (X = 14.126 reads 14.06 or 14.56).
     - blocks conversion_typical
     - k = n + (bs XOR inv) and count is the sum of (bs XOR inv).
     - conversion at tt; the Icarus sequencer test feeds X = 14.126 through both halves.
   * - R3
     - Ci floating, the end of mv and the sequencer outputs changed on one edge, so a switch reached first could dump up to 32 C dVBE on floating plates.
     - blocks conversion_typical by a race
     - clock_phases derives az, the end of mv, clk_s and the reset window each from the one before. The sequencer runs on clk_s.
     - clock_order at every corner; conversion.
   * - R4
     - An independent 10% area mismatch on each npn13G2 gives 3.6 mV of dVBE error between two devices, more than one unit of X.
     - fails on every mismatched die
     - dVBE is taken from one device stepped between I and 5I, and DEM rotates the single source over the six.
     - make mismatch-conversion (two mismatched dies at ss_hot), built but without a result yet, since the conversion bench ends before a repeated fine run; make mismatch (the coarse search over mismatch samples) shows X of the core moving with the sample.
   * - R5
     - CDS removes the amplifier offset from the charge but not from the comparator input. At the hot corners X is 2.6 mV from the k = 8 threshold.
     - blocks coarse_code at the hot corners
     - The comparator reference is the output held at the end of az. A wrong code is repaired from the final count (S3).
     - coarse at every corner; Icarus sequencer test with comparator offset; make mismatch, where 4 of 20 samples at ff_hot and 3 of 20 at ss_hot read a wrong code, mostly from the comparator's own offset (up to 6.4 mV), which only the fine restart can repair.
   * - R6
     - An lv ground switch off at VGS = 0 on the 1x node leaks 0.25 to 15 nA at 125 C.
     - blocks model_agreement at the hot corners
     - Every off switch on vq, vpark, lv, the summing node and Ci sees a negative VGS. The lv ground switch is thick-oxide and the switch from vq to lv is a PMOS alone. The wells of the array's PMOS switches sit on vpark, since a p+ edge in a well at vdd leaks into vq whatever its gate (W2).
     - leakage at every corner (vq_leakage_i and vq_leakage_5i rows) and coarse at every corner.
   * - R7
     - Inverting the polarity at cycle 32 with the integrator state kept doubles the quantization step (0.031 of X).
     - blocks conversion_typical near integer X
     - Ci is reversed at the polarity change (swap_ci), which restores the 1/64 bound.
     - conversion at tt; Icarus sequencer test.
   * - R8
     - At ss_cold a 1.5 uA amplifier with 2 pF on vp reaches only 50 degrees, or 90 uV after 2 us.
     - blocks loop_phase_margin or amp_settling at ss_cold
     - About 3 uA at typical with most of it in the second stage, a zero-nulling resistor, vp loaded by the unit sources only. The amplifier is biased from an rhigh resistor of its own, because a branch of the loop carried the chop step of the loop current into its second stage.
     - loop_ac and chop_settle at ss_cold.
   * - R9
     - Beta is 245 at ss_hot, and the untrimmed base-current error is 0.084 C.
     - degrades margin of base_current
     - The bench judges the error after the 30 C trim at every corner and prints the untrimmed figure beside it.
     - base_current at every corner.
   * - R10
     - With the chopper running during power-up, a systematic offset keeps the loop current outside the 1% band at ss_cold.
     - blocks loop_startup at ss_cold
     - The startup bench ramps the supply with chop held still, as the sequencer in reset does.
     - startup at every corner.
   * - R11
     - kT/C noise in the model against noiseless transistor transients passes or fails model_agreement by seed.
     - degrades margin of model_agreement
     - The agreement run has the model's noise off and the same chop and DEM sequence.
     - Not built: model_agreement.
   * - R12
     - The whole-channel run was estimated at 11 to 30 minutes a corner.
     - risk to CI time
     - A 10-cycle pilot measures the cost first, and the README records it.
     - Pilot figure in the README.
   * - S1
     - A restart after 16 equal fine decisions trips on a correct code near an integer (X = 8.95 reads 9.00).
     - blocks conversion accuracy near integer X
     - The restart test looks at the complete run. Only a final count of 0, 1, 63 or 64 moves n by one and repeats the run once, and the result with the less extreme count is kept.
     - Icarus sequencer test at X = 8.95.
   * - S2
     - Trimming alpha cannot cancel a PTAT spread of VBE (1.6 C at 125 C for a fast resistor).
     - blocks model_accuracy
     - The model will keep alpha fixed and trim an additive constant of X, which cancels a PTAT error at every temperature.
     - Not built: model_accuracy.
   * - S3
     - A comparator offset gives n = 8 for X = 7.95, and the 16-decision restart never trips (reads 8.016).
     - blocks conversion accuracy at the hot corners
     - The final-count test of S1 catches the count of 1 and repeats the run with n = 7.
     - Icarus sequencer test with comparator offset at X = 7.95.
   * - S4
     - Routing between bias_amp, bias_core and current_sources can add 80 fF at the top of R and cost about 12 degrees, while every row judges the schematic.
     - blocks loop_phase_margin after layout
     - The core will be drawn and extracted as one cell, and amp_offset, chop_settle, loop_ac and startup will load that extracted netlist at every corner.
     - Not built: the core layout.
   * - S5
     - rst_int is still high for the first 0.5 us of the next az, so the first cycle of a coarse step is erased.
     - blocks coarse_code with amplifier offset
     - Ci is shorted only while rst_int and rst_win are both high. rst_win opens 0.3 us after clk_s, when rst_int has its new value, and closes 0.2 us after int, when int already holds the plate on the output, so it is low when the next az begins.
     - clock_order at every corner; coarse.
   * - S6
     - swap_ci read as a pulse by the sequencer and as a level by int_switch inverts the stored state twice.
     - degrades conversion accuracy (up to 0.03 of X)
     - swap_ci is a level that gives the orientation of Ci. It changes once with inv and holds for the 32 inverted cycles.
     - Icarus sequencer test; conversion at tt.
   * - V1
     - The starved stages of clock_phases kicked the nbias line that vcm_ref and int_ota shared, so vcm rose 3.8 mV after each clock fall and az ended 1.0 us later with the summing node 1.5 to 2 mV from its value at strobe. That difference reached the output about 17-fold, the first cycle after each Ci reset landed about 1.5 units of X low, and n read 13 for X = 14.13 at tt.
     - blocks coarse_code and conversion_typical
     - Bias leaves the loop as currents, one branch into a diode of its own for int_ota, vcm_ref and clock_phases, and the amplifier has a bias resistor of its own (R8). clock_phases follows the plan's event order: strobe first at the clock rise, the end of az first at the clock fall, and the output-side plate of Ci on the output from the reset window until int.
     - coarse at every corner (coarse_code and the charge rows of each cycle); clock_order at every corner.
   * - V2
     - Both plates of Ci floated in az, each opening of their switches dropped them 35 to 40 mV in common mode, and plate a rejoined the summing node through its parasitic, so the first cycle after a reset differed from the later ones.
     - blocks coarse_code
     - The summing-side plate of Ci stays on the summing node and leaves it only at the swap of the conversion. Only the output-side plate switches.
     - integrator_step at every corner (switch charge rows); coarse at every corner (charge rows).
   * - V3
     - After a supply disturbance the bias loop stayed off at tt, because the start-up detector kept its charge on its MIM capacitor when the loop current stopped.
     - blocks the sensor after a brown-out
     - The start-up circuit compares one unit of loop current with a sink that needs no loop, so zero current always reads as off. The startup bench dips the supply to 0.3 V, browns it out to 0.7 V and ramps it slowly from zero, and the first circuit stays off after the brown-out on that bench.
     - startup at every corner (loop_restart and startup_error rows).
   * - V4
     - The whole channel took 1,280 timepoints a clock period, about 100 for each of twelve switching events, so a conversion took 48 minutes at tt.
     - risk to CI time
     - int_switch switches three gates an edge instead of four. The kit's npn13G2 stops the whole-channel transient unless the step stays at or below 30 ns with reltol = 1e-5 (failure note 'Solver lost to NaN at edges that set no breakpoint'), and that limit alone costs 667 timepoints a period, so the cost is not met.
     - coarse at every corner (simulation_cost row).
   * - W1
     - The charge that the output-side plate's switch leaves on the floating plate lands on Ci, 1.7 mV at the output with the first cut's switches, and no inversion cancels it within a coarse step.
     - can block coarse_code at the hot corners
     - The output-side switch is an NMOS with a half-size dummy that closes one inverter after it opens, and the az and hold switches have the same. A Ci reset keeps the plate on the output through az. No PMOS touches a plate, because its drain puts 13 pA into the plate at ff_hot.
     - integrator_step at every corner (switch charge rows); coarse at every corner (charge rows).
   * - W2
     - A leak into vq in the I state costs 0.028 of X per nA at ff_hot, and the lv ground switch is off exactly then, so the 1 nA budget holds only in the 5I state.
     - degrades the accuracy margin
     - Below 0.2 nA in the I state at ff_hot, with the model carrying what remains. The array's switch wells sit on vpark and the lv ground switch is a 0.3 x 1 um thick-oxide device, which brought the I-state leak from 0.77 to 0.090 nA at ff_hot.
     - leakage by state at every corner (vq_leakage_i, at most 0.2 nA, and vq_leakage_5i, at most 1 nA).
   * - W3
     - 600 timepoints a period still give 22.5 minutes a conversion, and CI runs five transistor conversions.
     - risk to the CI limit
     - At most 500 timepoints a period, with the conversions run concurrently.
     - coarse at every corner (simulation_cost row).
   * - X1
     - The comparator's input pair of 2 x 0.13 um has about 10.8 mV of offset sigma against a fine step of 16.2 mV at ss_cold. With more than one step of offset the first cycles of a fine run decide against a wrong n and a saturated run ends at 2 or 62, which the repeat test missed (X = 21.30 with +1.35 steps read n = 20, count = 62, 0.33 of X off).
     - blocks accuracy on mismatched dies
     - The comparator stores its offset at the outputs of cascaded low-gain stages while both inputs sit on the same level in az. Ci is reset at the start of each fine half, so the offset cancels between the halves, and a half whose decision has not changed after eight cycles travels with k = n - 1 or n + 2 until it does.
     - comparator (comparator_offset, 20 samples at every corner); make test-rtl, which sweeps X over five integers with offsets of -2 to +2 fine steps in normal and tracking mode and prints worst_error_x.
   * - X2
     - X of the core lies within 0.02 of 8 at ss_hot and ff_hot, so coarse_code passes n = 7 and n = 8 there and never judges the k = 8 decision, and no conversion outside tt had given a figure.
     - the channel unproven near threshold at two corners
     - A row on the coarse decisions whose bs disagrees with the sign of a comparator input above 0.3 mV. The conversion bench stops on a delayed copy of done, with room for a repeated fine run.
     - coarse at every corner (decisions_against_input); make corners at ss_hot and ff_hot (recorded in the README, the run at ss_cold has no figure).
   * - X3
     - bipolar_core's steering and DEM switches are lv PMOS devices on Q's path with their wells on vdd, and the leakage bench held only the array and lv. With bipolar_core in the bench the I-state leak read 0.51 nA at ff_hot against 0.2 nA.
     - degrades the accuracy margin
     - The sixteen switch wells of bipolar_core sit on vpark. The leakage bench holds bipolar_core with the array and lv and takes Q's own current off the ammeter.
     - leakage at every corner (vq_leakage_i, vq_leakage_5i).
   * - X4
     - A coarse step sees two of the six DEM states, so unit-source mismatch moves a coarse decision by about 0.05 of X at X = 8 and 0.1 at X = 21 (one sigma).
     - more one-off coarse codes on mismatched dies
     - The repeat of the fine run repairs such a code. The coarse bench prints X of each period's DEM state.
     - coarse (x_state of each period); make mismatch, four samples at each of its corners (recorded in the README); make mismatch-conversion (not run on this revision).
   * - X5
     - supply_sensitivity and loop_ac never checked that each run finished, and a failed meas keeps the value of the run before.
     - a locked row can pass on a failed run
     - Each run's last point is checked, each value is cleared before its meas, and a stopped run or failed measure ends the deck with an error.
     - supply_sensitivity and loop_ac at every corner.
   * - X6
     - The solver stops that name the core's npn13G2 begin in the kit's PSP103, whose junction term takes the square root of a negative number once Newton has thrown a node to millions of volts at a self-timed edge.
     - blocks the cost of every whole-channel run
     - Traced to int_switch's gate stacks, whose nodes had only junction capacitance, and to the gate logic of bipolar_core and lv_switch. Those nodes carry 1 fF wire loads. Three relaxations of the step control were recorded, and none ran at every corner, so the step control stays.
     - failure note 'Solver lost to NaN at edges that set no breakpoint'; coarse at every corner (simulation_cost row, still missed).
   * - X7
     - model_agreement needs 64 fine cycles on transistors at each corner, 66 to 110 minutes a corner at the landed cost, and a full conversion at the hot corners repeats its fine run.
     - blocks model_agreement in CI
     - A tracking mode runs the fine conversion from n_start with no coarse search and no repeat, and raises edge when the count ends at either end.
     - make tracking at the four corners (recorded in the README with its CPU time).
