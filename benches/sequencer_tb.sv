// Self-checking testbench of the wake-up sequencer inside the real-number model of the macro.
`timescale 1ns / 1ps

// Icarus 13 gives $isunknown of a concatenation of single bits as 1 even when
// every bit is known, so the benches reduce the bits instead.
package bench_logic;
  function automatic bit known(input logic [63:0] value);
    return (^value) !== 1'bx;
  endfunction
endpackage

// WAKE-UP AND POWER-DOWN MONITOR
// Follows one macro from its enable. Every enable fall is checked 1 ps later
// and for the whole time that enable stays low, and judge() checks a full
// wake-up once valid should have risen.
module wake_monitor
  import bench_logic::*;
#(
    parameter string Name = "macro"
) (
    input logic enable,
    input logic chop,
    input logic ph1,
    input logic ph1e,
    input logic ph2,
    input logic ph2d,
    input logic dcp,
    input logic bias_en,
    input logic run,
    input logic cca_reset,
    input logic int_reset,
    input logic ready,     // the sequencer's own valid
    input logic valid,
    input logic bs
);

  localparam int Cycles = 63;
  localparam int Outputs = 7;
  localparam realtime ValidLimit = 20000.0;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail = "");
    checks++;
    if (!ok) begin
      failures++;
      if (detail.len() == 0) $display("FAIL %s: %s", Name, name);
      else $display("FAIL %s: %s (%s)", Name, name, detail);
    end
  endtask

  logic [Outputs-1:0] outputs, previous;
  assign outputs = {bias_en, run, cca_reset, int_reset, ready, valid, bs};
  localparam logic [Outputs-1:0] PowerDown = 7'b0011000;

  function automatic string output_name(input int index);
    case (index)
      0: return "bias_en";
      1: return "run";
      2: return "cca_reset";
      3: return "int_reset";
      4: return "ready";
      5: return "valid";
      default: return "bs";
    endcase
  endfunction

  // WAKE-UP RECORD
  realtime rose, fell;
  realtime edge_at[1:Cycles];
  logic    chop_at[1:Cycles];
  int      cycle;
  int      changes[Outputs];
  realtime changed_at[Outputs];
  bit      awake = 0;
  bit      unknown_seen;
  realtime unknown_at;
  realtime worst_valid_ns = 0.0;
  realtime worst_phase = 0.0;     // from the chop rise

  bit      asleep = 0;
  bit      off_seen;
  realtime off_at;
  logic [Outputs-1:0] off_value;
  int      clock_edges[6];
  int      intervals = 0;

  // A wake-up starts at an enable rise after time zero, so that a macro
  // powered up with enable high starts none.
  always @(posedge enable) if ($realtime > 0.0) begin
    if (asleep) close_powerdown();
    rose = $realtime;
    cycle = 0;
    awake = 1;
    unknown_seen = 0;
    for (int k = 0; k < Outputs; k++) changes[k] = 0;
  end

  always @(posedge ph1)
    if (awake && enable === 1'b1) begin
      cycle++;
      if (cycle <= Cycles) begin
        edge_at[cycle] = $realtime;
        chop_at[cycle] = chop;
      end
    end

  always @(outputs) begin
    if (awake) begin
      for (int k = 0; k < Outputs; k++)
        if (outputs[Outputs-1-k] !== previous[Outputs-1-k]) begin
          changes[k]++;
          changed_at[k] = $realtime;
        end
      if (!known(outputs) && !unknown_seen) begin
        unknown_seen = 1;
        unknown_at = $realtime;
      end
    end
    previous = outputs;
  end

  function automatic int cycle_of(input realtime instant);
    for (int k = 1; k <= Cycles && k <= cycle; k++) if (edge_at[k] == instant) return k;
    return 0;
  endfunction

  task automatic rises_at(input string label, input int index, input logic level, input int expected);
    int seen;
    seen = changes[index] == 0 ? 0 : cycle_of(changed_at[index]);
    check(changes[index] == 1 && outputs[Outputs-1-index] === level && seen == expected,
          $sformatf("%s: %s %s at cycle %0d", label, output_name(index), level ? "rises" : "opens", expected),
          $sformatf("%0d changes, last at %.3f ns, cycle %0d, now %b", changes[index],
                    changed_at[index], seen, outputs[Outputs-1-index]));
  endtask

  task automatic judge(input string label);
    int release_cycle, seen;
    realtime delay, phase;

    check(cycle >= 50, $sformatf("%s: 50 ph1 cycles seen", label), $sformatf("%0d", cycle));
    check(!unknown_seen, $sformatf("%s: outputs known while enable is high", label),
          $sformatf("first unknown at %.3f ns", unknown_at));

    rises_at(label, 0, 1'b1, 2);
    rises_at(label, 1, 1'b1, 2);

    // cca_reset opens on the first chop-low edge from cycle 22
    release_cycle = chop_at[22] ? 23 : 22;
    seen = changes[2] == 0 ? 0 : cycle_of(changed_at[2]);
    check(changes[2] == 1 && cca_reset === 1'b0 && seen == release_cycle && seen <= 23
          && chop_at[seen] === 1'b0,
          $sformatf("%s: cca_reset opens on the first chop-low edge from cycle 22", label),
          $sformatf("%0d changes, cycle %0d, chop there %b", changes[2], seen,
                    seen > 0 ? chop_at[seen] : 1'bx));

    rises_at(label, 3, 1'b0, 27);
    rises_at(label, 4, 1'b1, 50);
    rises_at(label, 5, 1'b1, 50);

    delay = changes[5] == 0 ? 1.0e9 : changed_at[5] - rose;
    check(delay <= ValidLimit, $sformatf("%s: valid within 20.0 us", label),
          $sformatf("%.4f us", delay * 1.0e-3));
    phase = rose - 0.05 - 781.25 * $floor((rose - 0.05) / 781.25);
    if (delay > worst_valid_ns) begin
      worst_valid_ns = delay;
      worst_phase = phase;
    end
    $display("wake-up %s %s: enable rose at %.3f ns, %.3f ns into the chop period, cca_reset opened at cycle %0d, valid after %.4f us",
             Name, label, rose, phase, seen, delay * 1.0e-3);
  endtask

  // POWER-DOWN
  task automatic open_powerdown();
    asleep = 1;
    off_seen = 0;
    fell = $realtime;
    for (int k = 0; k < 6; k++) clock_edges[k] = 0;
  endtask

  task automatic close_powerdown();
    int fewest;
    fewest = clock_edges[0];
    for (int k = 1; k < 6; k++) if (clock_edges[k] < fewest) fewest = clock_edges[k];
    intervals++;
    check(!off_seen, $sformatf("power-down %0d: outputs held from %.3f to %.3f ns", intervals,
                               fell, $realtime),
          $sformatf("%b at %.3f ns", off_value, off_at));
    check(fewest >= 2, $sformatf("power-down %0d: every clock running", intervals),
          $sformatf("fewest edges %0d", fewest));
    asleep = 0;
  endtask

  initial begin
    #0.005;
    if (enable === 1'b0) begin
      open_powerdown();
      fell = 0.0;
      if (outputs !== PowerDown) begin
        off_seen = 1;
        off_at = $realtime;
        off_value = outputs;
      end
    end
  end

  always @(negedge enable) begin
    if (awake) begin
      awake = 0;
      check(!unknown_seen, $sformatf("outputs known while enable was high from %.3f ns", rose),
            $sformatf("first unknown at %.3f ns", unknown_at));
    end
    open_powerdown();
    #0.001;
    check(outputs === PowerDown, $sformatf("power-down at once after enable fell at %.3f ns", fell),
          $sformatf("%b", outputs));
  end

  always @(outputs or enable)
    if (asleep && $realtime > fell && outputs !== PowerDown && !off_seen) begin
      off_seen = 1;
      off_at = $realtime;
      off_value = outputs;
    end

  always @(posedge chop) if (asleep) clock_edges[0]++;
  always @(posedge ph1) if (asleep) clock_edges[1]++;
  always @(posedge ph1e) if (asleep) clock_edges[2]++;
  always @(posedge ph2) if (asleep) clock_edges[3]++;
  always @(posedge ph2d) if (asleep) clock_edges[4]++;
  always @(posedge dcp) if (asleep) clock_edges[5]++;

  task automatic finish();
    if (asleep) close_powerdown();
  endtask

endmodule


// TESTBENCH
module sequencer_tb;
  import bench_logic::*;

  localparam realtime Cycle = 390.625;   // ph1
  localparam realtime Chop = 781.25;
  localparam realtime Ph1Rise = 198.05;
  localparam realtime RampNs = 10000.0;  // vdd from 0 to 1.2 V
  localparam realtime RampStep = 10.0;
  localparam realtime Asleep = 2600.0;   // low time between wake-ups
  localparam int      Decimation = 64;
  localparam real     Reference = 0.8;
  localparam real     Gain = 10.0;
  // decode tolerance, the conversion rows' 1%, and 1% of 40 mV at 0 V
  localparam real     Tolerance = 0.01;
  localparam real     ZeroToleranceMv = 0.4;

  logic chop, ph1, ph1e, ph2, ph2d, dcp;
  logic enable = 1'b0;
  logic held_enable = 1'b1;
  real  vdd = 0.0;
  real  inp = 0.0;
  real  inn = 0.0;
  wire  bs, valid, held_bs, held_valid;

  int checks = 0;
  int failures = 0;

  task automatic check(input bit ok, input string name, input string detail = "");
    checks++;
    if (!ok) begin
      failures++;
      if (detail.len() == 0) $display("FAIL %s", name);
      else $display("FAIL %s (%s)", name, detail);
    end
  endtask

  bench_clocks clocks (.chop, .ph1, .ph1e, .ph2, .ph2d, .dcp);

  // MACROS
  // held sees the same supply ramp with enable high from time zero.
  nanchop_model dut (
      .vdd, .inp, .inn, .chop, .dcp, .ph1, .ph1e, .ph2, .ph2d, .enable, .bs, .valid);

  nanchop_model held (
      .vdd, .inp, .inn, .chop, .dcp, .ph1, .ph1e, .ph2, .ph2d, .enable(held_enable),
      .bs(held_bs), .valid(held_valid));

  wake_monitor #(.Name("dut")) monitor (
      .enable, .chop, .ph1, .ph1e, .ph2, .ph2d, .dcp,
      .bias_en(dut.sequencer.bias_en), .run(dut.sequencer.run),
      .cca_reset(dut.sequencer.cca_reset), .int_reset(dut.sequencer.int_reset),
      .ready(dut.sequencer.valid), .valid, .bs);

  wake_monitor #(.Name("held")) held_monitor (
      .enable(held_enable), .chop, .ph1, .ph1e, .ph2, .ph2d, .dcp,
      .bias_en(held.sequencer.bias_en), .run(held.sequencer.run),
      .cca_reset(held.sequencer.cca_reset), .int_reset(held.sequencer.int_reset),
      .ready(held.sequencer.valid), .valid(held_valid), .bs(held_bs));

  // TIMING
  task automatic reach(input realtime instant);
    if (instant < $realtime) $fatal(1, "sequencer_tb: schedule goes back to %.3f ns", instant);
    #(instant - $realtime);
  endtask

  function automatic realtime chop_rise(input int period);
    return 0.05 + period * Chop;
  endfunction

  // k-th rising ph1 edge after an instant, the first being cycle 1
  function automatic realtime ph1_edge(input realtime after, input int k);
    return Ph1Rise + ($floor((after - Ph1Rise) / Cycle) + k) * Cycle;
  endfunction

  function automatic int next_period();
    return int'($floor(($realtime - 0.05) / Chop)) + 1;
  endfunction

  // WAKE-UPS
  // A full wake-up is judged one cycle after valid should rise, and enable
  // falls at the given offset from the next chop rise.
  task automatic wake(input string label, input realtime offset, input realtime drop_offset);
    realtime rise_at;
    rise_at = chop_rise(next_period()) + offset;
    reach(rise_at);
    enable = 1'b1;
    reach(ph1_edge(rise_at, 51) + 1.0);
    monitor.judge(label);
    reach(chop_rise(next_period()) + drop_offset);
    enable = 1'b0;
    reach($realtime + Asleep);
  endtask

  // A wake-up cut short at a given offset from the k-th ph1 edge.
  task automatic abort(input realtime offset, input int k, input realtime from_edge);
    realtime rise_at;
    rise_at = chop_rise(next_period()) + offset;
    reach(rise_at);
    enable = 1'b1;
    reach(ph1_edge(rise_at, k) + from_edge);
    enable = 1'b0;
    reach($realtime + Asleep);
  endtask

  // CONVERSION
  // The first 2 x 64 bits read at ph2 falls with valid high, decoded by the
  // sinc2 of meas/sinc.py over the last 127 of them.
  function automatic real sinc2(input logic [2*Decimation-1:0] taken);
    real weight, sum;
    sum = 0.0;
    for (int k = 0; k < 2 * Decimation - 1; k++) begin
      weight = (k < Decimation ? k + 1 : 2 * Decimation - 1 - k);
      sum += weight * (taken[k + 1] ? 1.0 : -1.0);
    end
    return sum / (Decimation * Decimation);
  endfunction

  task automatic convert(input string label, input real input_mv);
    realtime rise_at;
    logic [2*Decimation-1:0] taken;
    int count, waited, unknown_bits;
    real decoded_mv, error_mv, allowed_mv;
    string text;

    inp = input_mv * 0.5e-3;
    inn = -input_mv * 0.5e-3;
    rise_at = chop_rise(next_period()) + 123.4;
    reach(rise_at);
    enable = 1'b1;

    count = 0;
    waited = 0;
    unknown_bits = 0;
    text = "";
    while (count < 2 * Decimation && waited < 60 + 2 * Decimation) begin
      @(negedge ph2);
      waited++;
      if (valid === 1'b1) begin
        taken[count] = bs;
        if (bs !== 1'b0 && bs !== 1'b1) unknown_bits++;
        text = {text, bs === 1'b1 ? "1" : bs === 1'b0 ? "0" : "x"};
        count++;
      end
    end
    monitor.judge(label);
    check(count == 2 * Decimation && unknown_bits == 0,
          $sformatf("%s: 128 known bits with valid high", label),
          $sformatf("%0d bits, %0d unknown", count, unknown_bits));

    decoded_mv = sinc2(taken) * Reference / Gain * 1.0e3;
    error_mv = decoded_mv - input_mv;
    allowed_mv = input_mv == 0.0 ? ZeroToleranceMv : Tolerance * (input_mv < 0 ? -input_mv : input_mv);
    check((error_mv < 0 ? -error_mv : error_mv) <= allowed_mv,
          $sformatf("%s: decoded within %.3f mV", label, allowed_mv),
          $sformatf("%.4f mV", decoded_mv));
    $display("decode %s: input %.3f mV, decoded %.4f mV, bits %s", label, input_mv, decoded_mv, text);

    reach(chop_rise(next_period()) + 300.0);
    enable = 1'b0;
    inp = 0.0;
    inn = 0.0;
    reach($realtime + Asleep);
  endtask

  // SUPPLY RAMP
  initial begin
    for (real t = RampStep; t <= RampNs; t += RampStep) begin
      #(RampStep);
      vdd = 1.2 * t / RampNs;
    end
  end

  // While vdd is out of range with enable high, the port rule gives no
  // defined output, and the model shows bs and valid unknown. With enable
  // held high from power-up the sequencer's flops are never reset, so valid
  // stays unknown after vdd is in range until enable has been low.
  int  ramp_samples = 0, held_samples = 0;
  bit  held_known_low = 0, held_known_high = 0, ramp_defined = 1;
  realtime known_low_at, known_high_at;
  localparam realtime HeldFall = 40000.3;

  initial begin
    #0.011;
    while ($realtime < HeldFall) begin
      if (vdd < 1.14) begin
        ramp_samples++;
        if (!held_known_low && (held_valid !== 1'bx || held_bs !== 1'bx)) begin
          held_known_low = 1;
          known_low_at = $realtime;
        end
      end else begin
        held_samples++;
        if (!held_known_high && held_valid !== 1'bx) begin
          held_known_high = 1;
          known_high_at = $realtime;
        end
      end
      if (vdd < 1.14 && enable === 1'b0 && !known({bs, valid})) ramp_defined = 0;
      #0.5;
    end
  end

  // SCHEDULE
  localparam int Phases = 25;
  realtime phase;

  initial begin
    // power-up with enable low, raised 2.5 us after the ramp
    reach(chop_rise(15) + 0.3);
    check(known({dut.sequencer.sync_first, dut.sequencer.sync_second, dut.sequencer.count,
                 dut.sequencer.cca_hold, dut.sequencer.int_hold, dut.sequencer.ready}),
          "ramp with enable low: sequencer state known before enable rises");
    check(ramp_defined && ramp_samples > 0,
          "ramp with enable low: bs and valid known while vdd is out of range");
    wake("ramp", 0.3, 31.25 * 7 + 1.3);

    // enable phase over one chop period, then 3 ps either side of a ph1 edge
    // in each chop half, with the falls on their own phases
    for (int step = 0; step < Phases; step++) begin
      phase = step * Chop / Phases;
      wake($sformatf("phase %.3f", phase), phase, ((step * 7) % Phases) * Chop / Phases + 11.3);
    end
    wake("3 ps before a chop-high ph1 edge", Ph1Rise - 0.05 - 0.003, Ph1Rise - 0.05 - 0.003);
    wake("3 ps after a chop-high ph1 edge", Ph1Rise - 0.05 + 0.003, Ph1Rise - 0.05 + 0.003);
    wake("3 ps before a chop-low ph1 edge", Ph1Rise - 0.05 + Cycle - 0.003, Ph1Rise - 0.05 + Cycle - 0.003);
    wake("3 ps after a chop-low ph1 edge", Ph1Rise - 0.05 + Cycle + 0.003, Ph1Rise - 0.05 + Cycle + 0.003);

    // enable cut short at each step of the wake-up, each followed by a full one
    abort(50.0, 1, 100.0);
    wake("after a drop in the synchronizer", 80.0, 400.0);
    abort(250.0, 2, -0.003);
    wake("after a drop 3 ps before cycle 2", 330.0, 520.0);
    abort(450.0, 2, 0.003);
    wake("after a drop 3 ps after cycle 2", 610.0, 60.0);
    abort(700.0, 12, 150.0);
    wake("after a drop in the count", 20.0, 700.0);
    abort(140.0, 22, -0.003);
    wake("after a drop 3 ps before cycle 22", 520.0, 200.0);
    abort(560.0, 23, 0.003);
    wake("after a drop 3 ps after cycle 23", 290.0, 380.0);
    abort(380.0, 27, -0.003);
    wake("after a drop 3 ps before cycle 27", 700.0, 170.0);
    abort(90.0, 50, -0.003);
    wake("after a drop 3 ps before cycle 50", 410.0, 640.0);

    // bitstream
    convert("+40 mV", 40.0);
    convert("-40 mV", -40.0);
    convert("0 mV", 0.0);
    convert("+50 mV", 50.0);
    convert("-50 mV", -50.0);

    monitor.finish();
    held_monitor.finish();
    $display("sequencer testbench finished: checks=%0d failures=%0d worst_valid_us=%.4f worst_phase_ns=%.3f",
             checks + monitor.checks + held_monitor.checks,
             failures + monitor.failures + held_monitor.failures,
             monitor.worst_valid_ns * 1.0e-3, monitor.worst_phase);
    $finish;
  end

  // ENABLE HELD HIGH THROUGH THE RAMP
  realtime held_rise;

  initial begin
    reach(HeldFall);
    check(ramp_samples > 0 && !held_known_low,
          "held enable: bs and valid unknown while vdd is out of range",
          $sformatf("known at %.3f ns", known_low_at));
    check(held_samples > 0 && !held_known_high,
          "held enable: valid still unknown with vdd in range until enable is lowered",
          $sformatf("known at %.3f ns", known_high_at));
    held_enable = 1'b0;
    reach($realtime + Asleep);
    held_rise = chop_rise(next_period()) + 444.4;
    reach(held_rise);
    held_enable = 1'b1;
    reach(ph1_edge(held_rise, 51) + 1.0);
    held_monitor.judge("after enable was lowered");
    held_enable = 1'b0;
  end

  initial begin
    #3.0e6;
    $display("sequencer testbench time-out at %.3f ns", $realtime);
    $fatal(1);
  end

endmodule
