// One input vector and one output vector around the sequencer, for ngspice's d_cosim.
`timescale 1ns / 1ps

module sequencer_cosim (
    input  logic [2:0] inputs,   // ph1, chop, enable
    output logic [4:0] outputs   // bias_en, run, cca_reset, int_reset, valid
);

  sequencer core (
      .ph1      (inputs[2]),
      .chop     (inputs[1]),
      .enable   (inputs[0]),
      .bias_en  (outputs[4]),
      .run      (outputs[3]),
      .cca_reset(outputs[2]),
      .int_reset(outputs[1]),
      .valid    (outputs[0])
  );

endmodule
