// Reset test of the sequencer: every output known, and in power-down while enable is low.
`timescale 1ns / 1ps

module sequencer_reset_tb;

  localparam real Period = 390.625;  // ph1
  localparam real Step = 0.25;       // output sampling
  localparam int  Shown = 20;        // failures printed in full

  // ph1 is high from 198 to 386 ns after each chop edge.
  logic chop = 1'b1;
  logic ph1 = 1'b0;
  logic enable = 1'b0;
  wire  bias_en, run, cca_reset, int_reset, valid;

  int samples = 0;
  int unknown = 0;
  int powerdown = 0;
  int wakeups = 0;

  sequencer dut (
      .ph1      (ph1),
      .chop     (chop),
      .enable   (enable),
      .bias_en  (bias_en),
      .run      (run),
      .cca_reset(cca_reset),
      .int_reset(int_reset),
      .valid    (valid)
  );

  // CLOCKS
  always #(Period) chop = ~chop;

  initial begin
    #198.0;
    forever begin
      ph1 = 1'b1;
      #188.0 ph1 = 1'b0;
      #(Period - 188.0);
    end
  end

  // ENABLE
  // Edges fall mid-cycle, 3 ps before and after a ph1 edge, and inside the
  // synchronizer and the count. rising(k) is the k-th rising ph1 edge.
  function automatic real rising(input int k);
    return 198.0 + k * Period;
  endfunction

  task automatic reach(input real instant);
    #(instant - $realtime);
  endtask

  initial begin
    // full wake-up
    reach(2000.3);
    enable = 1'b1;
    reach(24000.7);
    enable = 1'b0;

    // dropped inside the synchronizer
    reach(rising(70) - 0.003);
    enable = 1'b1;
    reach(rising(70) + 100.0);
    enable = 1'b0;

    // dropped inside the count
    reach(rising(80) + 42.7);
    enable = 1'b1;
    reach(rising(92) + 0.003);
    enable = 1'b0;

    // second full wake-up
    reach(rising(100) + 0.003);
    enable = 1'b1;
    reach(rising(160) - 0.003);
    enable = 1'b0;

    reach(rising(170));
    $display("reset test finished: samples=%0d unknown=%0d powerdown=%0d wakeups=%0d",
             samples, unknown, powerdown, wakeups);
    $finish;
  end

  // CHECKS
  // Samples fall 0.01 ns past every quarter nanosecond, so none shares a time
  // step with a stimulus edge. The first is 10 ps after time zero, where
  // enable starts low.
  logic [4:0] outputs;
  assign outputs = {bias_en, run, cca_reset, int_reset, valid};

  initial begin
    #0.01;
    forever begin
      samples++;
      if ($isunknown(outputs)) begin
        unknown++;
        if (unknown <= Shown)
          $display("unknown at %0.3f ns: enable=%b bias_en=%b run=%b cca_reset=%b int_reset=%b valid=%b",
                   $realtime, enable, bias_en, run, cca_reset, int_reset, valid);
      end else if (!enable && outputs !== 5'b00110) begin
        powerdown++;
        if (powerdown <= Shown)
          $display("not in power-down at %0.3f ns: bias_en=%b run=%b cca_reset=%b int_reset=%b valid=%b",
                   $realtime, bias_en, run, cca_reset, int_reset, valid);
      end
      #(Step);
    end
  end

  // A full wake-up must reach valid with every release done.
  always @(posedge valid)
    if (bias_en === 1'b1 && run === 1'b1 && cca_reset === 1'b0 && int_reset === 1'b0) wakeups++;

endmodule
