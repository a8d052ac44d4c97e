// Self-checking testbench of the trim control logic driving the amplifier model.
`timescale 1ns/1ps
module ln_trim_ctrl_tb;

  localparam real PERIOD = 15625.0;    // 64 kHz chopper clock, ns
  localparam real GAIN = 10.0;
  localparam real R_POS = 950.0;
  localparam real R_NEG = 900.0;
  localparam real RIPPLE = 0.01;
  localparam real VIN = 0.075;
  localparam real TOLERANCE = 1e-9;    // V at OUT

  // DUT AND MODEL

  reg        CLK = 1'b0;
  reg        RST_N = 1'b1;
  reg  [7:0] TRIM = 8'bx;
  reg        TRIM_LOAD = 1'bx;
  wire       SIGN;
  wire [6:0] MAG;

  reg  [63:0] inp;
  reg  [63:0] inn;
  wire [63:0] out;

  ln_trim_ctrl dut (
    .CLK(CLK), .RST_N(RST_N), .TRIM(TRIM), .TRIM_LOAD(TRIM_LOAD), .SIGN(SIGN), .MAG(MAG)
  );

  ln_amp_model #(
    .GAIN(GAIN), .VOS0(0.0), .R_POS(R_POS), .R_NEG(R_NEG),
    .I_BIT0(2.441e-9), .I_BIT1(4.883e-9), .I_BIT2(9.766e-9), .I_BIT3(19.53e-9),
    .I_BIT4(39.06e-9), .I_BIT5(78.13e-9), .I_BIT6(156.25e-9),
    .RIPPLE(RIPPLE), .OUT_LOW(0.0), .OUT_HIGH(1.8)
  ) model (
    .inp(inp), .inn(inn), .clk(CLK), .sign(SIGN), .mag(MAG), .out(out)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // SCOREBOARD

  integer checks = 0;
  integer failures = 0;
  integer unknown_outputs = 0;
  integer expected = 0;                // code the logic must hold
  real    out_zero;                    // OUT at code 0, averaged over a period
  real    last_edge = -1.0;

  function automatic integer held(input integer code);
    held = code < -127 ? -127 : code;
  endfunction

  function automatic real bit_current(input integer k);
    case (k)
      0: bit_current = 2.441e-9;
      1: bit_current = 4.883e-9;
      2: bit_current = 9.766e-9;
      3: bit_current = 19.53e-9;
      4: bit_current = 39.06e-9;
      5: bit_current = 78.13e-9;
      default: bit_current = 156.25e-9;
    endcase
  endfunction

  // OUT minus OUT at code 0
  function automatic real expected_step(input integer code);
    integer magnitude, k;
    real current;
    magnitude = code < 0 ? -code : code;
    current = 0.0;
    for (k = 0; k < 7; k = k + 1)
      if (magnitude[k]) current = current + bit_current(k);
    expected_step = GAIN * (code < 0 ? -R_NEG : R_POS) * current;
  endfunction

  function automatic integer unknown_bits(input [7:0] value);
    integer k;
    unknown_bits = 0;
    for (k = 0; k < 8; k = k + 1)
      if (value[k] === 1'bx || value[k] === 1'bz) unknown_bits = unknown_bits + 1;
  endfunction

  function automatic integer code_of(input sign, input [6:0] magnitude);
    integer value;
    value = magnitude;
    code_of = sign ? -value : value;
  endfunction

  task automatic fail(input string message);
    failures = failures + 1;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
  endtask

  task automatic check_outputs(input string label);
    checks = checks + 1;
    if (unknown_bits({SIGN, MAG}) != 0)
      fail($sformatf("%s: outputs unknown (SIGN %b, MAG %b), code %0d expected", label, SIGN, MAG, expected));
    else if (code_of(SIGN, MAG) != expected || (SIGN && MAG == 0))
      fail($sformatf("%s: SIGN %b MAG %0d, code %0d expected", label, SIGN, MAG, expected));
  endtask

  // Average of OUT at mid-high and mid-low of one CLK period, so the ripple cancels
  task automatic measure_out(output real average);
    real high_level;
    @(posedge CLK);
    #(PERIOD / 4) high_level = $bitstoreal(out);
    #(PERIOD / 2) average = (high_level + $bitstoreal(out)) / 2.0;
  endtask

  task automatic check_out(input string label);
    real average, step;
    measure_out(average);
    step = average - out_zero;
    checks = checks + 1;
    if (!(step - expected_step(expected) <= TOLERANCE && expected_step(expected) - step <= TOLERANCE))
      fail($sformatf("%s: OUT moved %g V at code %0d, %g V expected", label, step, expected, expected_step(expected)));
  endtask

  // Outputs may change only on a CLK edge, or asynchronously while RST_N is low
  always @(posedge CLK) last_edge = $realtime;

  always @(SIGN or MAG)
    if (RST_N === 1'b1 && $realtime != last_edge)
      fail($sformatf("outputs changed between CLK edges (SIGN %b, MAG %0d)", SIGN, MAG));

  // STROBE
  // TRIM is set one period before the rise and held until six periods after
  // it. The rise comes phase periods after a CLK edge. outcome is 1 for a
  // strobe that must load, 0 for one that must not and 2 for either. The two
  // synchroniser flops put the load edge 4 to 5 periods after the rise.

  task automatic strobe(input integer code, input real phase, input real high, input integer outcome, input string label);
    integer previous;
    previous = expected;
    @(posedge CLK);
    #(phase * PERIOD) TRIM = code[7:0];
    #(PERIOD) TRIM_LOAD = 1'b1;
    fork
      #(high * PERIOD) TRIM_LOAD = 1'b0;
      begin
        #(4.0 * PERIOD) checks = checks + 1;
        if (code_of(SIGN, MAG) != previous)
          fail($sformatf("%s, code %0d, phase %0.3f: loaded within four periods of the rise", label, code, phase));
        #(2.0 * PERIOD);
      end
    join

    if (outcome == 1 || (outcome == 2 && code_of(SIGN, MAG) == held(code)))
      expected = held(code);
    check_outputs($sformatf("%s, code %0d, phase %0.3f, %0.2f periods, code before %0d", label, code, phase, high, previous));
    TRIM = 8'h5a;
    #(2.0 * PERIOD);
    check_outputs($sformatf("%s, code %0d, two periods after the strobe", label, code));
  endtask

  // A bench that stops advancing must fail, not hang
  initial begin
    #(20000.0 * PERIOD);
    $fatal(1, "testbench did not finish");
  end

  // TESTS

  integer i, k, code, other;
  real    phase, offset, width;
  integer seed = 20;
  real    lengths [0:8];
  integer outcomes [0:8];

  initial begin
    inp = $realtobits(VIN);
    inn = $realtobits(0.0);

    // POWER-UP RESET
    // The inputs are unknown while RST_N is low.

    #100 RST_N = 1'b0;
    #1 unknown_outputs = unknown_outputs + unknown_bits({SIGN, MAG});
    #(2.3 * PERIOD) TRIM = 8'h00;
    TRIM_LOAD = 1'b0;
    #(1.1 * PERIOD) RST_N = 1'b1;
    #1 unknown_outputs = unknown_outputs + unknown_bits({SIGN, MAG});
    #(4.0 * PERIOD) unknown_outputs = unknown_outputs + unknown_bits({SIGN, MAG});
    check_outputs("after power-up reset");
    measure_out(out_zero);

    // LEGAL LOADS OF EVERY CODE
    // End codes first, then all 256 in a scrambled order at scattered phases.

    strobe(-128, 0.30, 4.0, 1, "end code -128 held at -127");
    check_out("end code -128");
    strobe(127, 0.55, 4.0, 1, "end code +127");
    check_out("end code +127");
    strobe(0, 0.80, 4.0, 1, "code 0");
    check_out("code 0");
    strobe(-1, 0.05, 4.0, 1, "code -1");
    check_out("code -1");
    strobe(1, 0.45, 4.0, 1, "code +1");
    check_out("code +1");
    for (i = 0; i < 256; i = i + 1) begin
      code = (i * 37 + 11) % 256 - 128;
      strobe(code, ((i * 13) % 32) / 32.0 + 1.0 / 64.0, 4.0, 1, "every code");
      check_out($sformatf("every code, %0d", code));
    end

    // STROBE PHASE AND LENGTH AGAINST CLK
    // Under two periods never loads, three periods or more always does, and
    // between the two the outcome depends on the phase.

    lengths[0] = 0.25; outcomes[0] = 0;
    lengths[1] = 1.0;  outcomes[1] = 0;
    lengths[2] = 1.5;  outcomes[2] = 0;
    lengths[3] = 1.99; outcomes[3] = 0;
    lengths[4] = 2.0;  outcomes[4] = 0;
    lengths[5] = 2.5;  outcomes[5] = 2;
    lengths[6] = 3.01; outcomes[6] = 1;
    lengths[7] = 4.0;  outcomes[7] = 1;
    lengths[8] = 12.0; outcomes[8] = 1;
    for (k = 0; k < 9; k = k + 1)
      for (i = 0; i < 32; i = i + 1) begin
        phase = i / 32.0 + 1.0 / 64.0;
        code = expected >= 0 ? -(i * 4 + 1) : i * 4 + 2;
        strobe(code, phase, lengths[k], outcomes[k], "phase sweep");
      end
    check_out("after the phase sweep");

    // HOLD WINDOW
    // TRIM may change exactly one period before the rise and exactly six
    // after it. Inside the window the logic takes the value present at its
    // load edge, 4 to 5 periods after the rise.

    for (i = 0; i < 8; i = i + 1) begin
      phase = i / 8.0 + 1.0 / 32.0;
      code = 100 - i * 29;
      other = -code / 2 - 3;

      @(posedge CLK);
      #(phase * PERIOD) TRIM = code[7:0];
      #(PERIOD) TRIM_LOAD = 1'b1;
      #(4.0 * PERIOD) TRIM_LOAD = 1'b0;
      #(2.0 * PERIOD) TRIM = other[7:0];
      expected = held(code);
      check_outputs($sformatf("TRIM changed at the window's ends, phase %0.3f", phase));
      #(2.0 * PERIOD);

      @(posedge CLK);
      #(phase * PERIOD) TRIM = code[7:0];
      #(PERIOD) TRIM_LOAD = 1'b1;
      #(2.0 * PERIOD) TRIM = other[7:0];
      #(2.0 * PERIOD) TRIM_LOAD = 1'b0;
      #(2.0 * PERIOD);
      expected = held(other);
      check_outputs($sformatf("TRIM changed 2 periods after the rise, phase %0.3f", phase));
      #(2.0 * PERIOD);

      @(posedge CLK);
      #(phase * PERIOD) TRIM = code[7:0];
      #(PERIOD) TRIM_LOAD = 1'b1;
      #(4.0 * PERIOD) TRIM_LOAD = 1'b0;
      #(1.5 * PERIOD) TRIM = other[7:0];
      #(0.5 * PERIOD);
      expected = held(code);
      check_outputs($sformatf("TRIM changed 5.5 periods after the rise, phase %0.3f", phase));
      #(2.0 * PERIOD);
    end

    // An illegal code that changes every 400 ns through the window must
    // still leave a known code that was present, and the next legal load
    // must work.
    for (i = 0; i < 8; i = i + 1) begin
      @(posedge CLK);
      #((i / 8.0 + 0.1) * PERIOD) TRIM_LOAD = 1'b1;
      for (k = 0; k < 6 * 39; k = k + 1) #400 TRIM = $random(seed);
      TRIM_LOAD = 1'b0;
      checks = checks + 1;
      if (unknown_bits({SIGN, MAG}) != 0 || (SIGN && MAG == 0))
        fail($sformatf("TRIM changing through the window left SIGN %b MAG %b", SIGN, MAG));
      expected = code_of(SIGN, MAG);
      #(2.0 * PERIOD);
      strobe(i * 16 - 60, 0.7, 4.0, 1, "legal load after a changing code");
    end
    check_out("after the changing code");

    // BACK-TO-BACK LOADS
    // TRIM changes six periods after each rise and the next rise follows one
    // period later, the closest that the window allows. The second half
    // leaves TRIM_LOAD low for only 1.25 periods between strobes.

    @(posedge CLK);
    #(0.37 * PERIOD) TRIM = 8'd0;
    for (i = 0; i < 16; i = i + 1) begin
      code = (i * 71) % 256 - 128;
      width = i < 8 ? 4.0 : 5.75;
      TRIM = code[7:0];
      #(PERIOD + (i % 4) * PERIOD / 16) TRIM_LOAD = 1'b1;
      #(width * PERIOD) TRIM_LOAD = 1'b0;
      #((6.0 - width) * PERIOD) expected = held(code);
      check_outputs($sformatf("back-to-back load %0d, code %0d", i, code));
    end
    #(2.0 * PERIOD);
    check_out("after back-to-back loads");

    // ONE LOAD PER STROBE
    // TRIM changes while a long strobe stays high, which must not reload.

    code = 93;
    @(posedge CLK);
    #(0.3 * PERIOD) TRIM = code[7:0];
    #(PERIOD) TRIM_LOAD = 1'b1;
    #(6.0 * PERIOD) expected = held(code);
    check_outputs("long strobe, after six periods");
    TRIM = 8'hc4;
    #(10.0 * PERIOD) check_outputs("long strobe, TRIM changed while high");
    TRIM = 8'h81;
    #(10.0 * PERIOD) TRIM_LOAD = 1'b0;
    #(3.0 * PERIOD) check_outputs("long strobe, after it falls");
    check_out("long strobe");

    // RESET AT ARBITRARY POINTS
    // Each round loads a code, then asserts RST_N at a random point from
    // 1.5 periods before a strobe's rise to 9 after it, for 10 ns to 3
    // periods and at least until after the rise. The code must read 0 until
    // a fresh strobe, which must then load.

    for (i = 0; i < 64; i = i + 1) begin
      code = $random(seed) % 127;
      if (code == 0) code = 5;
      strobe(code, 0.2, 4.0, 1, "load before a reset");
      other = -code;
      offset = ($unsigned($random(seed)) % 10500) / 1000.0 - 1.5;
      width = ($unsigned($random(seed)) % 3000) / 1000.0 + 0.01;
      if (offset + width < 0.1) width = 0.1 - offset;

      @(posedge CLK);
      #((($unsigned($random(seed)) % 1000) / 1000.0) * PERIOD) TRIM = other[7:0];
      fork
        begin
          #(2.0 * PERIOD) TRIM_LOAD = 1'b1;
          #((1.0 + ($unsigned($random(seed)) % 8000) / 1000.0) * PERIOD) TRIM_LOAD = 1'b0;
        end
        begin
          #((2.0 + offset) * PERIOD) RST_N = 1'b0;
          #1 unknown_outputs = unknown_outputs + unknown_bits({SIGN, MAG});
          expected = 0;
          check_outputs($sformatf("reset round %0d, while RST_N is low", i));
          #(width * PERIOD - 1.0) RST_N = 1'b1;
          #1 unknown_outputs = unknown_outputs + unknown_bits({SIGN, MAG});
        end
      join
      TRIM = 8'h33;
      #(3.0 * PERIOD) unknown_outputs = unknown_outputs + unknown_bits({SIGN, MAG});
      check_outputs($sformatf("reset round %0d, offset %0.2f, width %0.2f periods", i, offset, width));
      check_out($sformatf("reset round %0d", i));
      #(3.0 * PERIOD);
      strobe(other, 0.6, 4.0, 1, "fresh strobe after a reset");
      unknown_outputs = unknown_outputs + unknown_bits({SIGN, MAG});
    end
    check_out("after the reset rounds");

    $display("checks: %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
