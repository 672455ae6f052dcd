// Wake-up sequencer for the Nanchop macro, clocked by ph1.
`timescale 1ns / 1ps

// enable is the only reset. It must be held low while vdd ramps, because the
// flops come up in an unknown state and only enable low forces power-down.
module sequencer (
    input  logic ph1,
    input  logic chop,
    input  logic enable,
    output logic bias_en,
    output logic run,
    output logic cca_reset,
    output logic int_reset,
    output logic valid
);

  // Thresholds on the count held before the edge. The count starts on the
  // edge after the synchronizer output rises, so edge k sees k - 3.
  localparam int CcaRelease = 19;  // first chop-low edge from cycle 22, at latest 23
  localparam int IntRelease = 24;  // cycle 27
  localparam int ValidRise  = 47;  // cycle 50

  logic       sync_first, sync_second;
  logic [5:0] count;
  logic       cca_hold, int_hold, ready;

  // ENABLE SYNCHRONIZER
  always_ff @(posedge ph1 or negedge enable) begin
    if (!enable) begin
      sync_first  <= 1'b0;
      sync_second <= 1'b0;
    end else begin
      sync_first  <= 1'b1;
      sync_second <= sync_first;
    end
  end

  // CYCLE COUNTER
  always_ff @(posedge ph1 or negedge enable) begin
    if (!enable) count <= '0;
    else if (sync_second && count != '1) count <= count + 6'd1;
  end

  // RELEASES
  always_ff @(posedge ph1 or negedge enable) begin
    if (!enable) begin
      cca_hold <= 1'b1;
      int_hold <= 1'b1;
      ready    <= 1'b0;
    end else begin
      // cca_reset opens only on an edge in a chop-low half
      if (count >= CcaRelease && !chop) cca_hold <= 1'b0;
      if (count >= IntRelease) int_hold <= 1'b0;
      if (count >= ValidRise) ready <= 1'b1;
    end
  end

  // OUTPUTS
  // enable also gates the outputs directly, so that they sit in power-down
  // from the first instant that enable is low, before any ph1 edge.
  assign bias_en   = enable & sync_second;
  assign run       = enable & sync_second;
  assign cca_reset = ~enable | cca_hold;
  assign int_reset = ~enable | int_hold;
  assign valid     = enable & ready;

endmodule
