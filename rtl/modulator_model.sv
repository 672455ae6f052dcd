// Real-number model of the Nanchop CCA and modulator, clocked by the macro's own phases.
`timescale 1ns / 1ps

// CHOPPED CAPACITIVELY COUPLED AMPLIFIER
// Differential voltages are taken as those of a single-ended half: the
// inverting amplifier's output w sits across Cfb from the virtual ground, and
// q is the charge on the virtual ground over Cin.
//   w   = -Gain * (vcin + q)              settled, Gain = Ratio / (1 + 1 / LoopGain)
//   out = -chop * w                       output chopper
// w moves towards its settled value with the closed-loop band. Each DC-path
// closure moves charge through six switched strips from the virtual ground
// to w, and the charge that leaves the virtual ground is taken from Cfb.
module cca_model #(
    parameter real Gain      = 9.97,    // charge gain, DC path open
    parameter real Ratio     = 10.0,    // Cin / Cfb as drawn
    parameter real BandMhz   = 10.0,    // closed-loop -3 dB band
    parameter real NoiseNv   = 20.0,    // input-referred white density
    parameter real CinFf     = 4000.0,
    parameter real SwitchFf  = 28.7,    // charge a strip switch passes a closure, per volt
    parameter real StripFf   = 590.0,   // substrate capacitance of one strip
    parameter real StripNs   = 215.0,   // last strip's time constant to the output
    parameter real StepNs    = 5.0,     // output refresh while it settles
    parameter int  Seed      = 1
) (
    input  real  vin,
    input  logic chop,
    input  logic dcp,
    input  logic reset,
    input  logic enable,
    output real  vout
);

  localparam real LoopGain = 1.0 / (Ratio / Gain - 1.0);
  localparam real Tau = 1.0e3 / (2.0 * 3.14159265358979 * BandMhz);  // ns
  // White noise of density NoiseNv, sampled once a chop half through the
  // closed-loop band, folds its whole variance into the samples.
  localparam real NoiseRms = NoiseNv * 1.0e-9 * $sqrt(3.14159265358979 / 2.0 * BandMhz * 1.0e6);
  localparam int Strips = 6;

  real  q, vcin, noise;
  real  w, w_from, w_to;
  realtime t_from;
  real  strip [1:Strips];
  logic parked;
  integer seed = Seed;

  function automatic real settled_w();
    return -Gain * (vcin + q);
  endfunction

  function automatic real w_now();
    return w_to + (w_from - w_to) * $exp(-($realtime - t_from) / Tau);
  endfunction

  function automatic real gaussian();
    return $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  task automatic retarget();
    w_from = w_now();
    t_from = $realtime;
    w_to   = settled_w();
  endtask

  task automatic clear();
    q      = 0.0;
    vcin   = 0.0;
    w_from = 0.0;
    w_to   = 0.0;
    t_from = $realtime;
    for (int k = 1; k <= Strips; k++) strip[k] = 0.0;
  endtask

  initial begin
    noise  = 0.0;
    parked = 1'b1;
    clear();
    vout = 0.0;
  end

  // RESET AND INPUT CHOPPER
  // The reset shorts Cfb and keeps the DC path closed, and the input chopper
  // stays parked on inn until the first rising chop edge after the reset.
  always @(posedge reset or negedge enable) begin
    parked = 1'b1;
    clear();
  end

  always @(chop) begin
    if (reset || !enable) begin
      clear();
    end else begin
      if (chop) parked = 1'b0;
      noise = NoiseRms * gaussian();
      vcin = parked ? 0.0 : (chop ? 1.0 : -1.0) * (vin + noise);
      retarget();
    end
  end

  // DC PATH CLOSURE
  always @(posedge dcp) begin
    if (!reset && enable) begin : closure
      real node [0:Strips];
      real moved [1:Strips];
      w = w_now();
      node[0] = 0.0;
      for (int k = 1; k <= Strips; k++) node[k] = strip[k];
      for (int k = 1; k <= Strips; k++) moved[k] = SwitchFf * (node[k-1] - node[k]);
      for (int k = 1; k < Strips; k++) strip[k] += (moved[k] - moved[k+1]) / StripFf;
      strip[Strips] += moved[Strips] / StripFf;
      q -= moved[1] / CinFf;
      retarget();
    end
  end

  // OUTPUT
  // The last strip is tied to the output through its own resistance.
  always begin
    #(StepNs);
    if (reset || !enable) begin
      vout = 0.0;
    end else begin
      w = w_now();
      strip[Strips] += (w - strip[Strips]) * (1.0 - $exp(-StepNs / StripNs));
      vout = -(chop ? 1.0 : -1.0) * w;
    end
  end

endmodule


// SECOND-ORDER FEEDFORWARD MODULATOR
// Cycle n, with u the CCA output held at ph1e and b the bit of ph1's fall:
//   x1 += c1 u - c1r Vref b - leak1 x1      during ph2
//   x2 += c2 x1 - leak2 x2                  during ph2, x1 as sampled at ph1e
//   b   = sign(u + 10 x1 + 12.5 x2)         as ph1 falls
module modulator_model #(
    parameter real Int1Gain    = 0.2,
    parameter real Int1DacGain = 0.2,
    parameter real Int1Leak    = 0.0,     // share of x1 lost each sample
    parameter real Int2Gain    = 0.4,
    parameter real Int2Leak    = 0.0,
    parameter real Vref        = 0.8,
    parameter real SumCca      = 1.0,
    parameter real SumInt1     = 10.0,
    parameter real SumInt2     = 12.5,
    parameter real Hold        = 0.001    // ns after a sampling edge that the input is read
) (
    input  real  vin,
    input  logic ph1,
    input  logic ph1e,
    input  logic ph2,
    input  logic reset,
    output logic bs
);

  real x1, x2, held_u, held_x1, sum;

  initial begin
    x1 = 0.0;
    x2 = 0.0;
    held_u = 0.0;
    held_x1 = 0.0;
    bs = 1'b0;
  end

  always @(posedge reset) begin
    x1 = 0.0;
    x2 = 0.0;
    bs = 1'b0;
  end

  // SAMPLING
  always @(negedge ph1e) begin
    #(Hold);
    held_u  = vin;
    held_x1 = x1;
  end

  // QUANTIZER
  // The comparator is held in reset and the bit low while the loop is held.
  always @(negedge ph1) begin
    #(Hold);
    sum = SumCca * vin + SumInt1 * x1 + SumInt2 * x2;
    bs = reset ? 1'b0 : (sum > 0.0);
  end

  // INTEGRATION
  always @(negedge ph2) begin
    if (reset) begin
      x1 = 0.0;
      x2 = 0.0;
    end else begin
      x1 = x1 + Int1Gain * held_u - Int1DacGain * Vref * (bs ? 1.0 : -1.0) - Int1Leak * x1;
      x2 = x2 + Int2Gain * held_x1 - Int2Leak * x2;
    end
  end

endmodule


// MACRO
// The sequencer holds the CCA and the integrators in reset and stops their
// clocks while the macro is powered down. Below 1.14 V the macro is out of
// its supply range, and bs and valid are unknown unless enable is low.
module nanchop_model #(
    // defaults from the model bench's block runs at tt
    parameter real Gain        = 9.9814,
    parameter real BandMhz     = 10.576,
    parameter real NoiseNv     = 20.46,
    parameter real SwitchFf    = 30.67,
    parameter real StripFf     = 593.9,
    parameter real StripNs     = 244.6,
    parameter real Int1Gain    = 0.19986,
    parameter real Int1DacGain = 0.19980,
    parameter real Int1Leak    = 0.00174,
    parameter real Int2Gain    = 0.29891,
    parameter real Int2Leak    = 0.00669,
    parameter int  Seed        = 1
) (
    input  real  vdd,
    input  real  inp,
    input  real  inn,
    input  logic chop,
    input  logic dcp,
    input  logic ph1,
    input  logic ph1e,
    input  logic ph2,
    input  logic ph2d,
    input  logic enable,
    output logic bs,
    output logic valid
);

  logic bias_en, run, cca_reset, int_reset, valid_seq, bit_out;
  real  vin, cca_out;

  sequencer sequencer (
      .ph1(ph1), .chop(chop), .enable(enable), .bias_en(bias_en), .run(run),
      .cca_reset(cca_reset), .int_reset(int_reset), .valid(valid_seq));

  always @(inp or inn) vin = inp - inn;

  cca_model #(
      .Gain(Gain), .BandMhz(BandMhz), .NoiseNv(NoiseNv), .SwitchFf(SwitchFf),
      .StripFf(StripFf), .StripNs(StripNs), .Seed(Seed)
  ) cca (
      .vin(vin), .chop(chop & run), .dcp(dcp & run), .reset(cca_reset),
      .enable(bias_en), .vout(cca_out));

  modulator_model #(
      .Int1Gain(Int1Gain), .Int1DacGain(Int1DacGain), .Int1Leak(Int1Leak),
      .Int2Gain(Int2Gain), .Int2Leak(Int2Leak)
  ) modulator (
      .vin(cca_out), .ph1(ph1 & run), .ph1e(ph1e & run), .ph2(ph2 & run),
      .reset(int_reset), .bs(bit_out));

  // SUPPLY RANGE
  logic supplied;
  assign supplied = (vdd >= 1.14) && (vdd <= 1.26);

  assign bs    = !enable ? 1'b0 : supplied ? bit_out : 1'bx;
  assign valid = !enable ? 1'b0 : supplied ? valid_seq : 1'bx;

endmodule
