`timescale 1ns / 1ps

// The loop deck's copy of the phase generator. It starts running, in h7 of a frame that ran with
// bit 1 and with bit 0 decided for the next, so that the deck can begin at a model state with no
// reset reaching the integrators. The registers are set at time zero from here, and rst_n stays high.
module phasegen_start (
  input  logic [2:0]  in,
  output logic [15:0] out
);

  phasegen #(.HOLD_FRAMES(0)) logic_core (.in(in), .out(out));

  initial begin
    // frame state
    logic_core.slot       = 2'd3;
    logic_core.hold_count = '0;
    logic_core.running    = 1'b1;
    logic_core.bitn       = 1'b0;
    logic_core.bitf       = 1'b1;
    logic_core.force_bit  = 1'b1;

    // rising bank as the edge that opened h6 left it
    logic_core.dac1       = 1'b1;
    logic_core.dac2       = 1'b1;
    logic_core.int_rst    = 1'b0;
    logic_core.elec       = 1'b1;
    logic_core.clock_rise = 1'b0;

    // falling bank as the edge that opened h7 left it
    logic_core.mass_cm_n  = 1'b0;
    logic_core.mass_p     = 1'b0;
    logic_core.mass_n     = 1'b0;
    logic_core.ref1_int   = 1'b0;
    logic_core.ref1_cm_n  = 1'b0;
    logic_core.ao_s_n     = 1'b0;
    logic_core.ao_t       = 1'b0;
    logic_core.ref2_int   = 1'b0;
    logic_core.ref2_cm_n  = 1'b0;
    logic_core.comp_clk   = 1'b0;
    logic_core.clock_fall = 1'b0;
  end

endmodule
