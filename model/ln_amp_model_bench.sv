// Plateau bench of the ln_amp model: four codes at two input levels, OUT printed at every change.
`timescale 1ns / 1ps

module ln_amp_model_bench #(
    parameter real GAIN = 10.0,
    parameter real VOS0 = 0.0,
    parameter real R_POS = 950.0,
    parameter real R_NEG = 900.0,
    parameter real I_BIT0 = 2.441e-9,
    parameter real I_BIT1 = 4.883e-9,
    parameter real I_BIT2 = 9.766e-9,
    parameter real I_BIT3 = 19.53e-9,
    parameter real I_BIT4 = 39.06e-9,
    parameter real I_BIT5 = 78.13e-9,
    parameter real I_BIT6 = 156.25e-9,
    parameter real RIPPLE = 0.0,
    parameter real OUT_LOW = 0.0,
    parameter real OUT_HIGH = 1.8,
    parameter integer CODE0 = 0,
    parameter integer CODE1 = 0,
    parameter integer CODE2 = 0,
    parameter integer CODE3 = 0,
    parameter real LOW_INPUT = 15e-3,    // V
    parameter real HIGH_INPUT = 30e-3,   // V
    parameter real PERIOD = 15.625e-6,   // s
    parameter integer SETTLE_FIRST = 2,  // periods before the first plateau of a code
    parameter integer SETTLE_STEP = 1,   // periods after the input step
    parameter integer AVERAGE = 2        // periods a plateau
);

  localparam real PERIOD_NS = PERIOD * 1e9;

  reg [63:0] inp = 64'd0;  // 0.0 V as real bits
  reg [63:0] inn = 64'd0;
  reg clk = 1'b1;
  reg sign = 1'b0;
  reg [6:0] mag = 7'd0;
  wire [63:0] out;

  ln_amp_model #(
      .GAIN(GAIN), .VOS0(VOS0), .R_POS(R_POS), .R_NEG(R_NEG),
      .I_BIT0(I_BIT0), .I_BIT1(I_BIT1), .I_BIT2(I_BIT2), .I_BIT3(I_BIT3),
      .I_BIT4(I_BIT4), .I_BIT5(I_BIT5), .I_BIT6(I_BIT6),
      .RIPPLE(RIPPLE), .OUT_LOW(OUT_LOW), .OUT_HIGH(OUT_HIGH)
  ) dut (
      .inp(inp), .inn(inn), .clk(clk), .sign(sign), .mag(mag), .out(out)
  );

  // CLOCK
  // High for the first half period, as in the transistor fixture.
  always #(PERIOD_NS / 2) clk = ~clk;

  // OUTPUT
  always @(out) $display("out %.12e %.17e", $realtime * 1e-9, $bitstoreal(out));

  // PLATEAUS
  task automatic plateau(input integer code, input real level, input integer settle);
    real start;
    begin
      inp = $realtobits(level);
      #(settle * PERIOD_NS);
      start = $realtime;
      $display("out %.12e %.17e", start * 1e-9, $bitstoreal(out));  // level held at the window's start
      #(AVERAGE * PERIOD_NS);
      $display("plateau %0d %.12e %.12e %.12e", code, level, start * 1e-9, $realtime * 1e-9);
    end
  endtask

  task automatic measure_code(input integer code);
    begin
      sign = code < 0;
      mag = code < 0 ? -code : code;
      plateau(code, LOW_INPUT, SETTLE_FIRST);
      plateau(code, HIGH_INPUT, SETTLE_STEP);
    end
  endtask

  initial begin
    measure_code(CODE0);
    measure_code(CODE1);
    measure_code(CODE2);
    measure_code(CODE3);
    $finish;
  end

endmodule
