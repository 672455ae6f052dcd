// Testbenches of the real-number model: CCA gain record and long conversion record.
`timescale 1ns / 1ps

// CCA GAIN RECORD
// The CCA alone at a fixed input, released from reset at 2.5 chop periods plus
// 100 ns as in cca_gain. Each line of +out holds a ph1e fall and the output
// that Cs1 holds there.
module model_gain_tb;
  parameter real Gain     = 9.97;
  parameter real BandMhz  = 10.0;
  parameter real NoiseNv  = 0.0;
  parameter real SwitchFf = 28.7;
  parameter real StripFf  = 590.0;
  parameter real StripNs  = 215.0;
  parameter int  Seed     = 1;

  logic chop, ph1, ph1e, ph2, ph2d, dcp, reset, dcp_used;
  real  vin_mv, record_us, release_ns, vin, vout;
  integer out;
  string  name;
  bit     path_open;

  bench_clocks clocks (.chop, .ph1, .ph1e, .ph2, .ph2d, .dcp);

  assign dcp_used = path_open ? 1'b0 : dcp;

  cca_model #(
      .Gain(Gain), .BandMhz(BandMhz), .NoiseNv(NoiseNv), .SwitchFf(SwitchFf),
      .StripFf(StripFf), .StripNs(StripNs), .Seed(Seed)
  ) cca (.vin(vin), .chop(chop), .dcp(dcp_used), .reset(reset), .enable(1'b1), .vout(vout));

  initial begin
    if (!$value$plusargs("vin_mv=%f", vin_mv) || !$value$plusargs("record_us=%f", record_us)
        || !$value$plusargs("out=%s", name)) begin
      $display("model_gain_tb: +vin_mv, +record_us and +out are needed");
      $fatal(1);
    end
    path_open = $test$plusargs("dc_path_open");
    vin = vin_mv * 1.0e-3;
    release_ns = 2.5 * 781.25 + 100.0;
    out = $fopen(name, "w");
    if (out == 0) $fatal(1, "model_gain_tb: cannot write %s", name);
    $fdisplay(out, "time_s vout_v");
    reset = 1'b1;
    #(release_ns) reset = 1'b0;
    #(record_us * 1.0e3);
    $fclose(out);
    $finish;
  end

  always @(negedge ph1e) if (!reset) $fdisplay(out, "%.9e %.9e", $realtime * 1.0e-9, vout);

endmodule


// CONVERSION RECORD
// The macro wakes at 1 us with a sine at its input, and each line of +out
// holds one bit read late in ph2 after valid, +bits of them.
module model_noise_tb;
  parameter real Gain        = 9.97;
  parameter real BandMhz     = 10.0;
  parameter real NoiseNv     = 20.0;
  parameter real SwitchFf    = 28.7;
  parameter real StripFf     = 590.0;
  parameter real StripNs     = 215.0;
  parameter real Int1Gain    = 0.2;
  parameter real Int1DacGain = 0.2;
  parameter real Int1Leak    = 0.0;
  parameter real Int2Gain    = 0.4;
  parameter real Int2Leak    = 0.0;
  parameter int  Seed        = 1;

  logic chop, ph1, ph1e, ph2, ph2d, dcp, enable, bs, valid;
  real  vdd, inp, inn, amplitude_mv, frequency_hz, offset_mv;
  integer out, bits, taken;
  string  name;

  bench_clocks clocks (.chop, .ph1, .ph1e, .ph2, .ph2d, .dcp);

  nanchop_model #(
      .Gain(Gain), .BandMhz(BandMhz), .NoiseNv(NoiseNv), .SwitchFf(SwitchFf),
      .StripFf(StripFf), .StripNs(StripNs), .Int1Gain(Int1Gain), .Int1DacGain(Int1DacGain),
      .Int1Leak(Int1Leak), .Int2Gain(Int2Gain), .Int2Leak(Int2Leak), .Seed(Seed)
  ) dut (.vdd, .inp, .inn, .chop, .dcp, .ph1, .ph1e, .ph2, .ph2d, .enable, .bs, .valid);

  initial begin
    if (!$value$plusargs("amplitude_mv=%f", amplitude_mv)
        || !$value$plusargs("frequency_hz=%f", frequency_hz)
        || !$value$plusargs("bits=%d", bits) || !$value$plusargs("out=%s", name)) begin
      $display("model_noise_tb: +amplitude_mv, +frequency_hz, +bits and +out are needed");
      $fatal(1);
    end
    if (!$value$plusargs("offset_mv=%f", offset_mv)) offset_mv = 0.0;
    out = $fopen(name, "w");
    if (out == 0) $fatal(1, "model_noise_tb: cannot write %s", name);
    taken = 0;
    vdd = 1.2;
    inn = 0.0;
    inp = offset_mv * 1.0e-3;
    enable = 1'b0;
    #1000 enable = 1'b1;
  end

  // INPUT
  // The sine is updated at every cycle start, far above its frequency.
  always @(posedge ph2)
    inp = (offset_mv + amplitude_mv * $sin(2.0 * 3.14159265358979 * frequency_hz * $realtime * 1.0e-9)) * 1.0e-3;

  // BITS
  always @(negedge ph2) begin
    if (valid) begin
      $fdisplay(out, "%0d", bs);
      taken++;
      if (taken == bits) begin
        $fclose(out);
        $finish;
      end
    end
  end

endmodule
