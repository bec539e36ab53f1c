`timescale 1ns / 1ps

module phasegen_tb;

  parameter int HOLD_FRAMES = 256;
  parameter int LOOP_FRAMES = 400;
  parameter int RESTART_FRAMES = 60;

  localparam real HALF = 500.0;
  localparam int  FRAME_HALVES = 8;

  // output order of the phase table
  localparam int MASS_CM = 0, MASS_P = 1, MASS_N = 2, REF1_INT = 3, REF1_CM = 4,
                 DAC1 = 5, AO_S = 6, AO_T = 7, REF2_INT = 8, REF2_CM = 9, DAC2 = 10,
                 INT_RST = 11, COMP_CLK = 12, ELEC = 13, CM_PH = 14, BIT = 15;

  logic clk = 1'b0;
  logic rst_n;
  logic bit_cmp = 1'b0;
  logic [15:0] out;

  phasegen #(.HOLD_FRAMES(HOLD_FRAMES)) dut (
    .in ({bit_cmp, rst_n, clk}),
    .out(out)
  );

  always #(HALF) clk = ~clk;

  int failures = 0;
  int reports = 0;

  task automatic fail(input string what);
    failures++;
    if (reports < 20) begin
      reports++;
      $display("%0t ns: %s", $time, what);
    end
  endtask

  // reference model of the phase table; bit h of a mask is half-slot h
  function automatic bit high(int h, logic [7:0] mask);
    return mask[h];
  endfunction

  function automatic logic [15:0] table_row(int h, bit loop, bit bitf, bit force_bit);
    logic [15:0] row;
    row[MASS_CM]  = high(h, 8'b1000_0111);
    row[MASS_P]   = high(h, bitf ? 8'b0001_1000 : 8'b0110_0000);
    row[MASS_N]   = high(h, bitf ? 8'b0110_0000 : 8'b0001_1000);
    row[REF1_INT] = high(h, 8'b0111_1000);
    row[REF1_CM]  = high(h, 8'b1000_0111);
    row[DAC1]     = high(h, 8'b1111_0000) ? bitf : !bitf;
    row[AO_S]     = high(h, 8'b1000_0001);
    row[AO_T]     = high(h, 8'b0000_0110);
    row[REF2_INT] = high(h, 8'b0000_0110);
    row[REF2_CM]  = high(h, 8'b1111_1001);
    row[DAC2]     = high(h, 8'b0000_0011) ? !bitf : bitf;
    row[INT_RST]  = 1'b0;
    row[COMP_CLK] = high(h, 8'b0001_1000);
    row[ELEC]     = force_bit ? !high(h, 8'b0011_0000) : high(h, 8'b0011_0000);
    row[CM_PH]    = high(h, 8'b0101_0101);
    row[BIT]      = bitf;

    // reset and hold-off column
    if (!loop) begin
      row[MASS_CM]  = 1'b1;
      row[MASS_P]   = 1'b0;
      row[MASS_N]   = 1'b0;
      row[REF1_INT] = 1'b0;
      row[REF1_CM]  = 1'b1;
      row[DAC1]     = 1'b0;
      row[AO_S]     = 1'b1;
      row[AO_T]     = 1'b0;
      row[REF2_INT] = 1'b0;
      row[REF2_CM]  = 1'b1;
      row[DAC2]     = 1'b0;
      row[INT_RST]  = 1'b1;
      row[BIT]      = 1'b0;
    end
    return row;
  endfunction

  // rst_n low: the hold column with the comparator in reset, cm_ph and elec low
  localparam logic [15:0] RESET_ROW = 16'b0000_1010_0101_0001;

  // model state, counted in half-slots from the first rising edge after reset
  bit       started = 1'b0;
  int       halves = 0;
  bit       model_bitf = 1'b0;
  bit       model_bitn = 1'b0;
  bit       decided = 1'b0;
  bit       unknown_watch = 1'b0;

  function automatic int frame_of(int count);
    return count / FRAME_HALVES;
  endfunction

  function automatic logic [15:0] expected();
    int  frame = frame_of(halves);
    int  h = halves % FRAME_HALVES;
    bit  loop = frame >= HOLD_FRAMES;
    bit  force_bit = loop ? model_bitf : (frame % 2 == 0);
    if (!rst_n || !started)
      return RESET_ROW;
    return table_row(h, loop, model_bitf, force_bit);
  endfunction

  // half-slot bookkeeping of the model
  always @(posedge clk or negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      started    = 1'b0;
      halves     = 0;
      model_bitf = 1'b0;
      model_bitn = 1'b0;
      decided    = 1'b0;
    end else if (clk && !started) begin
      started = 1'b1;
      halves  = 0;
    end else if (started) begin
      halves++;
    end

    if (rst_n && started) begin
      if (halves % FRAME_HALVES == 0 && frame_of(halves) >= HOLD_FRAMES)
        model_bitf = decided ? model_bitn : 1'b0;
      if (halves % FRAME_HALVES == 4 && frame_of(halves) >= HOLD_FRAMES) begin
        model_bitn = bit_cmp;
        decided    = 1'b1;
      end
    end
  end

  // comparator decision, fixed-seed xorshift, moved in the middle of every half-slot
  logic [31:0] seed = 32'h1f2e_3d4c;

  function automatic logic [31:0] xorshift(logic [31:0] x);
    x ^= x << 13;
    x ^= x >> 17;
    x ^= x << 5;
    return x;
  endfunction

  // hold-off counters
  int   hold_pair_high = 0;
  int   int_rst_halves = 0;
  int   loop_ref1_pulses = 0;
  int   checks = 0;

  task automatic compare(input string label);
    logic [15:0] want = expected();
    checks++;
    for (int i = 0; i < 16; i++)
      if (out[i] !== want[i])
        fail($sformatf("%s: out[%0d] = %b, expected %b (frame %0d, h%0d, started %0b)",
                       label, i, out[i], want[i], frame_of(halves), halves % FRAME_HALVES,
                       started));
  endtask

  always @(posedge clk or negedge clk) begin
    #(HALF / 2);
    compare("half-slot");

    if (rst_n && started) begin
      if (frame_of(halves) < HOLD_FRAMES) begin
        hold_pair_high += out[ELEC];
        if (halves % (2 * FRAME_HALVES) == 2 * FRAME_HALVES - 1) begin
          if (hold_pair_high != FRAME_HALVES)
            fail($sformatf("hold frames %0d and %0d: elec high in %0d of 16 half-slots",
                           frame_of(halves) - 1, frame_of(halves), hold_pair_high));
          hold_pair_high = 0;
        end
      end
      if (out[INT_RST] === 1'b1)
        int_rst_halves++;
      if (frame_of(halves) >= HOLD_FRAMES && halves % FRAME_HALVES == 3 && out[REF1_INT] === 1'b1)
        loop_ref1_pulses++;
    end

    seed    = xorshift(seed);
    bit_cmp = seed[7];
  end

  // no unknown output from the first clock edge on
  always @(posedge clk or negedge clk) unknown_watch = 1'b1;

  always @(out or unknown_watch)
    if (unknown_watch && $isunknown(out))
      fail($sformatf("unknown output %b", out));

  // hold-off length and loop start, checked after each release
  task automatic check_hold_and_start(input string label);
    if (int_rst_halves != HOLD_FRAMES * FRAME_HALVES)
      fail($sformatf("%s: int_rst high for %0d half-slots, expected %0d", label,
                     int_rst_halves, HOLD_FRAMES * FRAME_HALVES));
    if (loop_ref1_pulses == 0)
      fail($sformatf("%s: loop did not start", label));
    int_rst_halves   = 0;
    loop_ref1_pulses = 0;
  endtask

  initial begin
    rst_n = 1'b0;

    // release with clk high, so a falling edge comes before the first rising edge
    #(5 * HALF + 230.0);
    rst_n = 1'b1;
    repeat ((HOLD_FRAMES + LOOP_FRAMES) * 4 + 1) @(posedge clk);
    check_hold_and_start("first release");

    // reset in the middle of h5
    @(negedge clk);
    while (halves % FRAME_HALVES != 5) @(negedge clk);
    #(137.0);
    rst_n = 1'b0;
    #(1.0);
    compare("asynchronous reset");
    if (out !== RESET_ROW)
      fail($sformatf("reset state %b, expected %b", out, RESET_ROW));

    // release with clk low, so the next edge opens h0
    repeat (9) @(negedge clk);
    #(HALF / 2 + 61.0);
    int_rst_halves = 0;
    hold_pair_high = 0;
    rst_n = 1'b1;
    repeat ((HOLD_FRAMES + RESTART_FRAMES) * 4 + 1) @(posedge clk);
    check_hold_and_start("second release");

    #(HALF / 2 + 10.0);
    $display("hold_frames = %0d", HOLD_FRAMES);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
