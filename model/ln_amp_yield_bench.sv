// Batch bench of the ln_amp model: many parts side by side, two plateaus each, whole-period means printed.
`timescale 1ns / 1ps

module ln_amp_yield_bench #(
    parameter integer PARTS = 1,
    parameter real PERIOD = 15.625e-6,   // s
    parameter integer SETTLE_FIRST = 2,  // periods before the first plateau
    parameter integer SETTLE_STEP = 1,   // periods after the input step
    parameter integer AVERAGE = 256      // periods a plateau
);

  localparam real PERIOD_NS = PERIOD * 1e9;

  reg [63:0] inp[0:PARTS-1];
  reg [63:0] inn = 64'd0;  // 0.0 V as real bits
  reg clk = 1'b1;
  reg sign[0:PARTS-1];
  reg [6:0] mag[0:PARTS-1];
  wire [63:0] out[0:PARTS-1];

  real low_level[0:PARTS-1];
  real high_level[0:PARTS-1];
  real low_mean[0:PARTS-1];
  real high_mean[0:PARTS-1];
  real sum[0:PARTS-1];

  // PARTS
  // One ln_amp_model instance a part, with its own parameters, written by scripts/model_yield.py.
  `include "yield_parts.svh"

  // CLOCK
  always #(PERIOD_NS / 2) clk = ~clk;

  // INPUTS
  task automatic read_inputs;
    integer file, part, index, code, count;
    reg [1023:0] path;
    begin
      if (!$value$plusargs("inputs=%s", path)) begin
        $display("ERROR no +inputs= file");
        $finish;
      end
      file = $fopen(path, "r");
      if (file == 0) begin
        $display("ERROR cannot open the inputs file");
        $finish;
      end
      for (index = 0; index < PARTS; index = index + 1) begin
        count = $fscanf(file, "%d %d %g %g\n", part, code, low_level[index], high_level[index]);
        if (count != 4 || part != index || code < -127 || code > 127) begin
          $display("ERROR inputs line %0d is garbled", index + 1);
          $finish;
        end
        sign[index] = code < 0;
        mag[index] = code < 0 ? -code : code;
      end
      $fclose(file);
    end
  endtask

  // PLATEAUS
  // OUT holds each value for a half period, so its value in the middle of
  // every half period gives the exact mean over whole periods.
  task automatic plateau(input integer high, input integer settle);
    integer index, half;
    begin
      for (index = 0; index < PARTS; index = index + 1) begin
        inp[index] = $realtobits(high ? high_level[index] : low_level[index]);
        sum[index] = 0.0;
      end
      #(settle * PERIOD_NS);
      for (half = 0; half < 2 * AVERAGE; half = half + 1) begin
        #(PERIOD_NS / 4);
        for (index = 0; index < PARTS; index = index + 1) sum[index] = sum[index] + $bitstoreal(out[index]);
        #(PERIOD_NS / 4);
      end
      for (index = 0; index < PARTS; index = index + 1)
        if (high) high_mean[index] = sum[index] / (2 * AVERAGE);
        else low_mean[index] = sum[index] / (2 * AVERAGE);
    end
  endtask

  initial begin : run
    integer index;
    read_inputs;
    plateau(0, SETTLE_FIRST);
    plateau(1, SETTLE_STEP);
    for (index = 0; index < PARTS; index = index + 1)
      $display("part %0d %.17e %.17e", index, low_mean[index], high_mean[index]);
    $finish;
  end

endmodule
