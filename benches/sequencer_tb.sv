// Self-checking testbench of the wake-up sequencer around the real-number model.
`timescale 1ns / 1ps

module sequencer_tb;

  localparam real     Vref      = 0.8;
  localparam int      Phases    = 16;       // enable edges spread over one chop period
  localparam realtime ChopCycle = 781.25;
  localparam realtime WakeLimit = 20000.0;  // enable edge to valid, ns
  localparam real     Tolerance = 0.01;     // conversion error, share of the input

  logic chop, ph1, ph1e, ph2, ph2d, dcp, enable, bs, valid;
  real  vdd, inp, inn;
  int   failures = 0;
  int   edge_count;
  realtime enabled_at;

  model_clocks clocks (.chop, .ph1, .ph1e, .ph2, .ph2d, .dcp);

  nanchop_model dut (
      .vdd, .inp, .inn, .chop, .dcp, .ph1, .ph1e, .ph2, .ph2d, .enable, .bs, .valid);

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %.3f ns: %s", $realtime, what);
  endtask

  // ph1 rising edges since enable rose, the state read just after each
  always @(posedge ph1) if (enable) edge_count++;

  // WAKE-UP
  // Each output is read 1 ns after every ph1 edge up to cycle 50.
  task automatic wake_up(input realtime offset, input real vin_mv);
    int   cca_open_at, int_open_at, run_at, valid_at;
    logic chop_at_open;
    realtime valid_time;
    cca_open_at = 0;
    int_open_at = 0;
    run_at = 0;
    valid_at = 0;
    inp = vin_mv * 1.0e-3;
    @(posedge ph1);
    #(offset);
    edge_count = 0;
    enable = 1'b1;
    enabled_at = $realtime;
    while (valid_at == 0 && edge_count < 60) begin
      @(posedge ph1);
      #1;
      if (run_at == 0 && dut.run) run_at = edge_count;
      if (dut.run !== dut.bias_en) fail("run and bias_en differ");
      if (cca_open_at == 0 && dut.cca_reset === 1'b0) begin
        cca_open_at = edge_count;
        chop_at_open = chop;
      end
      if (int_open_at == 0 && dut.int_reset === 1'b0) int_open_at = edge_count;
      if (valid === 1'b1) begin
        valid_at = edge_count;
        valid_time = $realtime - 1.0 - enabled_at;
      end
    end
    if (run_at != 2) fail($sformatf("bias_en and run rose at ph1 cycle %0d, not 2", run_at));
    if (cca_open_at != 22 && cca_open_at != 23)
      fail($sformatf("cca_reset opened at cycle %0d, not 22 or 23", cca_open_at));
    if (chop_at_open !== 1'b0) fail("cca_reset opened in a chop-high half");
    if (int_open_at != 27) fail($sformatf("int_reset opened at cycle %0d, not 27", int_open_at));
    if (valid_at != 50) fail($sformatf("valid rose at cycle %0d, not 50", valid_at));
    if (valid_time > WakeLimit) fail($sformatf("valid %.1f ns after enable", valid_time));
    $display("enable at +%.3f ns: run %0d, cca_reset %0d, int_reset %0d, valid %0d, %.1f ns",
             offset, run_at, cca_open_at, int_open_at, valid_at, valid_time);
  endtask

  // CONVERSION
  // A sinc2 of 2 x 64 over the first 127 bits after valid, read late in ph2
  task automatic conversion(input real vin_mv);
    real sum, decoded;
    sum = 0.0;
    for (int n = 0; n < 127; n++) begin
      @(negedge ph2);
      if (bs !== 1'b0 && bs !== 1'b1) fail("bs unknown after valid");
      sum += (n < 64 ? n + 1 : 127 - n) * (bs ? 1.0 : -1.0);
    end
    decoded = Vref * sum / 4096.0 / dut.Gain * 1.0e3;
    if ((decoded - vin_mv) > Tolerance * (vin_mv < 0 ? -vin_mv : vin_mv) || (vin_mv - decoded) > Tolerance * (vin_mv < 0 ? -vin_mv : vin_mv))
      fail($sformatf("decoded %.4f mV for %.4f mV", decoded, vin_mv));
    $display("decoded %.4f mV for %.4f mV", decoded, vin_mv);
  endtask

  // POWER-DOWN
  task automatic power_down(input realtime offset);
    #(offset);
    enable = 1'b0;
    #0.01;
    if (dut.bias_en !== 1'b0 || dut.run !== 1'b0 || valid !== 1'b0 || bs !== 1'b0
        || dut.cca_reset !== 1'b1 || dut.int_reset !== 1'b1)
      fail("outputs not in power-down at once when enable fell");
    repeat (4) @(posedge ph1);
    #1;
    if (dut.run !== 1'b0 || valid !== 1'b0 || dut.cca_reset !== 1'b1 || dut.int_reset !== 1'b1)
      fail("power-down not held while enable is low");
  endtask

  // SUPPLY RAMP
  // vdd rises from 0 to 1.2 V in 10 us while enable is held as given, then
  // enable is high for 60 cycles.
  task automatic ramp(input logic enable_during, output logic unknown_seen);
    unknown_seen = 1'b0;
    enable = enable_during;
    for (int step = 0; step <= 100; step++) begin
      vdd = 1.2 * step / 100.0;
      #100;
      if (^{bs, valid} === 1'bx) unknown_seen = 1'b1;
    end
    enable = 1'b1;
    repeat (60) begin
      @(negedge ph2);
      if (^{bs, valid, dut.run, dut.cca_reset, dut.int_reset} === 1'bx) unknown_seen = 1'b1;
    end
    enable = 1'b0;
    vdd = 0.0;
  endtask

  // The flops of the sequencer power up unknown.
  task automatic power_up_unknown();
    force dut.sequencer.sync_first = 1'bx;
    force dut.sequencer.sync_second = 1'bx;
    force dut.sequencer.count = 'x;
    force dut.sequencer.cca_hold = 1'bx;
    force dut.sequencer.int_hold = 1'bx;
    force dut.sequencer.ready = 1'bx;
    #0.01;
    release dut.sequencer.sync_first;
    release dut.sequencer.sync_second;
    release dut.sequencer.count;
    release dut.sequencer.cca_hold;
    release dut.sequencer.int_hold;
    release dut.sequencer.ready;
  endtask

  initial begin
    logic unknown;
    inn = 0.0;
    inp = 0.0;
    vdd = 0.0;

    // SUPPLY RAMP
    // With enable held high the flops keep their power-up state and the
    // outputs stay unknown, which is why enable must be low until vdd is in
    // range. With enable low through the ramp every output is defined.
    ramp(1'b1, unknown);
    if (!unknown) fail("enable held high through the supply ramp left every output defined");
    $display("ramp with enable high: outputs %s", unknown ? "unknown" : "defined");
    power_up_unknown();
    ramp(1'b0, unknown);
    if (unknown) fail("an output was unknown although enable was low through the supply ramp");
    $display("ramp with enable low: outputs %s", unknown ? "unknown" : "defined");

    // WAKE-UP, CONVERSION AND POWER-DOWN AT EACH ENABLE PHASE
    vdd = 1.2;
    #2000;
    for (int k = 0; k < Phases; k++) begin
      // 50 ps past the ph1 edge, so that enable never rises with it
      wake_up(k * ChopCycle / Phases + 0.05, (k % 2) ? -37.5 : 42.0 - k);
      conversion((k % 2) ? -37.5 : 42.0 - k);
      power_down(k * 24.4);
      #(1000);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
