// Clock phases of the Icarus testbenches, as the ngspice benches make them.
`timescale 1ns / 1ps

// BENCH CLOCKS
// The 50% points of the ramps of benches/lib/clocks.sp, cycle n starting at
// n x 390.625 ns. Each 0.1 ns ramp of the deck is taken at its middle.
module bench_clocks (
    output logic chop,
    output logic ph1,
    output logic ph1e,
    output logic ph2,
    output logic ph2d,
    output logic dcp
);

  localparam realtime Cycle = 390.625;

  initial begin
    {chop, ph1, ph1e, ph2, ph2d, dcp} = '0;
    for (int n = 0; ; n++) begin
      fork
        begin #0.05 chop = (n % 2 == 0); end
        begin #2.05 ph2 = 1'b1; #188 ph2 = 1'b0; end
        begin #10.05 ph2d = 1'b1; #180 ph2d = 1'b0; end
        begin #198.05 ph1 = 1'b1; ph1e = 1'b1; #186 ph1e = 1'b0; #2 ph1 = 1'b0; end
        // 160 ns after the chop rise of even chop periods and the chop fall of odd ones
        if (n % 4 == 0 || n % 4 == 3) begin #160.05 dcp = 1'b1; #2 dcp = 1'b0; end
      join_none
      #(Cycle);
    end
  end

endmodule
