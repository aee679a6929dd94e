// Timing generator for the pixel controls INTRST, SH, INJ, HRST and BOOST. Every
// state bit is a pair of registers, one on each CLK edge, whose XOR is the bit,
// so the state moves on both edges and counts half clocks from the first edge
// that sees INT change. Any NDR low seen at an edge is held until a reset has
// been made, and a frame without a reset keeps INTRST low while SH still samples.
// INJ rises only after a reset that was made and stays high through frames
// without a reset, because lowering it then would take the test charge back
// out of the integrator. BOOST raises the pixel bias while the hold tracks and
// around the reset release, which it leads by a time taken from the previous
// frame's INT high, because the release comes only half a clock after INT falls.

`timescale 1ns / 1ps

module rowel_timing (
    input  logic INT,
    input  logic CLK,
    input  logic RST_P,
    input  logic NDR,
    input  logic TEST,
    output logic INTRST,
    output logic SH,
    output logic INJ,
    output logic BOOST,
    output logic HRST
);

  // Event times in half clocks. They count from the first edge that sees INT
  // change, which comes half a clock after the edge that launched INT.
  localparam int unsigned HOLD_RESET = 23;
  localparam int unsigned SAMPLE_START = 25;
  localparam int unsigned SAMPLE_END = 51;
  localparam int unsigned TRACK_START = 23;
  localparam int unsigned TRACK_END = 52;
  localparam int unsigned RESET_START = 66;
  localparam int unsigned INJECT_START = 20;
  localparam int unsigned INJECT_BOOST_END = 36;

  // The release BOOST rises this many half clocks before the edge that will
  // see INT fall, so that the bias lines settle before INTRST falls.
  localparam int unsigned RELEASE_LEAD = 8;
  localparam int unsigned COUNT_BITS = 11;
  localparam logic [COUNT_BITS-1:0] COUNT_MAX = '1;

  // Reset release synchroniser
  logic [1:0] run_sync;
  logic       run;

  always_ff @(posedge CLK or posedge RST_P)
    if (RST_P) run_sync <= 2'b00;
    else run_sync <= {run_sync[0], 1'b1};

  assign run = run_sync[1];

  // State bits
  logic                  int_seen, frame_high, reset_due, inject_due, intrst, sh, inj;
  logic                  hrst, track, release_boost;
  logic [COUNT_BITS-1:0] count, high_length;
  logic                  int_seen_next, frame_high_next, reset_due_next, inject_due_next;
  logic                  intrst_next, sh_next, inj_next, hrst_next, track_next, release_next;
  logic [COUNT_BITS-1:0] count_next, high_length_next;

  localparam int unsigned STATE_BITS = 2 * COUNT_BITS + 10;

  // int_seen starts high so that a frame needs INT seen low first, and
  // reset_due starts high so that the first frame after RST_P resets. A
  // high_length of zero means that no INT high has been measured yet.
  localparam logic [STATE_BITS-1:0] RESET_STATE = {
    1'b1, 1'b0, {COUNT_BITS{1'b0}}, {COUNT_BITS{1'b0}}, 1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0
  };

  // Dual-edge registers
  logic [STATE_BITS-1:0] state_rise, state_fall, state, next;

  assign state = state_rise ^ state_fall;
  assign {int_seen, frame_high, count, high_length, reset_due, inject_due, intrst, sh, inj, hrst,
          track, release_boost} = state;
  assign next = {int_seen_next, frame_high_next, count_next, high_length_next, reset_due_next,
                 inject_due_next, intrst_next, sh_next, inj_next, hrst_next, track_next,
                 release_next};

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
  assign count_next = (rise || fall) ? '0 : (count == COUNT_MAX ? count : count + 1'b1);

  // INT high of the last frame, in half clocks from the edge that saw INT
  // rise to the edge that saw it fall, held at COUNT_MAX when it overflows
  assign high_length_next = (fall && frame_high) ? (count == COUNT_MAX ? count : count + 1'b1)
                          : high_length;

  // Reset and NDR memory
  // An NDR low seen while INTRST is high is served by that reset, so the
  // memory clears when INTRST falls.
  logic reset_start, reset_end;

  assign reset_start = frame_high_next && count_next == RESET_START && (reset_due || !NDR);
  assign reset_end = fall && intrst;
  assign reset_due_next = !NDR || (reset_due && !reset_end);
  assign intrst_next = reset_start || (intrst && !fall);

  // Sample and hold
  // The hold reset ends half a clock before SH rises.
  assign hrst_next = frame_high_next && count_next == HOLD_RESET;
  assign sh_next = frame_high_next && count_next >= SAMPLE_START && count_next < SAMPLE_END;

  // Bias boost while the hold tracks
  assign track_next = frame_high_next && count_next >= TRACK_START && count_next < TRACK_END;

  // Bias boost around the release
  // With a measured INT high it rises RELEASE_LEAD half clocks before the
  // predicted fall. With none, with an overflowed one, or with one too short
  // to lead the reset start, it rises with INTRST. It holds through the edge
  // that lowers INTRST and falls on the next one. In a test frame it holds
  // until 8 clocks after INJ rises, so that the step is made and settles at
  // full current, while the OTA's offset is still that of the release.
  logic predicted, release_start;

  assign predicted = high_length != COUNT_MAX && high_length > RESET_START + RELEASE_LEAD;
  assign release_start = predicted
      ? frame_high_next && intrst && count_next == high_length - RELEASE_LEAD
      : reset_start;
  assign release_next = release_start || (release_boost && intrst)
      || (release_boost && inject_due && !frame_high_next && count_next < INJECT_BOOST_END);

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
  assign HRST = hrst && run;
  assign BOOST = (track || release_boost) && run;

endmodule
