// Self-checking testbench of rowel_timing against a behavioural reference

`timescale 1ns / 1ps

module tb_rowel_timing;

  localparam real CLOCK_NS = 4000.0;
  localparam real LAUNCH_NS = 20.0;
  localparam real FIRST_LAUNCH_NS = 82000.0;
  localparam real INT_LOW_CLOCKS = 174.5;
  localparam int FRAMES = 28;
  localparam int CLOCKS = 8700;
  localparam int ROWS = 256;
  localparam real ROW_NS = 2000.0;

  // An edge passes within 5 ns of the reference. The RTL has no delays, so
  // it lands exactly, and a slip of half a clock misses by 2000 ns.
  localparam real TOLERANCE_NS = 5.0;

  // INT rises this soon after RST_P falls are not frames, to leave room for
  // the reset release synchroniser.
  localparam real RESTART_NS = 3 * CLOCK_NS;

  // The generator keeps INT high in half clocks on 11 bits and treats 2047 as
  // an overflow, so an INT high of 1023.5 clocks or more predicts nothing.
  localparam real OVERFLOW_CLOCKS = 1023.5;
  localparam real RELEASE_LEAD_CLOCKS = 4.0;
  localparam real RESET_START_CLOCKS = 33.5;

  localparam int MAX_EDGES = 1024;
  localparam int OUTPUTS = 5;
  localparam int INTRST_ID = 0;
  localparam int SH_ID = 1;
  localparam int INJ_ID = 2;
  localparam int BOOST_ID = 3;
  localparam int HRST_ID = 4;
  localparam int FROM_INT_RISE = 0;
  localparam int FROM_INT_FALL = 1;
  localparam int FROM_RST_P = 2;

  // INT high of each frame in clocks. Frames 14 to 27 step it down by half and
  // whole clocks, through the lengths of the column group's output modes, and
  // over the generator's range.
  function automatic real int_high_clocks(input int frame);
    case (frame)
      15: return 40.0;
      16: return 39.0;
      17: return 38.5;
      18: return 38.0;
      19: return 37.5;
      21: return 1002.5;
      22: return 490.5;
      23: return 234.5;
      25: return 1030.0;
      default: return 40.5;
    endcase
  endfunction

  // Frames planned to reset, and to fire the test step
  localparam logic [FRAMES-1:0] RESET_PLAN = {14'h3fff, 14'b11_0101_0100_1111};
  localparam logic [FRAMES-1:0] INJECT_PLAN = {14'h0000, 14'b00_0001_0000_1010};

  logic INT = 0;
  logic CLK = 0;
  logic RST_P = 0;
  logic NDR = 0;
  logic TEST = 0;
  wire  INTRST, SH, INJ, BOOST, HRST;

  rowel_timing dut (.*);

  int failures = 0;
  int edges = 0;
  int unknown_outputs = 0;
  bit reset_acted = 0;

  function automatic string signal_name(input int signal);
    case (signal)
      INTRST_ID: return "INTRST";
      SH_ID: return "SH";
      INJ_ID: return "INJ";
      BOOST_ID: return "BOOST";
      default: return "HRST";
    endcase
  endfunction

  function automatic string edge_name(input bit value);
    return value ? "rise" : "fall";
  endfunction

  function automatic string origin_name(input int origin);
    case (origin)
      FROM_INT_RISE: return "INT rise";
      FROM_INT_FALL: return "INT fall";
      default: return "RST_P rise";
    endcase
  endfunction

  task automatic wait_until(input real time_ns);
    if (time_ns > $realtime) #(time_ns - $realtime);
  endtask

  // A frame lasts its INT high and 174.5 clocks of INT low, rounded up to
  // whole clocks so that every INT rise follows a rising CLK edge.
  function automatic real frame_clocks(input int frame);
    return $ceil(int_high_clocks(frame) + INT_LOW_CLOCKS);
  endfunction

  function automatic real launch_ns(input int frame);
    real start = FIRST_LAUNCH_NS;
    for (int index = 0; index < frame; index++) start += frame_clocks(index) * CLOCK_NS;
    return start;
  endfunction

  // Control changes sit 1 us after a rising CLK edge, away from every edge
  function automatic real control_ns(input int frame, input int clocks);
    return launch_ns(frame) + clocks * CLOCK_NS + 1000.0;
  endfunction

  // Stimulus

  initial repeat (2 * CLOCKS) #(CLOCK_NS / 2) CLK = ~CLK;

  real int_rise_ns[FRAMES];

  initial begin : int_frames
    for (int frame = 0; frame < FRAMES; frame++) begin
      wait_until(launch_ns(frame) + LAUNCH_NS);
      INT = 1;
      int_rise_ns[frame] = $realtime;
      wait_until(launch_ns(frame) + int_high_clocks(frame) * CLOCK_NS + LAUNCH_NS);
      INT = 0;
    end
  end

  initial begin : controls
    #100 RST_P = 1;
    wait_until(10 * CLOCK_NS + 1000.0);
    RST_P = 0;

    // Frames 0 to 2 reset, and frame 1 fires the test step
    wait_until(control_ns(1, 30));
    TEST = 1;
    wait_until(control_ns(1, 45));
    TEST = 0;

    // NDR set in frame 2, so frame 3 resets and fires the step, 4 and 5 don't
    wait_until(control_ns(2, 100));
    NDR = 1;
    wait_until(control_ns(3, 30));
    TEST = 1;
    wait_until(control_ns(3, 45));
    TEST = 0;

    // NDR low pulse between the INT rises of frames 5 and 6
    wait_until(control_ns(5, 60));
    NDR = 0;
    wait_until(control_ns(5, 150));
    NDR = 1;

    // TEST in frame 7, which makes no reset and so fires no step
    wait_until(control_ns(7, 30));
    TEST = 1;
    wait_until(control_ns(7, 45));
    TEST = 0;

    // NDR cleared in frame 7 and set again in frame 8
    wait_until(control_ns(7, 100));
    NDR = 0;
    wait_until(control_ns(8, 30));
    TEST = 1;
    wait_until(control_ns(8, 45));
    TEST = 0;
    wait_until(control_ns(8, 120));
    NDR = 1;

    // RST_P while SH and INJ are high, and frame 10 resets under NDR
    wait_until(control_ns(9, 10));
    RST_P = 1;
    wait_until(control_ns(9, 20));
    RST_P = 0;

    // NDR low pulse inside the reset of frame 10, which that reset serves
    wait_until(control_ns(10, 36));
    NDR = 0;
    wait_until(control_ns(10, 39));
    NDR = 1;

    // NDR cleared in frame 11, and RST_P while INTRST is high in frame 12
    wait_until(control_ns(11, 100));
    NDR = 0;
    wait_until(control_ns(12, 35));
    RST_P = 1;
    wait_until(control_ns(12, 38));
    RST_P = 0;

    wait_until(control_ns(FRAMES - 1, 150));
    finish_checks();
    $finish;
  end

  // Reference model
  // It works in ns from each INT edge and knows nothing of the RTL's counters.

  int  expected_count = 0;
  int  expected_signal[MAX_EDGES];
  bit  expected_value[MAX_EDGES];
  real expected_ns[MAX_EDGES];
  real expected_origin_ns[MAX_EDGES];
  int  expected_origin[MAX_EDGES];

  int  reference_generation = 0;
  bit  reference_live = 0;
  real reference_release_ns = 0.0;
  bit  reference_restarted = 0;
  bit  reference_ndr_low_seen = 0;
  bit  reference_in_frame = 0;
  bit  reference_intrst = 0;
  bit  reference_sh = 0;
  bit  reference_inj = 0;
  bit  reference_hrst = 0;
  bit  reference_track = 0;
  bit  reference_release = 0;

  // INT high of the last frame, negative while none has been measured
  real reference_high_clocks = -1.0;

  function automatic bit reference_boost();
    return reference_track || reference_release;
  endfunction

  task automatic set_boost(input bit track, input bit release_boost, input int origin,
                           input real origin_ns);
    bit was_high = reference_boost();
    reference_track = track;
    reference_release = release_boost;
    if (reference_boost() != was_high) expect_edge(BOOST_ID, reference_boost(), origin, origin_ns);
  endtask

  task automatic expect_edge(input int signal, input bit value, input int origin, input real origin_ns);
    if (expected_count == MAX_EDGES) begin
      $display("FAIL: more than %0d reference edges", MAX_EDGES);
      failures++;
      return;
    end
    expected_signal[expected_count] = signal;
    expected_value[expected_count] = value;
    expected_ns[expected_count] = $realtime;
    expected_origin_ns[expected_count] = origin_ns;
    expected_origin[expected_count] = origin;
    expected_count++;
  endtask

  task automatic reference_high_phase(input int generation, input real rise_ns);
    bit  resets;
    real predicted_clocks;

    // hold reset and tracking boost, then the sample
    wait_until(rise_ns + 12.0 * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation) return;
    reference_hrst = 1;
    expect_edge(HRST_ID, 1, FROM_INT_RISE, rise_ns);
    set_boost(1, reference_release, FROM_INT_RISE, rise_ns);

    wait_until(rise_ns + 12.5 * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation) return;
    reference_hrst = 0;
    expect_edge(HRST_ID, 0, FROM_INT_RISE, rise_ns);

    wait_until(rise_ns + 13.0 * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation) return;
    reference_sh = 1;
    expect_edge(SH_ID, 1, FROM_INT_RISE, rise_ns);

    wait_until(rise_ns + 26.0 * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation) return;
    reference_sh = 0;
    expect_edge(SH_ID, 0, FROM_INT_RISE, rise_ns);

    wait_until(rise_ns + 26.5 * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation) return;
    set_boost(0, reference_release, FROM_INT_RISE, rise_ns);

    wait_until(rise_ns + RESET_START_CLOCKS * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation || !INT) return;
    resets = reference_restarted || reference_ndr_low_seen;
    if (!resets) return;
    reference_restarted = 0;
    reference_intrst = 1;
    expect_edge(INTRST_ID, 1, FROM_INT_RISE, rise_ns);
    if (reference_inj) begin
      reference_inj = 0;
      expect_edge(INJ_ID, 0, FROM_INT_RISE, rise_ns);
    end

    // Release boost: RELEASE_LEAD_CLOCKS before the INTRST fall that the last
    // INT high predicts, or with INTRST when there is no usable prediction.
    // It never comes once INT has fallen.
    predicted_clocks = reference_high_clocks + 0.5 - RELEASE_LEAD_CLOCKS;
    if (reference_high_clocks < 0.0 || reference_high_clocks >= OVERFLOW_CLOCKS
        || predicted_clocks <= RESET_START_CLOCKS) begin
      set_boost(reference_track, 1, FROM_INT_RISE, rise_ns);
      return;
    end
    wait_until(rise_ns + predicted_clocks * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation || !INT || !reference_intrst) return;
    set_boost(reference_track, 1, FROM_INT_RISE, rise_ns);
  endtask

  task automatic reference_low_phase(input int generation, input real fall_ns, input bit test);
    if (!reference_intrst) return;

    wait_until(fall_ns + 0.5 * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation) return;
    reference_intrst = 0;
    expect_edge(INTRST_ID, 0, FROM_INT_FALL, fall_ns);
    if (NDR) reference_ndr_low_seen = 0;

    // In a test frame the release boost holds until 8 clocks after INJ rises.
    if (!test) begin
      wait_until(fall_ns + 1.0 * CLOCK_NS - LAUNCH_NS);
      if (generation != reference_generation) return;
      set_boost(reference_track, 0, FROM_INT_FALL, fall_ns);
      return;
    end

    wait_until(fall_ns + 10.5 * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation) return;
    reference_inj = 1;
    expect_edge(INJ_ID, 1, FROM_INT_FALL, fall_ns);

    wait_until(fall_ns + 18.5 * CLOCK_NS - LAUNCH_NS);
    if (generation != reference_generation) return;
    set_boost(reference_track, 0, FROM_INT_FALL, fall_ns);
  endtask

  always @(posedge RST_P) begin
    reference_generation++;
    reference_live = 0;
    reference_in_frame = 0;
    if (reference_intrst) expect_edge(INTRST_ID, 0, FROM_RST_P, $realtime);
    if (reference_sh) expect_edge(SH_ID, 0, FROM_RST_P, $realtime);
    if (reference_inj) expect_edge(INJ_ID, 0, FROM_RST_P, $realtime);
    if (reference_boost()) expect_edge(BOOST_ID, 0, FROM_RST_P, $realtime);
    if (reference_hrst) expect_edge(HRST_ID, 0, FROM_RST_P, $realtime);
    reference_intrst = 0;
    reference_sh = 0;
    reference_inj = 0;
    reference_track = 0;
    reference_release = 0;
    reference_hrst = 0;
    reference_high_clocks = -1.0;
  end

  always @(negedge RST_P) begin
    reference_live = 1;
    reference_release_ns = $realtime;
    reference_restarted = 1;
    reference_ndr_low_seen = 1;
  end

  always @(negedge NDR) if (reference_live) reference_ndr_low_seen = 1;

  always @(posedge INT)
    if (reference_live && $realtime - reference_release_ns > RESTART_NS) begin
      reference_in_frame = 1;
      fork
        reference_high_phase(reference_generation, $realtime);
      join_none
    end

  real reference_rise_ns = 0.0;

  always @(posedge INT) reference_rise_ns = $realtime;

  always @(negedge INT)
    if (reference_in_frame) begin
      fork
        reference_low_phase(reference_generation, $realtime, TEST);
      join_none
      reference_high_clocks = ($realtime - reference_rise_ns) / CLOCK_NS;
    end

  // Output monitor

  int  actual_count = 0;
  int  actual_signal[MAX_EDGES];
  bit  actual_value[MAX_EDGES];
  real actual_ns[MAX_EDGES];
  bit  actual_matched[MAX_EDGES];
  logic [OUTPUTS-1:0] previous_outputs = 'x;

  task automatic record_edge(input int signal, input bit value);
    if (actual_count == MAX_EDGES) begin
      $display("FAIL: more than %0d output edges", MAX_EDGES);
      failures++;
      return;
    end
    actual_signal[actual_count] = signal;
    actual_value[actual_count] = value;
    actual_ns[actual_count] = $realtime;
    actual_matched[actual_count] = 0;
    actual_count++;
  endtask

  // Outputs in signal order, INTRST in the top bit
  function automatic logic [OUTPUTS-1:0] output_word();
    return {INTRST, SH, INJ, BOOST, HRST};
  endfunction

  task automatic count_unknown(input string when);
    logic [OUTPUTS-1:0] outputs;
    outputs = output_word();
    for (int signal = 0; signal < OUTPUTS; signal++)
      if (outputs[OUTPUTS-1-signal] !== 1'b0 && outputs[OUTPUTS-1-signal] !== 1'b1) begin
        $display("UNKNOWN: %s is %b at %0.3f ns (%s)", signal_name(signal),
                 outputs[OUTPUTS-1-signal], $realtime, when);
        unknown_outputs++;
      end
  endtask

  always @(INTRST or SH or INJ or BOOST or HRST) begin
    logic [OUTPUTS-1:0] outputs;
    outputs = output_word();
    for (int signal = 0; signal < OUTPUTS; signal++) begin
      if (previous_outputs[OUTPUTS-1-signal] === 1'b0 && outputs[OUTPUTS-1-signal] === 1'b1)
        record_edge(signal, 1);
      if (previous_outputs[OUTPUTS-1-signal] === 1'b1 && outputs[OUTPUTS-1-signal] === 1'b0)
        record_edge(signal, 0);
    end
    previous_outputs = outputs;
    if (reset_acted) count_unknown("output change");
  end

  always @(CLK) if (reset_acted) count_unknown("CLK edge");

  // Reset checks

  always @(posedge RST_P) begin
    #(TOLERANCE_NS);
    reset_acted = 1;
    count_unknown("RST_P");
    if (output_word() !== '0) begin
      $display("FAIL: outputs %b %0.3f ns after RST_P rose", output_word(), TOLERANCE_NS);
      failures++;
    end
  end

  always @(CLK)
    if (reset_acted && RST_P && output_word() !== '0) begin
      $display("FAIL: outputs %b under RST_P at %0.3f ns", output_word(), $realtime);
      failures++;
    end

  // Hold window
  // SEL steps on every CLK edge, so the column's rows must all be read
  // between SH's fall and its next rise.

  real sh_fall_ns = -1.0;
  int  hold_checks = 0;

  always @(posedge RST_P) sh_fall_ns = -1.0;

  always @(SH)
    if (reset_acted && !RST_P) begin
      if (SH === 1'b0) sh_fall_ns = $realtime;
      if (SH === 1'b1 && sh_fall_ns >= 0.0) begin
        hold_checks++;
        if ($realtime - sh_fall_ns < ROWS * ROW_NS) begin
          $display("FAIL: hold window %0.3f us is shorter than %0d rows of %0.1f us",
                   ($realtime - sh_fall_ns) / 1000.0, ROWS, ROW_NS / 1000.0);
          failures++;
        end else
          $display("hold window %0.3f us has room for %0d rows of %0.1f us, %0d needed",
                   ($realtime - sh_fall_ns) / 1000.0, int'($floor(($realtime - sh_fall_ns) / ROW_NS)),
                   ROW_NS / 1000.0, ROWS);
      end
    end

  // Final checks

  function automatic int frame_of(input real time_ns);
    int frame = -1;
    for (int index = 0; index < FRAMES; index++)
      if (int_rise_ns[index] > 0.0 && int_rise_ns[index] <= time_ns) frame = index;
    return frame;
  endfunction

  task automatic match_edges();
    for (int index = 0; index < expected_count; index++) begin
      int found = -1;
      for (int candidate = 0; candidate < actual_count && found < 0; candidate++)
        if (!actual_matched[candidate] && actual_signal[candidate] == expected_signal[index]
            && actual_value[candidate] == expected_value[index]
            && actual_ns[candidate] - expected_ns[index] <= TOLERANCE_NS
            && expected_ns[index] - actual_ns[candidate] <= TOLERANCE_NS)
          found = candidate;
      edges++;
      if (found < 0) begin
        $display("FAIL: frame %0d %s %s missing, due at %s + %0.3f ns", frame_of(expected_ns[index]),
                 signal_name(expected_signal[index]), edge_name(expected_value[index]),
                 origin_name(expected_origin[index]), expected_ns[index] - expected_origin_ns[index]);
        failures++;
      end else begin
        actual_matched[found] = 1;
        $display("pass: frame %0d %s %s at %s + %0.3f ns, reference %0.3f ns",
                 frame_of(expected_ns[index]), signal_name(expected_signal[index]),
                 edge_name(expected_value[index]), origin_name(expected_origin[index]),
                 actual_ns[found] - expected_origin_ns[index],
                 expected_ns[index] - expected_origin_ns[index]);
      end
    end

    for (int index = 0; index < actual_count; index++)
      if (!actual_matched[index]) begin
        edges++;
        failures++;
        $display("FAIL: frame %0d unexpected %s %s at %0.3f ns", frame_of(actual_ns[index]),
                 signal_name(actual_signal[index]), edge_name(actual_value[index]), actual_ns[index]);
      end
  endtask

  task automatic check_plan();
    logic [FRAMES-1:0] resets = '0;
    logic [FRAMES-1:0] injects = '0;
    for (int index = 0; index < actual_count; index++) begin
      int frame = frame_of(actual_ns[index]);
      if (frame >= 0 && actual_value[index] && actual_signal[index] == INTRST_ID) resets[frame] = 1;
      if (frame >= 0 && actual_value[index] && actual_signal[index] == INJ_ID) injects[frame] = 1;
    end
    if (resets !== RESET_PLAN) begin
      $display("FAIL: frames that reset %b, planned %b (frame 0 on the right)", resets,
               RESET_PLAN);
      failures++;
    end
    if (injects !== INJECT_PLAN) begin
      $display("FAIL: frames that fired the step %b, planned %b (frame 0 on the right)", injects,
               INJECT_PLAN);
      failures++;
    end
  endtask

  task automatic finish_checks();
    match_edges();
    check_plan();
    if (hold_checks == 0) begin
      $display("FAIL: no hold window was seen");
      failures++;
    end
    if (!reset_acted) begin
      $display("FAIL: RST_P never acted");
      failures++;
    end
    $display("failures = %0d", failures);
    $display("edges = %0d", edges);
    $display("unknown_outputs = %0d", unknown_outputs);
  endtask

endmodule
