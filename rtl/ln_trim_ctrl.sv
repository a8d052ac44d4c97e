// Trim control logic that loads the two's-complement TRIM code into the DAC's sign and magnitude.
module ln_trim_ctrl (
  input  wire       CLK,
  input  wire       RST_N,
  input  wire [7:0] TRIM,
  input  wire       TRIM_LOAD,
  output reg        SIGN,
  output reg  [6:0] MAG
);

  // RESET SYNCHRONISER
  // Asserted asynchronously, released on the second CLK edge after RST_N rises.

  reg [1:0] reset_stages;
  wire      reset_n = reset_stages[1];

  always @(posedge CLK or negedge RST_N)
    if (!RST_N) reset_stages <= 2'b00;
    else        reset_stages <= {reset_stages[0], 1'b1};

  // STROBE SYNCHRONISER AND COUNT
  // The code loads on the third consecutive high sample of load_sync, that is
  // once TRIM_LOAD has been sampled high on three consecutive CLK edges, and
  // the load edge falls 4 to 5 periods after the rise. A strobe shorter than
  // 2 periods spans at most two edges and never loads. One of exactly 2
  // periods loads only if both of its edges fall inside the first flop's
  // aperture and both resolve high. Every strobe longer than 3 periods plus
  // twice that aperture loads, so 4 periods is the length to use.
  //
  // Reset leaves the count in its state after a load, so a strobe loads only
  // once TRIM_LOAD has been sampled low after the reset is released. A strobe
  // that is high across the release is ignored and the code stays 0.

  reg       load_meta;
  reg       load_sync;
  reg [1:0] high_count;                // consecutive high samples, saturating

  wire load = load_sync && high_count == 2'd2;

  always @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      load_meta  <= 1'b1;
      load_sync  <= 1'b1;
      high_count <= 2'd3;
    end else begin
      load_meta <= TRIM_LOAD;
      load_sync <= load_meta;
      if (!load_sync)
        high_count <= 2'd0;
      else if (high_count != 2'd3)
        high_count <= high_count + 2'd1;
    end

  // TWO'S COMPLEMENT TO SIGN AND MAGNITUDE
  // -128 has no magnitude in 7 bits and is held at -127.

  wire       negative  = TRIM[7];
  wire [6:0] magnitude = !negative          ? TRIM[6:0]
                       : TRIM[6:0] == 7'd0  ? 7'd127
                       :                      7'd0 - TRIM[6:0];

  // OUTPUT REGISTER

  always @(posedge CLK or negedge reset_n)
    if (!reset_n) begin
      SIGN <= 1'b0;
      MAG  <= 7'd0;
    end else if (load) begin
      SIGN <= negative;
      MAG  <= magnitude;
    end

endmodule
