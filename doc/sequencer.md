# Sequencer

The wake-up sequencer (rtl/sequencer.sv) is the macro's only logic. It runs on ph1 and holds every block in power-down while enable is low. enable is its asynchronous active-low reset: it clears every flop and also gates the outputs directly, so they are in power-down from the first instant enable is low, before any ph1 edge. A two-flop synchronizer on enable starts a 6-bit count that saturates at 63, and three release flops open the resets and raise valid at fixed counts. In the macro it runs in ngspice through d_cosim (rtl/sequencer_cosim.sv, spice/sequencer.spice).

## Ports

| Port | Direction | Power-down | Function |
|---|---|---|---|
| ph1 | input | runs | clock, 2.56 MHz, rising edge |
| chop | input | runs | chop phase, sampled on ph1, so cca_reset opens in a chop-low half |
| enable | input | low | wake-up request, asynchronous; low resets the sequencer |
| bias_en | output | 0 | opens the bias |
| run | output | 0 | gates the clocks into the macro |
| cca_reset | output | 1 | holds the CCA in reset |
| int_reset | output | 1 | holds the integrators in reset |
| valid | output | 0 | data valid |

## Wake-up

Cycles are rising ph1 edges counted from the enable rise, the first edge after it being cycle 1. Times are the worst case, with enable rising just after a ph1 edge.

| Cycle | Time | Action |
|---|---|---|
| 2 | 0.8 us | bias_en and run rise |
| 22 or 23 | 9.0 us | cca_reset opens, on the first edge in a chop-low half |
| 27 | 10.5 us | int_reset opens |
| 50 | 19.5 us | valid rises |

A fall of enable returns every output to power-down at once, whatever the count.

Every flop but the synchronizer's first holds its reset value on the first ph1 edge after enable rises, so a release of the reset close to a ph1 edge can only delay the wake-up by one cycle. The flow therefore times no path from enable.

## Reset test

benches/sequencer_reset_tb.sv runs the RTL in Icarus with ph1 and chop running throughout. enable starts low at time zero and goes through two full wake-ups, one drop inside the synchronizer and one inside the count, with its edges placed mid-cycle and 3 ps before and after ph1 edges. The outputs are sampled every 0.25 ns, 10 ps off every stimulus edge, from 10 ps after time zero. benches/sequencer_reset.py compiles and runs it and prints three figures:

- unknown_outputs, samples with any output at x or z (row sequencer_reset);
- powerdown_errors, samples with enable low and an output off its power-down value (own row sequencer_powerdown);
- full_wakeups, wake-ups that reach valid with bias_en and run high and both resets open, which must be exactly two (own row sequencer_wakeups).

A failed compile or run, or a log without its summary line, fails the bench (meas/logic.py).

The flow bench runs the same test on the routed netlist (6_final.v) with the kit's cell Verilog models and prints the same figures with the prefix gate_ (own rows sequencer_gate_reset, sequencer_gate_powerdown and sequencer_gate_wakeups).

## Testbench

benches/sequencer_tb.sv checks the sequencer inside the real-number model of the macro (nanchop_model in rtl/modulator_model.sv, every parameter at its default, noise seed 1) in Icarus. The testbench generates the six clocks itself, each edge at the middle of its 0.1 ns ramp in benches/lib/clocks.sp, and they run throughout. The sequencer's outputs are read through hierarchical references into the model's sequencer instance. Every check is counted, and a failed one prints a line that starts with FAIL and names it.

vdd ramps linearly from 0 to 1.2 V over the first 10 us, so it is in range (1.14 V) from 9.5 us. Two macros see the same ramp. The first (dut) has enable low until 12.5 us and then runs the whole schedule. The second (held) has enable high from time zero.

| Check | Rule |
|---|---|
| power-down | from 1 ps after each enable fall until the next rise, bs, valid and the five sequencer outputs at their power-down values, with at least two rising edges of every clock in the interval |
| known outputs | no output at x or z while enable is high |
| wake-up | bias_en and run rise on the edge of cycle 2, cca_reset opens on the first chop-low edge from cycle 22 (so at 22 or 23), int_reset at 27, the sequencer's valid and the macro's valid at 50, each with exactly one change |
| wake-up time | valid at most 20.0 us after the enable rise |
| decode | the first 128 bits after valid, decoded within 1% of the input (the conversion rows' limit), or within 0.4 mV at 0 V |
| ramp, enable low | the sequencer's flops known before enable rises, bs and valid known while vdd is out of range |
| ramp, enable high | bs and valid unknown while vdd is out of range, valid still unknown with vdd in range until enable has been low, then a full wake-up |

The schedule of dut is fixed:

- a wake-up 2.5 us after the ramp;
- 25 wake-ups with the enable rise stepped over one chop period by 31.25 ns, and four more 3 ps before and after a ph1 edge in a chop-high and in a chop-low half, each with enable falling at its own phase;
- eight wake-ups cut short (in the synchronizer, 3 ps either side of cycle 2, in the count, 3 ps before cycle 22 and after cycle 23 on either side of the cca_reset release, 3 ps before cycles 27 and 50), each followed by a full wake-up;
- five conversions at inp - inn of +40, -40, 0, +50 and -50 mV.

Every full wake-up is judged one cycle after valid should have risen. The bits are read at ph2 falls with valid high and decoded as the conversion bench decodes them (meas/convert.py), a sinc2 of 64 over the last 127 bits times 0.8 V over the gain of 10.

The held macro shows why enable must stay low until vdd is in range. In the model, vdd reaches only a supply check that forces bs and valid unknown out of range. The sequencer's flops are unknown because every Icarus variable starts at x. With enable high from time zero, the synchronizer loads ones on the first ph1 edges, so bias_en and run rise even at vdd = 0, but the count and the release flops stay unknown and valid never rises. A fall of enable clears them, and the next wake-up is normal. The model has no flop that is upset when vdd leaves its range later in a run, so a supply dip with enable high is not covered.

benches/sequencer_tb.py compiles and runs the testbench with a 300 s time-out, recomputes each decode from its printed bits with meas/sinc.py, and prints failures, checks, worst_valid_us, worst_phase_ns (the enable phase of the latest valid, from the chop rise) and the five decodes (decoded_at_plus40_mv and so on). A compile or run error, a time-out, or a log with a missing or garbled summary, with FAIL lines that differ from its failure count, without a decode of +40, -40 and 0 mV, or with a decode that its bits do not give, fails the bench (meas/logic.py).

## Flow

benches/sequencer_flow.py runs the stock OpenROAD-flow-scripts in $FLOW_HOME on the ihp-sg13g2 platform, from synthesis (Yosys with its slang front end) to the final layout, with flow/sequencer.mk and flow/sequencer.sdc. The work folder is the bench's run folder under build/signoff, or build/sequencer_flow when the script is run alone, and is emptied first. The flow repairs at the platform's slow and fast corners (CORNERS = slow fast) with a hold margin of 0.1 ns, and the clock tree is built with clusters of at most 8 sinks, because of the Liberty fanout limit.

The constraints are:

- ph1 with a 390.625 ns period and 0.5 ns of setup uncertainty;
- chop arriving 192.625 ns after a ph1 rise, because it changes 198 ns before the next;
- outputs settled 188 ns after the ph1 rise, while ph1 is high;
- a false path from enable, for the reason given under Wake-up.

Sign-off timing reads the final database, its SDC and the SPEF from OpenRCX in one OpenROAD session for each corner, with that corner's Liberty alone (flow/sequencer_sta.tcl). The 5% derate is `set_timing_derate -late 1.05` and `set_timing_derate -early 0.95`, which scale every cell and net delay on data and clock paths alike. The routing figure is the last violation count of the detailed router's log (meas/flow.py).

## Results

Run with `signoff sim signoff/nanchop.toml sequencer_reset --corner tt`, `signoff sim signoff/nanchop.toml sequencer_tb --corner tt` and `signoff sim signoff/nanchop.toml sequencer_flow --corner tt` (`make sequencer-reset`, `make sequencer-tb`, `make sequencer-flow`). The corner is a label only, because the three benches have no_corners. The reset figures come from the RTL, the testbench's from the RTL inside the real-number model, the gate_ figures from the routed netlist, and the slacks from the routed layout with extracted parasitics.

The row figures below were printed alike by the runs by hand and by the clean-clone CI runs of 0a0ea47 and 1d50a59, which also caught the planted fault (77,165 unknown samples). The sample count of the reset test comes from a run by hand, because the bench does not print it. The decodes, with the model's defaults set to the tt parameters of the neutralized circuit, are those of the CI run of 1d50a59.

| Row | Limit | Figure |
|---|---|---|
| sequencer_reset | 0 | 0 of 266,417 samples |
| sequencer_powerdown (own) | 0 | 0 |
| sequencer_wakeups (own) | 2 | 2 |
| sequencer_bench | 0 | 0 failures in 623 checks |
| sequencer_routing | 0 | 0 violations |
| sequencer_slow_setup | ≥ 0 ns | 186.15 ns |
| sequencer_slow_hold | ≥ 0 ns | 0.312 ns |
| sequencer_fast_setup | ≥ 0 ns | 186.90 ns |
| sequencer_fast_hold | ≥ 0 ns | 0.131 ns |
| sequencer_gate_reset, sequencer_gate_powerdown (own) | 0 | 0, 0 |
| sequencer_gate_wakeups (own) | 2 | 2 |

In the testbench the latest valid came 19.5312 us after the enable rise, with enable 3 ps after a ph1 edge in a chop-high half (198.003 ns after the chop rise). The decodes are below. They hold the model's default CCA gain of 9.98, 0.2% under the nominal 10, and one step of the decode is 0.039 mV.

| inp - inn | Decoded | Error |
|---|---|---|
| +50 mV | 49.9219 mV | -0.16% |
| +40 mV | 39.9609 mV | -0.10% |
| 0 mV | -0.0391 mV | -0.039 mV |
| -40 mV | -39.9609 mV | -0.10% |
| -50 mV | -49.9609 mV | -0.08% |

The layout holds 60 cells, 11 of them flops, in a 101.8 um square die, with no hold buffers. The reset test takes about 1 s, and the testbench 1.7 s of wall time and 1.9 CPU seconds. The flow bench took about 80 s of wall time and 1.4 CPU minutes on one core.

The setup slack is large because the outputs have half a period and the count logic is short. The hold slack at the fast corner is the synchronizer's direct flop-to-flop path.

## Planted fault

tests/faults/ready_reset_dropped.patch leaves the ready flop out of the asynchronous reset. valid is then unknown from the first enable rise until cycle 50, and the reset test counted 77,165 unknown samples on the RTL. The same slip on the routed netlist (ready's RESET_B tied high) gave the same count. The fault was run alone through `signoff run --only faults` on a configuration that holds only this bench, row and fault: caught by spec:sequencer_reset. The testbench, run by hand on the same patch, counted 98 failures.
