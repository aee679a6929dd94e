// Timing generator for the pixel controls INTRST, SH and INJ. Every state bit
// is a pair of registers, one on each CLK edge, whose XOR is the bit, so the
// state moves on both edges and counts half clocks from the first edge that
// sees INT change. Any NDR low seen at an edge is held until a reset has been
// made, and a frame without a reset keeps INTRST low while SH still samples.
// INJ rises only after a reset that was made and stays high through frames
// without a reset, because lowering it then would take the test charge back
// out of the integrator.

`timescale 1ns / 1ps

module rowel_timing (
    input  logic INT,
    input  logic CLK,
    input  logic RST_P,
    input  logic NDR,
    input  logic TEST,
    output logic INTRST,
    output logic SH,
    output logic INJ
);

  // Event times in half clocks. They count from the first edge that sees INT
  // change, which comes half a clock after the edge that launched INT.
  localparam int unsigned SAMPLE_START = 1;
  localparam int unsigned SAMPLE_END = 51;
  localparam int unsigned RESET_START = 66;
  localparam int unsigned INJECT_START = 20;

  // Reset release synchroniser
  logic [1:0] run_sync;
  logic       run;

  always_ff @(posedge CLK or posedge RST_P)
    if (RST_P) run_sync <= 2'b00;
    else run_sync <= {run_sync[0], 1'b1};

  assign run = run_sync[1];

  // State bits
  logic       int_seen, frame_high, reset_due, inject_due, intrst, sh, inj;
  logic [6:0] count;
  logic       int_seen_next, frame_high_next, reset_due_next, inject_due_next;
  logic       intrst_next, sh_next, inj_next;
  logic [6:0] count_next;

  // int_seen starts high so that a frame needs INT seen low first, and
  // reset_due starts high so that the first frame after RST_P resets.
  localparam logic [13:0] RESET_STATE = {1'b1, 1'b0, 7'd0, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0};

  // Dual-edge registers
  logic [13:0] state_rise, state_fall, state, next;

  assign state = state_rise ^ state_fall;
  assign {int_seen, frame_high, count, reset_due, inject_due, intrst, sh, inj} = state;
  assign next = {int_seen_next, frame_high_next, count_next, reset_due_next, inject_due_next,
                 intrst_next, sh_next, inj_next};

  always_ff @(posedge CLK or negedge run)
    if (!run) state_rise <= RESET_STATE;
    else state_rise <= next ^ state_fall;

  always_ff @(negedge CLK or negedge run)
    if (!run) state_fall <= '0;
    else state_fall <= next ^ state_rise;

  // INT edges and half-clock count
  logic rise, fall;

  assign rise = INT && !int_seen;
  assign fall = !INT && int_seen;
  assign int_seen_next = INT;
  assign frame_high_next = rise || (frame_high && !fall);
  assign count_next = (rise || fall) ? 7'd0 : (&count ? count : count + 7'd1);

  // Reset and NDR memory
  // An NDR low seen while INTRST is high is served by that reset, so the
  // memory clears when INTRST falls.
  logic reset_start, reset_end;

  assign reset_start = frame_high_next && count_next == RESET_START && (reset_due || !NDR);
  assign reset_end = fall && intrst;
  assign reset_due_next = !NDR || (reset_due && !reset_end);
  assign intrst_next = reset_start || (intrst && !fall);

  // Sample and hold
  assign sh_next = frame_high_next && count_next >= SAMPLE_START && count_next < SAMPLE_END;

  // Test step
  assign inject_due_next = fall ? intrst && TEST : inject_due;
  assign inj_next = (inj && !reset_start)
      || (inject_due && !frame_high_next && count_next == INJECT_START);

  // Outputs
  // Both registers of a pair can change together when RST_P clears them, so
  // the outputs are also gated by run to keep that XOR glitch off the pins.
  assign INTRST = intrst && run;
  assign SH = sh && run;
  assign INJ = inj && run;

endmodule
