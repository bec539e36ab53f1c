`timescale 1ns / 1ps

module phasegen #(
  parameter int HOLD_FRAMES = 256
) (
  input  logic [2:0]  in,
  output logic [15:0] out
);

  localparam int COUNT_BITS = (HOLD_FRAMES > 0) ? $clog2(HOLD_FRAMES + 1) : 1;

  logic clk, rst_n, bit_cmp;
  assign {bit_cmp, rst_n, clk} = in;

  // frame state, rising edge
  logic [1:0]            slot;
  logic [COUNT_BITS-1:0] hold_count;
  logic                  running;
  logic                  bitn;
  logic                  bitf;
  logic                  force_bit;

  // rising edge outputs
  logic dac1, dac2, int_rst, elec, clock_rise;

  // falling edge outputs; the only falling edge cell (dfrtn) has no set,
  // so the signals that are high in reset are kept inverted
  logic mass_cm_n, mass_p, mass_n, ref1_int, ref1_cm_n, ao_s_n, ao_t;
  logic ref2_int, ref2_cm_n, comp_clk, clock_fall;

  // next half-slot, seen from a rising edge
  logic [1:0] slot_next;
  logic       frame_start, hold_done, run_next, bit_next, force_next;

  assign slot_next   = slot + 2'd1;
  assign frame_start = (slot == 2'd3);
  assign hold_done   = running || (hold_count == COUNT_BITS'(HOLD_FRAMES));
  assign run_next    = frame_start ? hold_done : running;
  assign bit_next    = frame_start ? bitn : bitf;

  // hold frames alternate the bit 1 and bit 0 electrode patterns, starting with bit 1
  assign force_next  = frame_start ? (hold_done ? bitn : ~hold_count[0]) : force_bit;

  // slot resets to the last slot, so the first rising edge after reset opens h0
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      slot       <= 2'd3;
      hold_count <= '0;
      running    <= 1'b0;
      bitn       <= 1'b0;
      bitf       <= 1'b0;
      force_bit  <= 1'b0;
    end else begin
      slot      <= slot_next;
      force_bit <= force_next;

      if (frame_start) begin
        running <= hold_done;
        bitf    <= bitn;
        if (!hold_done)
          hold_count <= hold_count + 1'b1;
      end

      // decision at the start of h4, taken only while the loop runs
      if (slot_next == 2'd2 && running)
        bitn <= bit_cmp;
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      dac1       <= 1'b0;
      dac2       <= 1'b0;
      int_rst    <= 1'b1;
      elec       <= 1'b0;
      clock_rise <= 1'b0;
    end else begin
      // dac1 keeps its step through h7 and presets at h0, so it changes on rising edges only
      dac1       <= run_next & (slot_next[1] ? bit_next : ~bit_next);
      dac2       <= run_next & ((slot_next != 2'd0) ? bit_next : ~bit_next);
      int_rst    <= ~run_next;
      elec       <= (slot_next == 2'd2) ? ~force_next : force_next;
      clock_rise <= ~clock_fall;
    end
  end

  // odd half-slot h(2*slot+1) opens at this edge
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      mass_cm_n  <= 1'b0;
      mass_p     <= 1'b0;
      mass_n     <= 1'b0;
      ref1_int   <= 1'b0;
      ref1_cm_n  <= 1'b0;
      ao_s_n     <= 1'b0;
      ao_t       <= 1'b0;
      ref2_int   <= 1'b0;
      ref2_cm_n  <= 1'b0;
      comp_clk   <= 1'b0;
      clock_fall <= 1'b0;
    end else begin
      mass_cm_n  <= running & (slot == 2'd1 | slot == 2'd2);
      mass_p     <= running & ((slot == 2'd1 & bitf) | (slot == 2'd2 & ~bitf));
      mass_n     <= running & ((slot == 2'd1 & ~bitf) | (slot == 2'd2 & bitf));
      ref1_int   <= running & (slot == 2'd1 | slot == 2'd2);
      ref1_cm_n  <= running & (slot == 2'd1 | slot == 2'd2);
      ao_s_n     <= running & slot != 2'd3;
      ao_t       <= running & slot == 2'd0;
      ref2_int   <= running & slot == 2'd0;
      ref2_cm_n  <= running & slot == 2'd0;
      comp_clk   <= slot == 2'd1;
      clock_fall <= clock_rise;
    end
  end

  // cm_ph follows the clock on both edges. It is the exclusive or of one register
  // from each bank, which never change together, so the output cannot glitch.
  assign out = {bitf, clock_rise ^ clock_fall, elec, comp_clk, int_rst, dac2,
                ~ref2_cm_n, ref2_int, ao_t, ~ao_s_n, dac1, ~ref1_cm_n, ref1_int,
                mass_n, mass_p, ~mass_cm_n};

endmodule
