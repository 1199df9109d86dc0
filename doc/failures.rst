Design failures
===============

Each failure met while building the channel, with its cause and the fix. Figures come from schematic runs.

Leakage of the array switches into vq
-------------------------------------

The first capacitor array used 0.3 um PMOS switches. The leakage bench at ff_hot (16 of 31 units selected, vq held at 0.45 V) drew 1.73 nA from vq, against the 1 nA budget. Setting the junction areas to almost zero did not change the figure, which was then put down to gate-induced drain leakage of the off switches, about 27 pA per 0.3 um of width. The switches are now 0.15 um wide, the kit minimum, and the same run gives 0.80 nA. The bench by state later showed that the current does not follow the gate voltage either ('Leakage into vq in the I state'). Their on resistance still charges a unit in well under 1 us.

No operating point for the whole channel
----------------------------------------

The first whole-channel run stopped in its operating point. The self-biased loop has a second solution at zero current, and the co-simulated sequencer and the clock chain add many high-impedance nodes. The whole-channel benches now ramp the supply from 0 to vdd in 10 us, as at power-up, so the operating point is taken with every node at zero and the start-up circuit brings the loop up in the transient.

Self-heating stalls the solver
------------------------------

With the kit's self-heating on, the npn13G2 devices stopped transients with "timestep too small" near zero current and at -40 C (base_current at -40 C aborted at 80 us). Every npn13G2 instance now has selft = 0. At these currents (below 0.5 uW a device) the heating is a few mK.

Whole-channel transient stops at clock edges
--------------------------------------------

The first whole-channel runs stopped with "timestep too small" in the bias-core npn13G2 at a clock edge, at 8 us to 625 us into the run, with the bench supply fed through 1 ohm and no decoupling. The edges of the comparator and the clock chain then move the supply of every block at once. A separate integrator bench stopped the same way at comparator edges with 10 ohm. The whole-channel benches now feed the supply through 0.1 ohm with 10 pF of decoupling, as the on-chip supply of the IP would be.

Redesigned clock chain breaks the bias-loop transient
------------------------------------------------------

clock_phases costs most of the timepoints of the whole channel (about 670 of 1230 a period). A redesign with one MIM ramp per event and no snap-back feedback cut its own share by about 40%, but with it the whole channel stopped within 20 us with "timestep too small" in the bias core device. The first design, a chain of current-starved inverters, was kept. Loosening the step control instead (reltol 3e-4, or xtrtol 7 against the trtol of 1 that the co-simulation forces) gave the same stop, so neither is used.

Coarse code one low
-------------------

The whole channel returns a coarse code one below floor(X) at tt (n = 13 for X = 14.13) and at ff_hot (n = 6 for X = 7.99), and a correct code at ss_hot (n = 7 for X = 8.004, within 0.02 of 8). A pilot with the first integrator cut showed where the charge goes wrong. The output per cycle matched (C/Ci)(X - k) dVBE within a few mV in the second cycle of each step, but the first cycle, after the Ci reset, landed 15 to 29 mV low, about one unit of X. The summing node moves about 1 mV with vcm at each clock edge, because the clock chain kicks nbias and vcm_ref mirrors nbias. Ci connects and disconnects 0.75 us to 1.4 us after the edges, while that disturbance is still settling, and a step of the summing node reaches Ci multiplied by the ratio of the 32 units to Ci, 16 in all. A second suspect was the comparator's reset kick, since strobe fell with the clock just when Ci left reset. strobe now ends when the reset window opens, which did not change the codes. A 1.35 pF decoupling capacitor on vcm alone did not change the code either, so the OTA's own bias, also on nbias, is the next suspect. The fix was bias as currents, with a branch into a diode of its own for the clock chain, int_ota and vcm_ref, and the code is now right at tt (14 for X = 14.13) and ff_hot (7 for X = 7.99).

StrongARM decisions depended on the time step
----------------------------------------------

With a StrongARM comparator, decisions on 0.3 to 1 mV came out wrong or inverted depending on ngspice's step sizes, and its kickback gave -0.5 mV of offset between out and the bare hold capacitor. The comparator is now a double-tail latch with an integrating preamplifier (gain about 20 before the latch fires), equal 55 fF sampling capacitors on both inputs, and equal inverters into the SR latch, which removed a 3 to 5 mV hysteresis. integrator_step resolves +0.3 mV and -0.3 mV residues at every corner.

Leakage of PMOS switches on the summing node
--------------------------------------------

At 125 C a 0.15 um lv PMOS drain leaks about 10 pA. With transmission gates on sum, the integrator drifted 750 uV/us at ff_hot, about 0.3 of a unit of X per coarse step. The switches on sum and hold are now NMOS alone, which the lower common mode of 0.46 to 0.50 V allows, and the drift is 103 uV/us.

Bias amplifier settling at ss_cold
----------------------------------

The loop forces V(a) - V(b) to plus or minus the offset in each chop phase, so the loop current itself steps by about 2 Vos/(VT ln 5), about 8% at -40 C for a 2.6 mV offset. The second-stage sink follows that step through nbias and leaves a tail of about 2.5 us. chop_settle misses at ss_cold (125.9 uV worst of 20 samples, 6 above 50 uV). Compensation, zero resistor, nbias filter and load size trade phase margin against settling without meeting both. This row stays open. The next attempt is a slow bias for the second-stage sink alone, or a larger input pair with a capacitor on b.

Start-up circuit held its state on a capacitor
----------------------------------------------

The first start-up circuit charged a MIM capacitor on its detector node from a copy of the loop current, and a leak path discharged it only while the pull-down was on. After a supply disturbance the loop current stopped, but the detector kept its charge, so nothing pulled vp down when the supply returned. On the startup bench with supply disturbances, the first circuit stayed off at tt after the brown-out to 0.7 V (the detector held 1.1 V and vp sat at the supply), and at ss_cold the transient stopped after the dip. The new circuit compares one unit of loop current with a sink of four thick-oxide devices in series whose gates sit on the supply, so zero loop current always reads as off. Its 37 fF capacitor only slows the detector and is emptied by the sink within 5 us. The pull-down is a 1 x 0.5 um thick-oxide device, because after a brown-out the amplifier's output stage holds vp near the supply with no bias, and the first pull-downs of 0.3 x 10 um and 0.3 x 1 um left vp at 1.19 V and 1.13 V.

Loop latched at ten times its current on a slow ramp
-----------------------------------------------------

With the bias branches moved into the consumers, the startup bench's 100 us ramp from zero left the loop at ss_cold at about ten times its working current (vr = 321 mV, vp = 0.18 V). The bias amplifier's second-stage sink mirrors its branch current, which grows without limit as vp falls, and it outpulled the output pull-up, so vp stayed low. The single bias branch of the first cut had a 500 kOhm resistor in series with its diode for this reason, and it was lost when the diodes moved. The amplifier's branch now has the same resistor in series with its own diode (RL), which caps the branch near 1.5 uA, and the loop restarts after the slow ramp at every corner.

Loop phase margin at ff_hot after the bias branches
---------------------------------------------------

With a bias branch of its own for the amplifier, the loop phase margin fell from 67.7 to 58.9 degrees at tt and from 61.3 to 51.9 degrees at ff_hot, below the 55 degree limit. The loop gain below 300 kHz was unchanged, but the phase at 3 MHz was 16 degrees lower. The cause is the path from vp through the amplifier's branch unit to its second-stage sink, which the first cut filtered with the gate load of every consumer on its shared nbias line. A capacitor on the new diode node or on the filtered gate line moved the margin by only a few degrees either way. The Miller capacitor is now 30 x 30 um (1.35 pF), which gives 71.6, 79.6, 74.5 and 63.2 degrees at tt, ss_cold, ss_hot and ff_hot. The chop settling got worse at the same change: the worst of 20 samples 2 us after a chop edge rose from 46.7, 125.9, 49.6 and 9.0 uV to 161, 425, 320 and 55 uV at tt, ss_cold, ss_hot and ff_hot. The Miller capacitor is not the main cause. With three samples at each corner, a 28 um or 26 um capacitor, with or without 0.15 to 0.3 pF on the branch diode, still left ss_cold above 300 uV, and 0.5 to 1 pF on the diode with the 30 um capacitor made ss_hot worse (about 590 uV). The second-stage sink follows the loop-current step of each chop phase through the amplifier's branch, which the shared line of the first cut filtered with the gate load of every consumer. amp_settling stays in the pending list with these figures.

Chop step carried into the amplifier's own bias
-----------------------------------------------

The amplifier's tail and second-stage sink mirrored a branch of the loop, so every chop step of the loop current (about 2 Vos/(VT ln 5), up to 8 mV on vp) reached the second-stage sink too. More sink current pulls vp down and raises the loop current further, a positive path inside the loop. Filtered, it left a tail of microseconds after each chop edge, and unfiltered it cost phase margin ('Bias amplifier settling at ss_cold', 'Loop phase margin at ff_hot after the bias branches'). In a copy of the ss_cold sample that read 425 uV, a sink fed from a resistor of its own brought the error 2 us after a chop edge to 4.1 uV, and feeding the tail from the same diode gave 1.1 uV. The amplifier now takes no bias from vp. Its tail and second stage mirror a diode of six units fed from the supply through a 1.9 MOhm rhigh resistor, which follows the core resistor over the corners, so the amplifier draws 1.6, 2.9, 2.6 and 5.9 uA at ss_cold, tt, ss_hot and ff_hot (nominal devices, schematic, chop_settle decks of the run below). The branch unit and the 500 kOhm resistor in series with its diode are gone, and with the sink no longer tied to vp the slow ramp cannot latch the loop high.

Start-up circuit stayed on at fast, cold and high supply
--------------------------------------------------------

A run of the startup bench at ff MOS, 1.32 V and -40 C with slow passives, a crossing of the specification's ranges outside the locked corners, left the start-up circuit on after the loop had started. Its sink of four thick-oxide devices with their gates on the supply draws most there (51 nA), while the loop current is at its least (about 48 nA a unit with the slow rhigh, cold), so the copy of one loop unit never outpulled the sink. The pull-down then fought the amplifier for vp with 4.6 uA, and startup_error read 388 uV against 10 (8,278 uV with the amplifier of the previous revision, and 2.38 C/V of supply sensitivity at ff, -40 C, slow passives, whose 1.32 V leg is the same case). The copy is now four units wide, so the circuit trips at 0.06 to 0.27 of the loop current over the corners, and the same run gives 0.0007 uV. That crossing is kept as a row of its own in signoff/crossed.toml.

Switch charge in the later cycles at ff_hot
-------------------------------------------

integrator_step read 51 aC at ff_hot against 35. The leak onto the floating plate, mostly gate tunnelling in the closed dummy (0.9 to 2.4 pA), accounts for only 3 to 26 aC of that. The larger terms are the dummy's over-compensation at the opening (+54 to +68 aC) and the strobe kick of the comparator, still settling on out when the plate opens. The bench opened the plate 0.5 us after strobe at every corner, while clock_phases opens it 0.26 us after strobe at ff_hot and 0.95 us at ss_cold, so the kick left on Ci was -22 aC in the bench against -70 aC in the channel at ff_hot. The whole channel confirmed the sign: its later-cycle errors at ff_hot were all negative (down to -0.0082 of X), while the bench read positive. integrator_step now takes its phases from clock_phases, and the output-side switches are 0.245 um instead of 0.26 um, which gives 21, 23, 9 and 23 aC at tt, ss_cold, ss_hot and ff_hot, and 0.0035 of X for the later cycles of the coarse run at ff_hot. On the old bench the new switch read 65.8 aC at ff_hot, and no width met both ff_hot and ss_cold there (0.30 um gave 36 and 45 aC).

Leakage into vq in the I state
------------------------------

With lv on vq and its ground switch off, the leakage bench drew 0.77 nA from vq at ff_hot against 0.2 nA. The terminal currents showed no channel leakage from an off switch. Each p+ edge of an lv PMOS switch on the vq network put about 12 pA into vq from its n-well at vdd, whether the switch was on or off, and 16 selected units carry 63 such edges. The current follows the width and the reverse bias, not AS, AD, PS, PD or the gate voltage, so it is junction current along the gate edge. The array's switch wells now sit on vpark, and the lv ground switch, a 1 x 0.45 um thick-oxide NMOS that leaked 62 pA at VGS = 0, is now 0.3 x 1 um (4 pA). The I-state leak is 0.090 nA at ff_hot and the 5I-state leak 0.066 nA. The vq junctions in the vpark wells pass 111 pA more into vpark in the 5I state than in the I state, about 13 uV on every unselected unit, which raised the coarse charge errors at ff_hot from 0.010 and 0.008 to 0.016 and 0.014 of X in a run with this change alone. Thick-oxide PMOS switches (69 to 470 MOhm at the hot VBE) and lv NMOS switches (3 to 14 GOhm at ss_cold) were rejected, and wells on vq would put a well leak on vq that the kit models only through its deep n-well diode.

Integrator settling at cold, high supply
----------------------------------------

At ss MOS, 1.32 V and -40 C with slow passives, a crossing outside the locked corners, integrator_step read 44.9 aC for the first cycle after a reset and 98.1 aC for the later ones (gain error +0.64%), and at ff MOS under the same conditions 22.4 and 46.7 aC. Splitting the charge on Ci into its terms showed that the first-cycle error is int_ota's settling alone. The diode-side booster node of its cascode (ga) sits at 0.84 V at 1.32 V, against 1.02 V at 1.08 V, swings 44 mV after a step and is still relaxing at the end of int, so the summing node is 0.03 mV off (about 0.45 mV at the output), with the sign of the step. int_ac there reads 91.2 dB and 83 degrees, so the loop gain is not the cause. The rest is the plate switch's dummy over-compensating at the full 1.32 V gate swing (+0.45 mV on Ci against +0.32 mV at 1.08 V). A 1 um switch left the first-cycle error at 47 aC, so no size of the switch cures it, and the fix belongs in the booster of int_ota. At ff MOS, 1.08 V and -40 C with slow passives the bench stopped on node vdd as the comparator latched at the first strobe, and the same deck passed that edge with chgtol = 1e-16 or with backward Euler, the pattern of 'Solver lost to NaN at edges that set no breakpoint'. These crossings stay in the open items.

Conversion bench too short for a repeated fine run
--------------------------------------------------

The conversions of `make corners` at ss_hot and ff_hot ran to the end of the bench (1.62 ms) with no solver error, but done never rose, so they have no figure. X lies within 0.03 of 8 there, so the fine run most likely ended with a count of 0, 1, 63 or 64 and was repeated with n moved by one, which takes another 64 cycles (1.28 ms) that the bench does not simulate. The Icarus test of the sequencer does the same at X = 8.999 with a coarse code of 8, in 138 clock periods against 73 without a repeat, and the bench ends after 81. A fixed end long enough for a repeat would add 80% to the run at tt, where no repeat happens. The bench now stops on a copy of done delayed by an RC of 2 us in the bench, about 1.4 us after done rises, and reads n and count 1 us after done. Its fixed end of 3.2 ms leaves room for a repeated fine run, and a run in which done never rises prints no figure.

Coarse code under mismatch at the hot corners
---------------------------------------------

With 20 fixed-seed mismatch samples at ff_hot, 4 coarse searches read a code one off outside the 0.02 band (n = 8 for X = 7.937 to 7.972, n = 7 for X = 8.038), and 3 of 20 at ss_hot. In all but one of them the decision at k = 8 went against the sign of the comparator input, by up to 6.4 mV of input. In the other (ss_hot sample 2) the charge of the step was off by about 0.04 of X, and its cause has not been found. Neither correlated double sampling nor the reference held at the end of az removes the comparator's own offset, and with its 2 x 0.13 um input pair that offset is several millivolts, while X lies within 0.2 of 8 at the hot corners, a few millivolts of residue. The plan repairs such a code in the fine conversion (review case S3), which is not yet shown with mismatch, since the conversion bench ends before a repeated fine run. The comparator's offset is not mended in this revision. A larger input pair or an offset-cancelled preamplifier is the fix to try, and it stays in the open items.

Core device stopped the solver at ss_cold
-----------------------------------------

With the stronger pull-down of the new start-up circuit, loop_ac and startup stopped at ss_cold with "timestep too small" in the npn13G2 of the bias core, 12.9 us into the ramp. At that instant the loop carried about 3 nA, the core device sat at 0.64 V and -40 C, and the start-up circuit was just pulling vp down. The same deck passed with chgtol = 1e-17 or with trtol = 1, and failed with maxord = 2, abstol = 1e-14, xmu = 0.4 or trapezoidal integration. The bias-loop benches and the block benches of the core (base_current, supply_sensitivity) now integrate with backward Euler (maxord = 1), which passed the same decks and every corner with four mismatch samples. base_current stopped the same way at tt, 1.9 us into its ramp, before the change. Why second-order gear fails on this device is not shown. The stops come where a sharp edge follows a quiet stretch, so the step shrinks a hundredfold in one go, and the device's internal charges at these currents are a few aC. The device named in the message is not where the failure starts. It starts in PSP103, as 'Solver lost to NaN at edges that set no breakpoint' describes.

New clock order stopped the whole channel
-----------------------------------------

The reworked clock_phases was first tried with cells whose own output snaps their ramp node to the rail, which cost the fewest timepoints. With the whole channel's step control such a cell fired about 0.1 us early (0.315 us against 0.420 us with 1 ns steps), and in the full chain a cell fired in the same step as the one before it. Weaker snaps cost more timepoints than none. The cells now have no snap of their own, and each ramp is cut off by the next event, except cell 3 after the clock fall, because cells 4 and 5 follow it at once and the cut-off let the solver flip the whole chain in one step. At ss_cold the transient stopped with "timestep too small" on vdd until the floating internal nodes got their 1 fF wire loads. That chain took 895 timepoints a period at tt in clock_order with trtol = 1, against 1,001 for the first design in the same bench, and met its order at every corner. A switching instant costs 50 to 80 timepoints at these settings whatever its edge rate, so ten instants a period leave the block far above its share of the 500-timepoint aim.

The whole channel with that chain stopped at tt with "timestep too small" in the bias core's npn13G2 (Q1, fed through the 470 kOhm resistor) in every trial, at 15 to 165 us, always in a quiet stretch just as one of the chain's cells fired (int or the mv cluster). Q1 carried its working 90 nA and its nodes had not moved. The stop stayed with a stiffer supply (0.01 Ohm or 100 pF), a 0.3 pF capacitor on the chain's bias diode, an ideal current into the chain's bias in place of its unit (so no coupling through vp), 55 fF on Q1's collector, an ideal resistor in place of the rhigh in series with Q1, tmax of 20 or 50 ns, abstol of 1e-11, xtrtol = 7, KLU, and pivot or gmin settings. It went away with chgtol = 1e-17, at 4,612 timepoints a period (31 minutes for the coarse run), and with backward Euler (maxord = 1), at more than 25 minutes for the coarse run. The first clock chain on its own bias branch ran the coarse search at tt with second-order gear, so the new chain is set aside until the stop is understood. The trials are the corners work's starting point. The device named in the message is not where the failure starts. It starts in PSP103, as 'Solver lost to NaN at edges that set no breakpoint' describes.

Output-side switch of Ci
------------------------

The plan's transmission gate on the output-side plate did not hold its charge. At ff_hot an off lv PMOS drain puts 13 pA into its node through its junction to the n-well, whatever its gate voltage and length, while an off NMOS drain takes only 0.14 pA out, so no size of the pair balances. Each plate also spends half of the conversion on the summing node, where that PMOS leak moved the first cycle after a reset by -1.47 mV at ff_hot. Tying the PMOS well to out removed the constant leak but left one proportional to the stored value. A gate with both half-size dummies gave -0.3 to -0.7 mV, a gate that opened its PMOS first +0.37 mV, and a slow gate drive +1.7 mV, since the switch then injects less and the dummy over-compensates. The switch was then an NMOS of 0.26 um with a 0.15 um dummy that closes one inverter later, tuned over the corners (now 0.32 um, 'Switch charge with the offset-storing comparator'). It conducts at ss_cold up to 0.55 V, beyond the range where int_ota keeps its gain. The integrator_step bench at first stopped with "timestep too small" on vdd at strobe edges with 0.1 Ohm and 10 pF on its supply, and runs with 1 Ohm and 100 pF.

Conversion stopped in the bias core
-----------------------------------

With the bias branches, the new start-up circuit and the new integrator switch, the conversion at tt stopped at 926 us, in the fine conversion, with "timestep too small" in the bias core's npn13G2 (Q1), 1.5 us after a clock rise where mv falls and the core's sources change over. The first cut's conversion ran to its end at tt. The coarse bench, which stops after 290 us, runs to its end at tt and ff_hot with the same blocks. No conversion figure or supply current exists for this revision, and both rows are in the pending list. The stop is the same one as in the new clock order's trials, and backward Euler, which cures it in the block benches, would take the conversion past the 90-minute limit. The device named in the message is not where the failure starts. It starts in PSP103, as 'Solver lost to NaN at edges that set no breakpoint' describes.

Solver lost to NaN at edges that set no breakpoint
--------------------------------------------------

The stops in 'Core device stopped the solver at ss_cold', 'New clock order stopped the whole channel' and 'Conversion stopped in the bias core' are one failure. Each came at an edge that the circuit makes itself and that therefore sets no breakpoint: a cell of the clock chain, the start-up inverter, or the bench supply returning from a brown-out. The step at the stop was one eighth of the smallest step ngspice allows, so Newton had failed at every cut of the step down to that size. The startup bench at ss_cold with second-order gear reproduces it in 3 seconds. With ngdebug set, the stops that name the core's npn13G2 report NaN at node vdd in the failed attempts. Each retry starts from the last iterate, so once a NaN is in the solution no cut of the step recovers, and the device named in the message is only the first to fail its convergence test. The stops that name node vdd report no NaN, and the same settings remove both.

The NaN starts in the kit's PSP103 MOS model, not in VBIC. The coarse bench at tt was run with reltol = 1e-3 and no step limit, where it stopped at 15.42 us, and with reltol = 1e-4, where it stopped at 25.43 us, both under gdb with floating-point traps on and with a wrapper that records the PSP103 instance being evaluated. In both runs the first invalid operation is the square root in the JUNCAP2 junction term wsrhstep = 1 - sqrt(1 - two_psistar/(vbi - vjsrh)) of the kit's Verilog-A source (JUNCAP200 macro definitions), compiled with OpenVAF in a scratch folder to map the fault address. At 15.48 us the instance was xdut.xadc.xswitch.xmi3n, the NMOS of int_switch's inverter from b_on to b_dummy, with its drain at -5.5e7 V and its gate at 7.6e4 V. At 25.44 us it was xdut.xadc.xswitch.xmg3n1, with all four terminals near 1e14 V. The argument falls below zero only when a junction is forward biased by millions of volts, because the smoothing of vjsrh then loses its 4 phit^2 term to rounding. A diagnostic build with that root guarded, used in no bench, moved both first faults to a 0/0 division at about 25.5 us with nodes at 1e68 V. The NaN therefore ends a divergence that has already happened.

No bias of the circuit puts a device there. A log of every Newton iterate shows the same sequence at each stop. A step crosses an edge that the circuit times itself (int after the clock fall, the az and sample chain of int_switch, the mv edge, or the comparator latch at strobe). Newton does not converge within the 100 iterations that ngspice allows, and the iterates swing by volts in the switching gates, because PSP103 loaded through OSDI applies no voltage limiting. ngspice then cuts the step and starts again from the last iterate rather than from the last accepted point, so the retry starts with nodes at tens or thousands of volts, and the NaN fills the solution in one iterate. Node vdd is only the first node listed, and the npn13G2 is only the first device to fail its convergence test. The earlier trials with ideal diodes in the core, and with changes to the npn13G2 card, changed the Newton path without showing that VBIC takes part.

In the whole channel, which already runs with trtol = 1, a step limit alone was not enough. With 50 ns the new clock chain ran the coarse search at tt and ff_hot but stopped at ss_hot at 16 us, and with 30 ns it stopped at ss_cold at 98 us and in the conversion at tt at 335.6 us, just as a cell of the chain fired after the clock fall. A limit of 100 ns, xtrtol = 7 with a limit, and chgtol = 1e-15 with xtrtol = 7 stopped earlier. The whole-channel benches and clock_order now run with reltol = 1e-5 and steps of at most 30 ns, which passed both of those stops. Every bench now shares that setting from one include (spice/solver.sp), the block benches of the core included, which had run with backward Euler. With it every block bench ran to its end at the four corners. amp_settling read 4.5 uV at ss_cold against 7.7 uV with backward Euler, and the other figures moved by a few percent at most. The step limit alone costs 667 timepoints a clock period, so simulation_cost (500) cannot be met while the kit's npn13G2 needs it.

The stack nodes of int_switch's gates had only junction capacitance, and Newton threw them furthest. With 1 fF wire loads on them, the coarse bench with loose control ran to 25.47 us instead of 15.42 us at reltol = 1e-3, and to 135.4 us instead of 25.43 us at reltol = 1e-4. The later stops came at the int and mv edges, where the first nodes to leave the rails were the pass-gate and inverter outputs of bipolar_core and lv_switch, which then carried no wire loads and now carry 1 fF each. Three relaxations of the step control were recorded on the coarse bench at tt (schematic, scratch decks of the trace): reltol = 1e-4 with 30 ns stopped at 105.97 us on the mv edge (about 1,680 timepoints a period until then), reltol = 1e-5 with xtrtol = 7 stopped at 225.97 us on the mv edge (about 1,710), and reltol = 1e-5 with xtrtol = 3 ran the coarse search at tt, ss_hot and ff_hot with 1,890 to 2,010 timepoints a period but stopped at ss_cold at 58.11 us on the mv edge. With the lv_switch loads that ss_cold run reached its end at 1,947 timepoints a period, but the other corners were not run in that state. A 60 ns limit gave 2,332 timepoints a period and reltol = 2e-5 with 40 ns gave 2,061, both at tt only. The step control therefore stays at reltol = 1e-5 and 30 ns, most timepoints are spent at the channel's switching instants, and simulation_cost (500) is still missed.

Leakage of bipolar_core's switches into vq
------------------------------------------

The leakage bench held only the capacitor array and lv. bipolar_core's steering switches (1 um) and DEM switches (0.5 um) are lv PMOS devices on Q's path, and their wells sat on vdd. With bipolar_core in the bench, its source nodes held at the level of the bus that each feeds and Q's own diode current taken off the ammeter from its device currents, the I-state leak read 0.512 nA at ff_hot and 0.292 nA at ss_hot against 0.2 nA (leakage bench with the previous bipolar_core, schematic). The wells of the twelve DEM switches and the four steering switches now sit on vpark, as the array's do, so their p+ junctions on vq and on the two buses see almost no bias. The I-state leak is 0.0096 nA at ff_hot and 0.028 nA at ss_hot. In the 5I state vq sits dVBE above the wells, so those junctions are about 58 mV forward, and the 5I-state leak rose from 0.149 to 0.203 nA at ff_hot, within its 1 nA budget. The lower well also lowers the threshold of the switches, which helps their drive at ss_cold.

Benches that kept the figures of a failed run
---------------------------------------------

supply_sensitivity and loop_ac ran several analyses in one deck and never checked that each reached its end. A meas that fails keeps the value of the run before, so a later run that stopped would have read 0 C/V of sensitivity, or a second chop phase with the first phase's crossover. Each run's last time point or frequency is now checked, each measured value is cleared before its meas, and a run that stops or a measure that fails ends the deck with an error, so it leaves no figure. coarse and conversion check their end in the same way.

Saturated fine run hidden by the comparator offset
--------------------------------------------------

In the Icarus test, X = 21.30 with a comparator offset of +1.35 fine steps read n = 20 and count = 62, 0.33 of X off. The fine run was repeated only when its count was at most 1 or exactly 63. The swap of Ci at the polarity change carried the first half's end state, near the offset, into the inverted half, where the threshold sits at the opposite sign, so the count kept about one step of error for every step of offset, and a saturated run ended at 2 or 62, inside the end test. Near an integer, a half whose state had to climb at the small fraction never reached the threshold at all. On a sweep of X over five integers with offsets up to two steps either way, the previous sequencer missed 92 of 459 conversions by more than 0.04 of X, the worst by 1.03. Ci is now reset at the start of each half, so the offset cancels between the halves. A half whose decision has not changed after eight cycles moves with k = n - 1 or n + 2 until it does, and count is the sum of k - n. The test reads a worst error of 0.030 of X over the sweep in normal and tracking mode, and saturated runs end at 0, 1, 63 or 64 again. The cost is the quantization bound with no offset, which grows from 1/64 to 2/64 of X.

Switch charge with the offset-storing comparator
------------------------------------------------

With the offset-storing comparator, integrator_step read 58.5, 36.9, 47.7 and 99.9 aC for the later cycles at tt, ss_cold, ss_hot and ff_hot against 35 aC, all positive. The output-side switches had been made 0.245 um so that their net charge with the dummy offset the strobe kick of the old comparator's sampling switches, and the new comparator has almost no kick. At ff_hot out moves by 42 to 48 uV after strobe and is back within 5 uV of its earlier value when the plate opens, which is 0.5 aC on Ci. The charge on Ci at ff_hot was split into its terms from the bench's deck, by reading the voltage across Ci around each event and repeating the run with the dummy's gate tied to vss (schematic, 0.245 um switches, 1.32 V). At the opening the switch alone left -254 to -261 aC on the plate. Its plate-side overlap capacitance, 0.144 fF in an AC run of the device, gives 190 aC of that over the gate swing, and the rest is the share of its channel charge that stays on the plate. The dummy took back +325 to +336 aC, of which 234 aC is the overlap of both its sides and about 100 aC its channel, so the opening left +71 to +79 aC, the largest term. While the plate floats in az, the closed dummy's gate tunnelling puts 0.7 pA into it with the plate at 0.47 V and 2.3 pA with the plate at 0.31 V, and the junctions of the two off switches take 0.2 to 0.6 pA out. Over the 9.3 us of az this added +3 to +26 aC, most in the first cycle after the swap, whose plate sits 80 mV below the summing node. That cycle read the 99.9 aC. The charge that arises in int after the plate closes was -3 to -28 aC and follows the output level. A switch of exactly twice the dummy (0.30 um), which matches overlap and channel by construction, still read 44.9 aC at ff_hot, because the dummy's channel, formed from the floating plate alone, exceeds the part of the switch's channel that reaches the plate, and the tunnelling adds to that. A thin-oxide dummy cannot avoid the tunnelling, which spreads the cycles at ff_hot by about 25 aC. MOA and MOB are now 0.32 um with the same 0.15 um dummy. The opening then leaves -0.4 to -3.2 aC at ff_hot, and the cycles there lie between -25 and +25 aC (0.33 um gave -35 to +15 aC). integrator_step now reads 13.0, 17.4, 13.9 and 25.0 aC for the later cycles and 2.9, 5.0, 16.4 and 11.2 aC for the first cycle at tt, ss_cold, ss_hot and ff_hot, and int_ac keeps 77 to 81 degrees (schematic). The swap cycle's error rose from 0.39 to 1.04 mV at ff_hot, since the opening no longer cancels part of the summing-side switch's charge at the swap.

Comparator reset switches did not conduct at ss_cold
----------------------------------------------------

The first offset-storing comparator reset its coupling nodes to vr through NMOS switches alone. vr is a stack of two NMOS diodes, and it reached 0.67 V at ss_cold, where an NMOS gated at 1.08 V with its source at 0.67 V no longer conducts. The coupling nodes kept the last decision, and the nominal thresholds came out non-monotonic. Each reset switch is now a transmission gate. Its PMOS is gated by a local inverter of az and has its well on vr, so its junctions sit at zero bias. The nominal offset at ss_cold became 0.032 mV.

Comparator offset after cancellation limited by the latch
---------------------------------------------------------

The first offset-storing comparator, with three low-gain stages storing their offsets on coupling capacitors in az, read 0.054 to 1.058 mV of offset over 20 mismatch samples at ss_hot, and 6 of 20 were over the 0.6 mV limit (comparator bench, schematic). A scratch deck read the stored offsets and the stage outputs just before strobe for the same seeds. The offset left in front of the latch was at most 66 uV referred to the input, mostly the charge-injection mismatch of the first stage's storage switches. The gain in front of the latch was only 34 to 44 at ss_hot, while the double-tail latch with its 2 x 0.13 um input pair had about 8 mV of offset sigma when simulated alone with mismatch, and more than that in the circuit, so the latch over the small gain was the main term. A 4 x 0.5 um latch pair cut the latch's own offset on four of five seeds but not on the fifth, and was not adopted. A fourth stage, a copy of the third, raised the gain in front of the latch to 111 to 211 at ss_hot, and left the first stage and its kick on out and hold as they were. With it the first 15 of the 20 samples at ss_hot read at most 0.272 mV, with a sigma of about 0.17 mV, in a run stopped before its last five samples to free the cores. In the CI run named in the README the worst of 20 samples read 0.096 mV at tt, 0.177 mV at ss_cold and 0.349 mV at ss_hot, and the ff_hot samples had not finished when this was written.

Conversion bench that never stopped at done
-------------------------------------------

The conversion bench of 5bbaacf ended its run on a delayed copy of done, but its save list left out that node. ngspice then printed "no such node" at every timepoint, never met the stop condition and ran on towards the fixed end of 3.2 ms, so the conversion at tt reached the bench's 110-minute limit and failed the CI run of that commit after 6,989 s. The delayed copy now sits in one file with the readout that both whole-channel benches include, and both benches save it. A run of that readout against ideal sources (done rising at 1.5 ms, n = 14, count = 9) stopped at 1.5016 ms and read back the codes, and with done held low it ended with an error.

Conversion at tt longer than its bench time-out
-----------------------------------------------

With the stop node saved, the conversion at tt of the CI run of 9f0e2ce still had no value, because ngspice had not reached done when the bench's 110-minute time-out ended it, after about 108 minutes of one core. The conversion runs about 80 clock periods (the coarse search, two fine halves and their resets) at about 2,650 timepoints a period, and the offset-storing comparator added its four stages to every timepoint. The time-out of the conversion bench is now 180 minutes. The cost itself stays open with simulation_cost.
