# bitzoom

bitzoom is a smart temperature sensor IP for IHP SG13G2. It runs from the 1.2 V core supply (1.08 V to 1.32 V) over -40 C to 125 C and converts X = VBE/dVBE of one diode-connected npn13G2 device with a two-step zoom ADC: a five-step coarse search gives the integer n, and a first-order modulation over 64 cycles gives the fraction count/64. A chopped PTAT bias loop on an rhigh resistor biases the core at about 90 nA, and one SystemVerilog sequencer runs the conversion from a 50 kHz clock. Temperature follows in the digital domain from X after a one-point trim at 30 C. The design carries the zoom-ADC sensor of Souri and Makinwa ("A 0.12 mm2 7.4 uW micropower temperature sensor with an inaccuracy of 0.2 C (3 sigma) from -30 C to 125 C", IEEE Journal of Solid-State Circuits, 2011) to a 1.2 V kit without substrate PNPs.

This revision is the whole channel on transistors at the four locked corners, with its blocks tried at crossings of the specification's ranges and the first mismatch runs of the whole channel. The drawn core, the real-number model and the logic flow come later, and every part not yet built or not yet met is listed in signoff/pending.

## Block diagram

```
            +-----------+  vp  +------------------+  src0..5  +--------------+  vq
  startup ->| bias_amp  |----->| current_sources  |---------->| bipolar_core |------+-----------+
            | (chopped) |      | 16 PMOS units    |  ipark    | Q, dump,     |      |           |
            +-----------+      +------------------+---------->| park diode   |--vpark      lv_switch
               ^ a, b               | ia, ib5, ibias_*        +--------------+      |           | lv
               +---- bias_core <----+                               ^ dem, inv, mv  v           v
                    (rhigh R, 2 x npn13G2, 1:5)                     |        cap_array: 32 x 55 fF
                                                                    |        unit 0 on lv, 1..31 on vq or vpark
  clk 50 kHz -> clock_phases -> strobe az int mv clk_s rst_win      |               | sum
                                     |                              |               v
                                     v                              |        int_ota + int_switch (Ci)
                                 sequencer (SystemVerilog) ---------+-> sel1..31    | out
                                     ^ bs                                           v
                                     +------------------------- comparator <-- hold (out sampled in az)
```

## Results

The figures of this table come from schematic netlists with estimated wire loads (build/sim), in a CI run of commit 9f0e2ce (`.ci/run` on a clean clone with an empty HOME, started at 06:07 with the recorded runs below beside it at the lowest priority). That run took 7,062 s of wall time and ended SIGNOFF FAIL, because the conversion at tt had not finished when its bench reached its time-out of 110 minutes, so conversion_typical and supply_current had no value. Every other row had its figure. The bench's time-out is now 180 minutes, and the conversion rows come from `make typical` on commit 399127c, named in their cells. Mismatch rows give the worst of 20 fixed-seed samples at each corner. The margin is the least distance to the limit over the four corners, as a share of the limit. No layout is drawn yet, and the model does not exist yet. Open rows are listed with their reasons in signoff/pending.

| row | limit | tt | ss_cold | ss_hot | ff_hot | margin | status |
|---|---|---|---|---|---|---|---|
| amp_offset (uV, mean of both chop phases) | 100 | 26.3 | 20.3 | 43.5 | 50.6 | 49% | met |
| amp_settling (uV, 2 us after a chop edge) | 50 | 0.1 | 4.4 | 1.2 | 0.0 | 91% | met |
| loop_phase_margin (deg, each chop phase) | 55 min | 70.3 | 77.1 | 73.9 | 63.4 | 15% | met |
| loop_startup (us) | 50 | 10.2 | 10.6 | 10.4 | 10.1 | 79% | met |
| loop_restart (us, after a dip, a brown-out and a slow ramp) | 50 | 0.72 | 1.28 | 0.98 | 0.38 | 97% | met |
| startup_error (uV, input-referred, once off) | 10 | 0.0003 | 0.00007 | 0.0004 | 0.0046 | 99% | met |
| base_current_error (C, after the 30 C trim) | 0.05 | 0.0039 | 0.0050 | 0.0050 | 0.0030 | 90% | met |
| integrator_phase_margin (deg) | 55 min | 80.9 | 79.3 | 77.2 | 78.5 | 40% | met |
| switch_charge_first_cycle (aC, integrator alone) | 35 | 3.2 | 5.2 | 16.6 | 10.7 | 53% | met |
| switch_charge_later_cycles (aC, integrator alone) | 35 | 12.6 | 17.3 | 13.7 | 25.3 | 28% | met |
| comparator_offset (mV, after its cancellation in az) | 0.6 | 0.096 | 0.177 | 0.349 | 0.145 | 42% | met |
| supply_sensitivity (C/V, stretch) | 0.3 | 0.234 | 0.258 | 0.191 | 0.205 | 14% | met |
| phase_order (clock_order.order_ok) | 1 | 1 | 1 | 1 | 1 | | met |
| least gap between clock events (us) | 0.1 min | 0.20 | 0.38 | 0.22 | 0.11 | 14% | met |
| vq_leakage_i (nA, I state, bipolar_core, array and lv) | 0.2 | 0.00003 | 0.0005 | 0.028 | 0.0096 | 86% | met |
| vq_leakage_5i (nA, 5I state, bipolar_core, array and lv) | 1 | 0.0011 | 0.0007 | 0.197 | 0.203 | 80% | met |
| coarse_code (n against floor(X) of the core) | 1 | 1 (14 for 14.132) | 1 (21 for 21.444) | 1 (7 for 7.978) | 1 (7 for 7.966) | | met |
| decisions_against_input (comparator input above 0.3 mV) | 0 | 0 | 0 | 0 | 0 | | met |
| least comparator input at a coarse decision (mV) | | 5.24 | 13.58 | 1.63 | 2.72 | | printed beside |
| charge_first_cycle (of X, whole channel) | 0.02 | 0.0017 | 0.0030 | 0.0079 | 0.0135 | 33% | met |
| charge_later_cycles (of X, whole channel) | 0.02 | 0.0033 | 0.0093 | 0.0142 | 0.0150 | 25% | met |
| gain error of the cycles within 4 of X (%) | | -0.10 | -0.07 | -0.50 | -0.56 | | printed beside |
| simulation_cost (timepoints a period) | 500 | 2,651 | 2,577 | 2,461 | 2,573 | | open |
| conversion_typical (x_error, make typical on 399127c) | 0.04 | 0.0240 | | | | 40% | met |
| supply_current (uA, mean over the conversion, make typical on 399127c) | 9 | 6.02 | | | | 33% | met |
| model_agreement, model_accuracy | 0.04, 1.5 C | | | | | | model not built |
| logic_bench, logic_reset, logic_routing, slack | | | | | | | not built |

The charge rows of the whole channel compare the step stored on Ci in each cycle of the coarse search with (C/Ci)(VBE - k dVBE) taken from vq and lv of the same run, in units of X, for the cycles whose k is within two of X. The first cycle after each Ci reset is judged apart from the later ones. The gain error beside them is fitted over the cycles whose k is within four of X. The first cycle at ff_hot carries the leakage of the vq junctions into the switch wells on vpark, which differs between the I and 5I states (Design failures, 'Leakage into vq in the I state').

The conversion at tt runs the coarse search and both fine halves, each from a Ci reset, and stops 1.2 us to 1.6 us after done. It reads n and count 1 us after done, and X of the core over the last 64 periods. `make typical` on commit 399127c read n = 14 and count = 10, X = 14.1562 against 14.1322 of the core (VBE = 601.8 mV, dVBE = 42.58 mV), with a mean supply current of 6.02 uA from start to done. done rose at 1.546 ms, and the run took about 115 minutes of one core (6,866 s of CPU in the process table) beside the recorded runs below, at 2,682 timepoints a period.

### Tracking conversions

`make tracking` runs one tracking conversion at each corner: 64 fine cycles from n_start, the coarse code recorded at that corner (14 at tt, 21 at ss_cold, 7 at ss_hot and ff_hot). It ran on commit 9f0e2ce, on schematics, with its four runs at once at the lowest priority beside the CI run named in Results, then beside the conversions below (`signoff sim sweeps/tracking.toml tracking --corner tt,ss_cold,ss_hot,ff_hot -j 4`). The conversion bench and the tracking bench read their results with the same included readout and stop 1.2 us to 1.6 us after done.

| corner | n | count | edge | X converted | X of the core | x_error | timepoints a period | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| tt | 14 | 10 | 0 | 14.1562 | 14.1322 | 0.0240 | 2,682 | 101 |
| ss_cold | 21 | 28 | 0 | 21.4375 | 21.4441 | 0.0062 | 2,599 | 150 |
| ss_hot | 7 | 62 | 0 | 7.9688 | 7.9781 | 0.0094 | 2,457 | 90 |
| ff_hot | 7 | 60 | 0 | 7.9375 | 7.9662 | 0.0287 | 2,582 | 95 |

All four runs are within the 0.04 that model_agreement will ask (the project's row tracking_conversion in sweeps/tracking.toml), and none raised edge. signoff's log gives no CPU time for each run, so the CPU column is read from the process table every 30 s until the run ended. The run at ss_cold had about a quarter of a core for its first two hours while the CI run held the cores, and finished 3 minutes before its 240-minute time-out. A 64-cycle run costs 90 to 101 minutes of one core at tt, ss_hot and ff_hot and 150 minutes at ss_cold, more than twice the 40 minutes that the model's agreement run can afford in CI. That budget is open in signoff/pending.

### Conversions at the other corners

`make corners` converts at ss_cold, ss_hot and ff_hot with the conversion bench (coarse search, both fine halves and the repeat where the first run saturates), judged by the project's row conversion_corners (x_error at most 0.04, sweeps/corners.toml). It ran on commit 9f0e2ce beside the runs above (`signoff sim sweeps/corners.toml conversion_corner --corner ss_cold,ss_hot,ff_hot -j 3`, schematic).

| corner | n | count | X converted | X of the core | x_error | done at (ms) | timepoints a period | CPU (min) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | | | | | | | | no figure, stopped at the bench's 240-minute time-out after 150 min of CPU |
| ss_hot | 7 | 62 | 7.9688 | 7.9781 | 0.0094 | 1.546 | 2,455 | 104 |
| ff_hot | 7 | 60 | 7.9375 | 7.9662 | 0.0287 | 1.546 | 2,581 | 109 |

At ss_hot and ff_hot the first fine run did not saturate, so neither conversion repeated it, and both read what the tracking run read from the same n. The run at ss_cold was held back by the CI run in the same way as the tracking run there, and reached its time-out before done, so it has no figure and conversion_corners stays open in signoff/pending. The tracking run at ss_cold from n = 21 read an x_error of 0.0062.

The Icarus test of the sequencer alone (make test-rtl) runs X = {7, 8, 14, 21, 22} plus {0, 0.005, 0.02, 0.05, 0.3, 0.5, 0.7, 0.95, 0.98, 0.995}, and X = 21.30, with comparator offsets of -2, -1.35, -1, -0.5, 0, 0.5, 1, 1.35 and 2 fine steps, each in normal mode and in tracking mode from floor(X) and from one off, with a behavioural integrator that resets, swaps and inverts as the analog side does. It adds the earlier named cases and a 150-point sweep of X. Over 2,149 conversions it reports worst_error_x = 0.030, failures = 0 and unknown_outputs = 0. On the same sweep of X and offsets the previous sequencer missed 92 of 459 conversions by more than 0.04 of X, the worst by 1.03.

### Mismatch

`make mismatch` runs the coarse search with 20 fixed-seed mismatch samples at ss_cold, ss_hot and ff_hot. On this revision only its first four samples at each corner have run (`signoff sim sweeps/mismatch.toml mismatch_coarse --corner ss_hot,ff_hot --samples 4 -j 4` on commit 9f0e2ce, and the same at ss_cold, schematic), because the whole-channel runs above took the cores for most of the session. All twelve read the right code, and no decision went against its comparator input. The charge errors beside them are judged by no row, since the charge rows hold nominal devices, and they show the spread that unit-source mismatch adds to a coarse step.

| corner | sample | X of the core | n | coarse_code | least comparator input (mV) | decisions against the input | first cycle error (of X) | later cycle error (of X) | integrator offset (mV) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 1 | 8.095 | 8 | met | 4.45 | 0 | 0.020 | 0.010 | 3.84 |
| ss_hot | 2 | 7.962 | 7 | met | 0.12 | 0 | 0.002 | 0.004 | 3.55 |
| ss_hot | 3 | 7.971 | 7 | met | 6.82 | 0 | 0.011 | 0.048 | 0.46 |
| ss_hot | 4 | 8.119 | 8 | met | 7.13 | 0 | 0.004 | 0.019 | -4.35 |
| ff_hot | 1 | 8.082 | 8 | met | 3.43 | 0 | 0.019 | 0.014 | 3.88 |
| ff_hot | 2 | 7.948 | 7 | met | 1.36 | 0 | 0.006 | 0.007 | 3.73 |
| ff_hot | 3 | 7.960 | 7 | met | 7.94 | 0 | 0.030 | 0.059 | 0.59 |
| ff_hot | 4 | 8.107 | 8 | met | 5.56 | 0 | 0.009 | 0.051 | -4.33 |
| ss_cold | 1 | 21.577 | 21 | met | 13.28 | 0 | 0.022 | 0.011 | 3.92 |
| ss_cold | 2 | 21.499 | 21 | met | 14.03 | 0 | 0.006 | 0.021 | 3.54 |
| ss_cold | 3 | 21.392 | 21 | met | 3.20 | 0 | 0.063 | 0.051 | -0.25 |
| ss_cold | 4 | 21.566 | 21 | met | 13.76 | 0 | 0.041 | 0.016 | -5.36 |

Sample 2 read a wrong code at both corners with the previous comparator. X of the core of the same seed moved from 7.976 to 7.962 at ss_hot and from 7.963 to 7.948 at ff_hot between the two revisions, whose core and comparator differ, so these need not be the same dies as in the tables below. The tables below are the runs of `make mismatch` at ss_hot and ff_hot on the circuits of commit 2fe8487, with the previous comparator (a double-tail latch with a 2 x 0.13 um input pair and no offset cancellation), and they are the failing case of review X1. Beside each code the bench printed the integrator amplifier's offset (summing node against vcm at the end of az, averaged over the search), the least comparator input (out against hold, 0.3 us before strobe) over the five coarse decisions, and the number of decisions whose bs disagrees with the sign of that input. Both corners ran all 20 samples (`signoff sim sweeps/mismatch.toml mismatch_coarse --corner ff_hot -j 3` on commit d61ac45, and the same with `--corner ss_hot -j 10` on commit c30cb15).

| corner | sample | X of the core | n | coarse_code | integrator offset (mV) | least comparator input (mV) | decisions against the input |
|---|---|---|---|---|---|---|---|
| ff_hot | 1 | 8.095 | 8 | met | 3.89 | 3.94 | 0 |
| ff_hot | 2 | 7.963 | 8 | missed | 3.74 | 1.13 | 1 |
| ff_hot | 3 | 7.975 | 7 | met | 0.60 | 8.11 | 0 |
| ff_hot | 4 | 8.122 | 8 | met | -4.33 | 6.19 | 0 |
| ff_hot | 5 | 8.038 | 7 | missed | -0.47 | 2.59 | 1 |
| ff_hot | 6 | 7.997 | 7 | met | -3.83 | 0.32 | 0 |
| ff_hot | 7 | 7.992 | 8 | met (within 0.02 of 8) | 3.08 | 2.09 | 1 |
| ff_hot | 8 | 7.991 | 8 | met (within 0.02 of 8) | -5.27 | 3.31 | 1 |
| ff_hot | 9 | 8.155 | 8 | met | 1.73 | 6.51 | 0 |
| ff_hot | 10 | 8.187 | 8 | met | -3.99 | 10.18 | 0 |
| ff_hot | 11 | 7.961 | 7 | met | 4.27 | 3.67 | 0 |
| ff_hot | 12 | 7.972 | 8 | missed | 1.69 | 1.61 | 1 |
| ff_hot | 13 | 7.952 | 7 | met | 1.81 | 3.53 | 0 |
| ff_hot | 14 | 7.887 | 7 | met | 0.75 | 6.56 | 0 |
| ff_hot | 15 | 7.935 | 7 | met | -3.56 | 4.23 | 0 |
| ff_hot | 16 | 8.113 | 8 | met | 0.81 | 9.90 | 0 |
| ff_hot | 17 | 7.995 | 7 | met | -1.77 | 1.95 | 0 |
| ff_hot | 18 | 7.937 | 8 | missed | -4.24 | 6.42 | 1 |
| ff_hot | 19 | 7.902 | 7 | met | -3.69 | 4.20 | 0 |
| ff_hot | 20 | 7.841 | 7 | met | 0.32 | 11.63 | 0 |

| corner | sample | X of the core | n | coarse_code | integrator offset (mV) | least comparator input (mV) | decisions against the input |
|---|---|---|---|---|---|---|---|
| ss_hot | 1 | 8.107 | 8 | met | 3.84 | 5.48 | 0 |
| ss_hot | 2 | 7.976 | 8 | missed | 3.55 | 1.05 | 0 |
| ss_hot | 3 | 7.985 | 7 | met | 0.46 | 6.18 | 0 |
| ss_hot | 4 | 8.134 | 8 | met | -4.35 | 8.37 | 0 |
| ss_hot | 5 | 8.049 | 7 | missed | -0.58 | 4.42 | 1 |
| ss_hot | 6 | 8.008 | 7 | met (within 0.02 of 8) | -3.98 | 1.16 | 1 |
| ss_hot | 7 | 8.002 | 8 | met | 2.91 | 0.40 | 1 |
| ss_hot | 8 | 8.004 | 8 | met | -5.38 | 1.09 | 1 |
| ss_hot | 9 | 8.168 | 8 | met | 1.62 | 8.23 | 0 |
| ss_hot | 10 | 8.199 | 8 | met | -4.06 | 12.01 | 0 |
| ss_hot | 11 | 7.970 | 7 | met | 4.16 | 1.86 | 0 |
| ss_hot | 12 | 7.984 | 8 | met (within 0.02 of 8) | 1.56 | 0.53 | 0 |
| ss_hot | 13 | 7.962 | 7 | met | 1.65 | 1.30 | 0 |
| ss_hot | 14 | 7.897 | 7 | met | 0.63 | 4.30 | 0 |
| ss_hot | 15 | 7.947 | 7 | met | -3.61 | 2.19 | 0 |
| ss_hot | 16 | 8.124 | 8 | met | 0.63 | 11.87 | 0 |
| ss_hot | 17 | 8.007 | 7 | met (within 0.02 of 8) | -1.86 | 0.50 | 0 |
| ss_hot | 18 | 7.950 | 8 | missed | -4.16 | 4.41 | 1 |
| ss_hot | 19 | 7.913 | 7 | met | -3.66 | 1.86 | 0 |
| ss_hot | 20 | 7.852 | 7 | met | 0.23 | 9.49 | 0 |

At ff_hot 4 of 20 samples read a wrong coarse code (samples 2, 5, 12 and 18, n = 8 for X = 7.963, 7.972 and 7.937, and n = 7 for X = 8.038), and at ss_hot 3 of 20 (samples 2, 5 and 18, n = 8 for X = 7.976 and 7.950, and n = 7 for X = 8.049). In each of them but ss_hot sample 2, and in samples that landed within 0.02 of 8 where one off passes, the decision at k = 8 went against the sign of the comparator input, by up to 6.4 mV of input (ff_hot sample 18). In ss_hot sample 2 the comparator followed its input, whose +1.05 mV read as X above 8 for X = 7.976, so there the charge of the step itself was off by about 0.04 of X, more than the charge rows allow on nominal devices. A coarse step sees two of the six DEM states, and unit-source mismatch moves a coarse decision by about 0.05 of X (one sigma) at X = 8 (review case X4), which fits this sample. The coarse bench now prints X of each period's DEM state. The integrator offset of up to 5.3 mV reaches neither the charge, which correlated double sampling cleans, nor the comparator input, whose reference is the output held at the end of az. The comparator's own offset is removed by neither, and it is several millivolts with its 2 x 0.13 um input pair. The plan leaves a wrong coarse code to the fine conversion, whose final count of 0, 1, 63 or 64 repeats the run with n moved by one (review case S3). That repair has not been shown on transistors with mismatch yet. This revision stores the comparator's offset in az (comparator_offset in Results) and cancels what remains between the two fine halves. X of the core itself moves with the sample, from 7.84 to 8.20.

`make mismatch-conversion` converts two mismatched dies at ss_hot (review case R4). It was started on commit 9f0e2ce at the lowest priority beside the CI run, had almost no CPU in its first 110 minutes, and was stopped when the conversion bench's time-out of that commit was about to end it, so it has no result. Its bench's time-out is now 240 minutes, and at about 100 to 110 minutes of one core a conversion (more with a repeated fine run) it was not run again in this session.

### Crossed corners

Each block's shortest bench ran once, outside CI, at nine crossings of the specification's ranges that the locked corners leave out, with nominal devices and the circuits of commit 2fe8487 (`signoff sim` on a configuration of these corners, schematic). The passives are the kit's rhigh, cap_cmim and npn13G2 corners.

| crossing | MOS | supply | temperature | passives |
|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | -40 C | wcs |
| ff_hot_low | ff | 1.08 V | 125 C | bcs |
| sf_cold | sf | 1.08 V | -40 C | typical |
| fs_cold | fs | 1.08 V | -40 C | typical |
| sf_hot | sf | 1.08 V | 125 C | typical |
| fs_hot | fs | 1.08 V | 125 C | typical |
| ff_wcs_cold | ff | 1.08 V | -40 C | wcs |
| ss_bcs_hot | ss | 1.32 V | 125 C | bcs |
| ff_cold_high | ff | 1.32 V | -40 C | wcs |

| row (bench) | limit | ss_cold_high | ff_hot_low | sf_cold | fs_cold | sf_hot | fs_hot | ff_wcs_cold | ss_bcs_hot | ff_cold_high |
|---|---|---|---|---|---|---|---|---|---|---|
| loop_startup (us) | 50 | 10.3 | 10.2 | 10.2 | 10.2 | 10.2 | 10.2 | 10.4 | 10.2 | 10.3 |
| loop_restart (us) | 50 | 1.1 | 0.4 | 1.1 | 1.1 | 0.7 | 0.7 | 1.5 | 0.4 | 1.8 |
| startup_error (uV) | 10 | 0.00005 | 0.005 | 0.0003 | 0.0002 | 0.00003 | 0.003 | 0.0009 | 0.0002 | 0.0007 |
| loop_phase_margin (deg) | 55 min | 70.0 | 63.5 | 71.1 | 72.6 | 69.3 | 69.5 | 78.6 | 64.3 | 74.4 |
| amp_offset, nominal devices (uV) | 100 | 0.06 | 48.3 | 6.2 | 4.4 | 41.9 | 32.3 | 9.1 | 27.1 | 3.7 |
| base_current_error (C) | 0.05 | 0.0047 | 0.0030 | 0.0039 | 0.0039 | 0.0039 | 0.0039 | 0.0047 | 0.0031 | 0.0046 |
| supply_sensitivity (C/V, stretch) | 0.3 | 0.258 | 0.145 | 0.269 | 0.277 | 0.250 | 0.187 | 0.239 | 0.048 | 0.239 |
| integrator_phase_margin (deg) | 55 min | 82.7 | 76.5 | 81.5 | 83.2 | 81.0 | 78.4 | 86.1 | 81.6 | 86.7 |
| switch_charge_first_cycle (aC) | 35 | 44.9 | 25.9 | 9.9 | 6.2 | 13.6 | 16.6 | voided | 14.9 | 22.4 |
| switch_charge_later_cycles (aC) | 35 | 98.1 | 29.7 | 34.2 | 21.2 | 11.1 | 15.8 | voided | 17.6 | 46.7 |
| least gap between clock events (us) | 0.1 min | 0.350 | 0.108 | 0.288 | 0.232 | 0.173 | 0.143 | 0.309 | 0.119 | 0.290 |
| vq_leakage_i (nA) | 0.2 | 0.00006 | 0.060 | 0.0005 | 0.0001 | 0.062 | 0.057 | 0.001 | 0.078 | 0.0005 |
| vq_leakage_5i (nA) | 1 | 0.00005 | 0.084 | 0.0005 | 0.0001 | 0.079 | 0.072 | 0.001 | 0.058 | 0.0004 |

phase_order holds at every crossing. The comparator and vcm_ref appear only in the whole channel, whose coarse search ran at two crossings. At ss_cold_high it reads n = 21 for X = 21.437 with the first cycle after a reset 0.0193 of X off and the later ones 0.0096 (commit 2fe8487), within the 0.02 of the charge rows with little margin, and at ff_hot_low n = 7 for X = 7.985 with 0.0030 and 0.0033 (commit 0887ffc).

Three blocks failed at a crossing. The start-up circuit stayed on at ff_cold_high and held vp against the amplifier (startup_error 388 uV), because its sink there outgrew a copy of one loop unit. Its copy is now four units wide, and that crossing is kept as a row in signoff/crossed.toml, which CI runs (Design failures, 'Start-up circuit stayed on at fast, cold and high supply'). The integrator-alone bench misses both switch-charge rows at ss_cold_high and the later-cycle row at ff_cold_high, and its run at ff_wcs_cold was voided by an ngspice error ("timestep too small" at a clock edge), so that crossing has no figure. At ss_cold_high most of the error is the settling of int_ota's cascode booster at 1.32 V and -40 C, which no size of the switch cures (Design failures, 'Integrator settling at cold, high supply'). These stay in signoff/pending with their figures. The nominal amplifier offset of up to 48 uV at the hot crossings is a systematic offset that both chop phases share, so the chopper does not remove it.

## Operation

The bias loop forces I R = VBE(5I) - VBE(I) across an rhigh resistor of 470 kOhm, so the unit current is PTAT and about 90 nA at 27 C. The bias amplifier is a two-stage Miller amplifier with an NMOS input pair. Its input chopper of transmission gates and its output chopper, which swaps the diode-connected side of the mirror load, enclose both the pair and the load, so the offset of both is modulated and averages out over the two chop phases. The chopper changes phase once every clock period. Bias leaves the loop as currents, one unit or half unit for each consumer group into a diode of its own: int_ota, vcm_ref and clock_phases. No clocked block shares a gate line with the loop or the integrator. The amplifier itself takes no bias from the loop. Its tail and second stage mirror a diode fed from the supply through a 1.9 MOhm rhigh resistor, because a branch of the loop carried each chop step of the loop current into the second-stage sink and left a tail of microseconds after every chop edge (Design failures, 'Chop step carried into the amplifier's own bias'). The rhigh resistor follows the core resistor over the corners, so the amplifier's current stays close to the share of the loop current that it had.

The start-up circuit compares a copy of four units of loop current with a sink of four thick-oxide devices whose gates sit on the supply, so zero loop current always reads as off, and then pulls vp down. It holds no state that only a running loop can clear, so it restarts the loop after a dip, a brown-out or a slow ramp of the supply as well as at power-up.

The bipolar core takes dVBE from a single device Q. In one phase one unit source feeds Q and five feed a dump device, and in the other phase the five feed Q. The single source rotates over the six (DEM), one step per cycle. A park diode at I holds vpark, the node on which unselected capacitor units wait.

The integrator is single-ended with correlated double sampling. The summing-side plate of Ci stays on the summing node, and only the output-side plate switches. In az the amplifier is in unity gain and the output-side plate floats. In int it returns to the output and Ci closes the loop, and the left plates of the units move, so each unit moves C (V_int - V_az) onto Ci without the amplifier offset. In a normal cycle with k units selected the output moves by (C/Ci)(VBE - k dVBE). A Ci reset keeps the output-side plate on the output in the reset window of az, when the output equals the summing node, so Ci enters int empty. swap_ci exchanges the roles of the two plates once per conversion, break-before-make. The comparator compares the output with its value held at the end of az (hold). Its own offset is stored in az, while both inputs follow the output. Four low-gain stages (an NMOS pair of 2 x 1 um with a diode and cross-coupled PMOS load, gain about 3 to 4 with its coupling) each drive 37 fF coupling capacitors whose far plates sit on a reference level through transmission gates while az is high. The gates open as az falls, before the hold switch, so each stage keeps its own offset on its capacitors and the latch sees the input multiplied by 111 to 211 at ss_hot. A double-tail latch with an integrating stage decides at strobe, and an SR latch keeps bs until the next strobe. No switch touches the comparator's inputs, so its kick on out and hold is a few uV. Its bias is a long PMOS with its gate on ground into two stacked NMOS diodes, about 0.16 uA at tt.

The coarse search tries k = 16, 8, 4, 2 and 1 on top of the code found so far. Each step resets Ci and integrates two cycles, one in each chop phase. The fine conversion runs two halves of 32 cycles, each from a Ci reset, the second inverted (inv = 1) with Ci reversed (swap_ci), which cancels constant charge errors. In each cycle k = n + d with d = bs XOR inv, except that the first cycle after a reset uses k = n, and a half whose decision has not changed after eight cycles moves with k = n - 1 or n + 2 until it does. count is the sum of k - n, and X = n + count/64. Since each half starts from zero and ends near the comparator's threshold, the comparator offset cancels between the halves, and the travel cycles bring the state to the threshold within the half even near an integer. A fine run that ends with count at 0, 1, 63 or 64 is repeated once with n moved by one, and the result with the less extreme count is kept.

In tracking mode (track high at start) the coarse search is skipped and the fine run starts from n_start, the n of an earlier conversion. It is not repeated. A count at 0, 1, 63 or 64 raises edge, and the host moves n_start by one for the next conversion. A tracking conversion takes 64 clock periods.

### Clock phases

| event | after clk rise (tt) | after clk fall (tt) |
|---|---|---|
| strobe rises (comparator decides) | 0.001 us, first event | |
| int falls (output-side plate of Ci off the output) | 0.52 us | |
| az rises (amplifier in unity gain) | 0.82 us | |
| mv falls (Q and lv back to the az state) | 1.06 us | |
| clk_s rises (sequencer edge) | 1.35 us | |
| rst_win rises, strobe falls | 1.65 us, 1.66 us | |
| az falls (summing node and hold frozen) | | 0.001 us, first event |
| int rises (plate back on the output) | | 0.49 us |
| rst_win falls | | 0.69 us |
| mv rises, clk_s falls (charge moves) | | 1.49 us |

Each event is derived from the one before it by a chain of current-starved stages on a bias branch of its own, so the order holds at every corner, while strobe and the end of az come straight from the buffered clock and lead their edges. The clock_order bench checks the order (order_ok) and the gaps between events, at least 0.11 us at ff_hot (`signoff sim signoff/bitzoom.toml clock_order --corner tt,ss_cold,ss_hot,ff_hot` on commit 727edb9, schematic). Sequencer outputs change at clk_s while the output-side plate of Ci is off the output. Ci is reset while rst_int and rst_win are both high, and the plate stays on the output from the reset window until int, so the first cycle after a reset has no opening of that switch. rst_win ends 0.2 us after int, when int already holds the plate on the output.

### Sequencer

| port | dir | width | function |
|---|---|---|---|
| clk_s | in | 1 | clock from clock_phases |
| rst_n | in | 1 | asynchronous reset, active low |
| start | in | 1 | a rising start begins a conversion from idle |
| track | in | 1 | at a rising start, skip the coarse search and convert once from n_start |
| n_start | in | 5 | n of a tracking conversion |
| bs | in | 1 | comparator decision |
| chop | out | 1 | bias amplifier chop phase, toggles every cycle |
| dem | out | 6 | one-hot, the single source of the cycle |
| sel | out | 31 | units on vq |
| inv | out | 1 | system-level chop polarity |
| swap_ci | out | 1 | orientation of Ci, a level equal to inv, changed only while rst_int is high |
| rst_int | out | 1 | Ci reset request, at each coarse step and at the start of each fine half |
| n | out | 5 | coarse code |
| count | out | 7 | fine count, 0 to 64, the sum of k - n over the fine cycles |
| done | out | 1 | result valid |
| edge | out | 1 | the count of a tracking conversion ended at 0, 1, 63 or 64 (at_edge in the RTL, since edge is a keyword) |

During reset every output holds a fixed value. In ngspice the sequencer runs through d_cosim on Icarus, and each output that reaches an analog block passes a kit sg13g2_buf_1 simulated as transistors.

### Leaf cells

| leaf | ports | current at tt |
|---|---|---|
| startup | vdd vss vp | 28 nA, its sink |
| bias_amp | vdd vss inp inn out chop | 3.0 uA, from its own resistor |
| bias_core | a b vss | from the sources |
| current_sources | vdd vss vp ia ib5 src0..src5 ipark ibias_ota ibias_vcm ibias_clk | 14 units and 2 half units of 90 nA |
| bipolar_core | vdd vss src0..src5 dem0..dem5 inv mv vq vpark | from the sources, switch wells on vpark |
| lv_switch | vdd vss vq mv inv lv | dynamic |
| cap_array | vdd vss sum vq vpark lv sel1..sel31 | dynamic |
| int_ota | vdd vss inp inn out ibias | 1.31 uA |
| int_switch | vdd vss sum out az int rst_int rst_win swap_ci hold | dynamic |
| comparator | vdd vss inp inn strobe az bs | 0.16 uA, its storage stages |
| clock_phases | vdd vss ibias clk strobe az int mv clk_s rst_win | 0.23 uA |
| vcm_ref | vdd vss ibias vcm | 90 nA, one unit |

The bias branches are half units (2 x 4 um) into diodes of 0.5 x 4 um for int_ota and clock_phases, and one whole unit straight into the diode stack of vcm_ref. Each leaf is an xschem schematic (xschem/) with a symbol. The Makefile netlists each leaf twice into build/: build/sim with the estimated wire loads (capacitors marked lvs_ignore) and build/lvs without them. The levels above are hand-written SPICE in spice/ (frontend, zoom_adc, bitzoom, and sequencer_io around the co-simulated sequencer).

## Departures from the plan

| item | plan | here | reason |
|---|---|---|---|
| bipolar_core ports | no park feed | the park unit feeds vpark directly at the level above | the park diode needs its unit |
| clock_phases, int_switch | no reset window | rst_win output and input | Ci is reset only while rst_int and rst_win are high (review case S5) |
| fine restart | after 16 equal decisions | after a complete run whose count is 0, 1, 63 or 64 | review cases S1 and S3 |
| fine halves | Ci reversed with its charge at the polarity change | Ci reset at the start of each half, travel cycles of k = n - 1 or n + 2 | a comparator offset of up to two fine steps left up to 0.33 of X in the count (review case X1); the quantization bound with no offset grows from 1/64 to 2/64 of X |
| bias amplifier | plain two-stage, 1 pF, biased by a branch of the loop | cascoded input pair and second-stage sink, 1.35 pF Miller capacitor, biased from the supply through an rhigh resistor of its own | offset of the unchopped second stage, and settling after each chop edge, which a branch of the loop spoiled by carrying the chop step into the second stage |
| npn13G2 | self-heating on | selft = 0 | the solver stalls near zero current and when cold, and the heating is a few mK |
| comparator | StrongARM | four offset-storing stages in front of a double-tail latch | StrongARM decisions on 0.3 mV depended on the time step, and a plain latch has about 10 mV of offset sigma (review case X1) |
| vcm | about 0.6 V | 0.46 to 0.50 V, one diode and an rhigh drop | a flat level over corners, and NMOS-only switches on sum and hold |
| int_ota | two-stage | folded cascode with boosted cascodes, 1.31 uA | gain above 80 dB with lv devices, compensated by its load |
| output-side switch of Ci | small transmission gate with dummies | NMOS of 0.32 um with a 0.15 um dummy | an off lv PMOS drain puts 13 pA into a plate at ff_hot, which no NMOS leak balances |

## Simulation cost

The coarse bench, 290 us of simulated time over 14 clock periods on one thread, counts its own solver timepoints over the eleven periods of the search (simulation_cost). The whole channel takes about 2,450 to 2,700 timepoints a clock period at every corner, against the 500 that a 20-minute conversion needs. In the CI run of 9f0e2ce the coarse runs took 85 to 92 s of CPU a period at tt, ss_hot and ff_hot and 148 s at ss_cold. A conversion at tt takes about 115 minutes of one core and a 64-cycle tracking run 90 to 101 minutes, and at ss_cold a tracking run takes 150 minutes and a conversion more than that. The CI run therefore lasts about as long as the conversion at tt plus about 8 minutes of netlisting and the Icarus test before it starts, about 125 minutes, which is over CI's limit of 120 minutes. The conversion bench's time-out is 180 minutes so that the run gives its figure, and the wall time stays open in signoff/pending with the cost. Every bench takes its step control from spice/solver.sp: second-order gear, reltol = 1e-5 and steps of at most 30 ns, and the co-simulated sequencer forces trtol to 1.

Looser control stops the transient. The kit's PSP103 MOS model applies no voltage limiting, so a step across an edge that the circuit times itself (a cell of the clock chain, the int_switch gates, the mv edge, the comparator latch) can throw a node to millions of volts, and ngspice retries the cut step from that iterate until the JUNCAP2 junction term of PSP103 takes the square root of a negative number (Design failures, 'Solver lost to NaN at edges that set no breakpoint'). The gate-stack and gate-logic nodes of int_switch, bipolar_core and lv_switch now carry 1 fF wire loads, which delay these stops, but none of the recorded relaxations (reltol 1e-4, xtrtol 7, xtrtol 3, a 60 ns limit, reltol 2e-5 with 40 ns) ran at every corner with fewer than 1,890 timepoints a period, so simulation_cost stays open with its figures in signoff/pending.

## Set-up

The project needs xschem, ngspice 45 with d_cosim, Icarus Verilog, the IHP SG13G2 kit under $PDK_ROOT and `signoff`, the sign-off command of this workplace. Only a last line of SIGNOFF PASS from `signoff run` is a sign-off; SIGNOFF OPEN means that every failing item is on the pending list.

A typical conversion, which prints n, count, the converted X and X of the core operating point, takes about 115 minutes of one core (`make typical` on commit 399127c, Results):

    make typical

A tracking conversion at each of the four corners (64 fine cycles from the coarse code of that corner), conversions at the other three locked corners, the coarse search over 20 mismatch samples at ss_cold, ss_hot and ff_hot, and a conversion of two mismatched dies at ss_hot take one to several hours of one core each, and Results records what they gave:

    make tracking
    make corners
    make mismatch
    make mismatch-conversion

The tests (netlists from source, the Icarus sequencer test, and `signoff run` on every configuration in signoff/, then the open items):

    make test

CI runs .ci/run, which checks the tools, builds from source and calls `make test`.
