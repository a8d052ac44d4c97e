// Real-number model of ln_amp: offset against trim code, gain, chopper ripple and output swing.
`timescale 1ns / 1ps

module ln_amp_model #(
    parameter real GAIN = 10.0,        // 1 + R2/R1
    parameter real VOS0 = 0.0,         // V, input-referred at code 0
    parameter real R_POS = 950.0,      // Ohm, Rb plus the source resistance
    parameter real R_NEG = 900.0,      // Ohm, R1 || R2
    parameter real I_BIT0 = 2.441e-9,  // A
    parameter real I_BIT1 = 4.883e-9,
    parameter real I_BIT2 = 9.766e-9,
    parameter real I_BIT3 = 19.53e-9,
    parameter real I_BIT4 = 39.06e-9,
    parameter real I_BIT5 = 78.13e-9,
    parameter real I_BIT6 = 156.25e-9,
    parameter real RIPPLE = 0.0,       // V at OUT, clock high less clock low
    parameter real OUT_LOW = 0.0,      // V
    parameter real OUT_HIGH = 1.8      // V
) (
    input wire [63:0] inp,
    input wire [63:0] inn,
    input wire clk,
    input wire sign,
    input wire [6:0] mag,
    output wire [63:0] out
);

  // TRIM CURRENT
  function automatic real trim_current(input [6:0] code);
    trim_current = (code[0] ? I_BIT0 : 0.0) + (code[1] ? I_BIT1 : 0.0) + (code[2] ? I_BIT2 : 0.0)
                 + (code[3] ? I_BIT3 : 0.0) + (code[4] ? I_BIT4 : 0.0) + (code[5] ? I_BIT5 : 0.0)
                 + (code[6] ? I_BIT6 : 0.0);
  endfunction

  // Positive codes drive Rb and the source, negative codes the feedback node.
  function automatic real trim_offset(input negative, input [6:0] code);
    trim_offset = negative ? -trim_current(code) * R_NEG : trim_current(code) * R_POS;
  endfunction

  // OUTPUT
  function automatic real clip(input real value, input real low, input real high);
    clip = value < low ? low : (value > high ? high : value);
  endfunction

  assign out = $realtobits(clip(GAIN * ($bitstoreal(inp) - $bitstoreal(inn) + VOS0 + trim_offset(sign, mag))
                                + (clk ? RIPPLE / 2 : -RIPPLE / 2), OUT_LOW, OUT_HIGH));

endmodule
