# Correction logic: flow, logic bench and reset test

The correction logic (rtl/correction.sv) is placed and routed with sg13g2_stdcell by the stock OpenROAD flow scripts. Two command benches judge it. The logic bench runs the RTL against the converter model and runs a reset test in Icarus. The flow bench runs the flow, reads routed timing at the slow and fast corners, and reports the power of the routed netlist from the logic bench's own activity.

## Running the benches

    signoff sim signoff/numpipetrim.toml logic --out /tmp/logic/bench
    signoff sim signoff/numpipetrim.toml flow --out /tmp/flow/bench

Both benches declare no_corners and run once. The flow runs in an `orfs` folder under the bench's own run folder, so nothing is written into the repository. To run it by hand, use `python3 benches/flow.py --work /tmp/flow/run`. It takes about 70 s on 2 threads.

## Flow settings

The design configuration is flow/config.mk and the constraints are flow/constraint.sdc.

| Setting | Value | Reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | The RTL is SystemVerilog, and read_slang is built into Yosys. |
| CORNERS | slow fast | The flow repairs setup at the slow corner and hold at the fast one. |
| SLOW_LIB_FILES, FAST_LIB_FILES | sg13g2_stdcell 1.08 V 125 C, 1.32 V -40 C | The kit's own Liberty is used, which is newer than the copies inside the flow's platform folder (revision 0.1.4 against 0.1.3). |
| HOLD_SLACK_MARGIN, SETUP_SLACK_MARGIN | 0.1 ns | Repair leaves a little margin at both corners. |
| CORE_UTILIZATION, PLACE_DENSITY | 25 %, 0.6 | The die is 134.5 um square, most of it the platform's power ring margin. |
| MAKE_TRACKS, FASTROUTE_TCL | flow/make_tracks.tcl, flow/fastroute.tcl | Tracks at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, and a layer adjustment of 0.3. |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | The Liberty fanout limit of 8 also applies to the clock tree. |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | No decap cells are used as fill. |
| POST_FINAL_REPORT_TCL | flow/corner_reports.tcl | Writes check_setup and the routed setup and hold paths at each corner. |
| NUM_CORES | 2 | |

Timing is derated by 5 % early and late on cells and nets at both corners (set_timing_derate in the SDC). The clock uncertainty is 0.2 ns for setup and 0.05 ns for hold.

## Constraints

The clock clk has a period of 100 ns. The input delays of raw come from the clock edge to raw edge delays of the ramp bench in the clean-clone CI run of commit 983020e, measured on every raw edge after the 10 start-up cycles. The maximum is taken from the slow corners (ss_hot and ss_cold) and the minimum from the fast corner (ff_cold).

| Port | Changes after | -min (ns) | -max (ns) |
|---|---|---|---|
| raw[0], raw[1], raw[4], raw[5], raw[8], raw[9] (odd stages) | falling edge of clk | 0.442 | 1.602 |
| raw[12], raw[13], raw[14] (flash) | falling edge of clk | 0.442 | 1.602 |
| raw[2], raw[3], raw[6], raw[7], raw[10], raw[11] (even stages) | rising edge of clk | 0.472 | 1.486 |
| rst_n | rising edge of clk | 1.0 | 20.0 |

Each raw bit is captured half a period after the edge that launches it, so the raw paths have about 48 ns of slack. The input delays count from the clock at the port, because the converter macro and the logic share that clock. For this reason the flow does not source the SDC again after clock tree synthesis.

rst_n is asserted asynchronously, but it is assumed to be released by a register of the sensor's reset controller on a rising edge of clk. Its release is therefore timed as an input (recovery and removal checks), with 20 ns allowed for the controller and its wire. If the reset controller cannot promise this, a two-stage reset synchroniser must be added in front of the logic.

d and valid are taken by the sensor's read-out logic on the next rising edge of clk. The output delay is 30 ns at most (30 % of the period, for the read-out's wiring and setup time) and 0 ns at least, so that the read-out's hold time is left to its own clock tree. Inputs are driven by sg13g2_buf_2 and outputs are loaded with 10 fF.

## Logic bench

benches/logic_tb.sv drives the model (model/numpipetrim_model.sv) with one input a cycle and feeds the model's raw bus into the correction logic. Once valid is high, each code d is compared with the model's own code for the same sample.

| Phase | Samples | Input |
|---|---|---|
| Ramp | 1024 | -0.42 V to +0.42 V, 5 % past both ends of the 0.8 V full scale |
| Sine | 1024 | 31 cycles, 0.398 V amplitude |
| Over-range | 96 | alternating between the ends, 101 % to 175 % of half scale |

The bench runs twice. The first run uses the ideal model. The second run gives the sub-ADC comparators offsets of 45 mV and the flash comparators offsets of 18 mV, with signs alternating from stage to stage, so that the stages rely on their redundancy. The bench fails to run (exit 1) unless every sample is checked in both runs and the model's code takes all 256 values. Otherwise it prints failures, the number of mismatching samples over both runs.

benches/logic_reset_tb.sv drives random comparator decisions and asserts reset twice. The first assertion is at power-up, with raw unknown during reset. The second is in the middle of a cycle after 40 cycles of operation. Every bit of d and valid is sampled halfway through every half cycle, both during reset and for 40 cycles after each release. The test prints unknown_outputs, the number of bits found at x or z.

## Power

The flow bench runs the logic bench again on the routed netlist (6_final.v with the kit's cell models), with the ideal model, and dumps the activity of the correction instance to a VCD file. flow/power.tcl reads this file into OpenSTA on the routed design with the flow's extracted parasitics and the typical Liberty (1.2 V, 25 C). The bench fails unless every pin is annotated from the VCD and the routed netlist gives the model's code on every sample.

## Problems found and fixed

**Slow routing on the platform's tracks.** With the platform's own tracks and layer adjustment, global routing took 22 s and detailed routing 25 s. The platform's track pitches do not match the cells' grid. Tracks on the cells' grid and an adjustment of 0.3 bring these down to 4 s and 10 s, with the same result of 0 violations.

**Power from an RTL activity file.** A VCD of the RTL annotated only 26 of the 542 pins of the routed netlist, because synthesis renames the registers and adds buffers. OpenSTA propagated activity to the rest and reported 0.0371 mW. Simulating the routed netlist annotates every pin and gives 0.0326 mW, which is the figure reported.

**Coverage counted on the wrong side.** The logic bench first counted the codes reached on d. The planted carry fault then lost 16 of the 256 codes, so the bench stopped as if it could not be judged instead of reporting failures. The coverage now counts the model's codes.

**The model folder holds a runner.** model/ also contains numpipetrim_model_run.sv, a top-level runner with its own $finish. The benches compile only model/numpipetrim_model.sv.

**Scenes in this OpenROAD.** This build's OpenSTA takes -scenes where older versions took -corner, and read_liberty -corner fails with STA-0102 unless the corners are defined first. The reports therefore use report_checks -scenes.

## Planted fault

tests/faults/correction_carry.patch adds the last three stages and the flash in a four-bit sum before the first three stages, so the carry into weight 16 is lost. On a copy of the repository with the patch applied (after make cosim), `signoff sim signoff/numpipetrim.toml logic` printed failures = 2152 (1072 of 2144 samples with the ideal model and 1080 with offsets), and the logic_bench row was missed.

## Results

Figures from `signoff sim signoff/numpipetrim.toml flow --out /tmp/flow/bench` and `signoff sim signoff/numpipetrim.toml logic --out /tmp/logic/bench` (no_corners, judged at tt):

| Figure | Value | Where |
|---|---|---|
| setup_slack_ns | 29.243 | slow corner, recovery of rst_n at a falling-edge register |
| hold_slack_ns | 0.1233 | fast corner, fill[0] to itself |
| route_violations | 0 | detailed router's last count, equal to its marker report |
| logic_power_mw | 0.03262 | typical Liberty, ideal-model activity |
| failures | 0 | 2 runs of 2144 samples |
| unknown_outputs | 0 | 1521 output bits observed |

At the reference corners of the same run, the worst hold slack at the slow corner is 0.372 ns and the worst setup slack at the fast corner is 29.589 ns. The worst register path for setup, raw[13] to d[1] at the slow corner, has 46.4 ns of slack. The routed block has 35 registers, 11 clock buffers and 38 buffers from timing repair, and a cell area of 3023 um2.

The overlap add in rtl/correction.sv cannot exceed 255, because its largest sum is 2 × (64 + 32 + 16 + 8 + 4 + 2) + 3. Its clip to 255 is therefore never used, and neither model run reaches it.
