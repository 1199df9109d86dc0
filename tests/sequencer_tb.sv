`timescale 1ns/1ps

module sequencer_tb;

  localparam real PERIOD_NS = 20000.0;
  localparam real LSB = 1.0 / 64.0;

  logic        clk_s = 1'b0;
  logic        rst_n = 1'b0;
  logic        start = 1'b0;
  logic        track = 1'b0;
  logic [4:0]  n_start = 5'd0;
  logic        bs = 1'b0;
  logic        chop;
  logic [5:0]  dem;
  logic [31:1] sel;
  logic        inv;
  logic        swap_ci;
  logic        rst_int;
  logic [4:0]  n;
  logic [6:0]  count;
  logic        done;
  logic        at_edge;

  sequencer dut (.*);

  always #(PERIOD_NS / 2.0) clk_s = !clk_s;

  int failures = 0;
  int unknown_outputs = 0;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0t ns: %s", $time, what);
  endtask

  // behavioural integrator and comparator: state and comparator offset in fine steps,
  // one fine step being one unit of X at the integrator
  real x_value = 0.0;
  real offset = 0.0;
  real state = 0.0;
  logic last_swap = 1'b0;

  function automatic int ones(input logic [31:1] units);
    ones = $countones(units);
  endfunction

  // outputs settle well inside az, then int runs and the comparator decides at the next strobe
  always @(posedge clk_s) begin
    #1000;
    if (rst_n) begin
      if (rst_int)
        state = 0.0;
      if (swap_ci !== last_swap)
        state = -state;
      last_swap = swap_ci;
      if (inv)
        state = state - (x_value - ones(sel));
      else
        state = state + (x_value - ones(sel));
      #(PERIOD_NS - 2000.0);
      bs = state > offset;
    end else begin
      state = 0.0;
      last_swap = 1'b0;
      bs = 1'b0;
    end
  end

  // checks at every edge: unknowns, chopper and source rotation, swap level
  logic       previous_chop;
  logic [5:0] previous_dem;
  logic       was_running = 1'b0;
  logic       previous_swap_level = 1'b0;

  always @(posedge clk_s) begin
    #500;
    if (^{chop, dem, sel, inv, swap_ci, rst_int, n, count, done, at_edge} === 1'bx) begin
      unknown_outputs++;
      $display("UNKNOWN at %0t ns: chop %b dem %b sel %b inv %b swap_ci %b rst_int %b n %b count %b done %b at_edge %b",
               $time, chop, dem, sel, inv, swap_ci, rst_int, n, count, done, at_edge);
    end
    if (rst_n && was_running) begin
      if (chop === previous_chop)
        fail("chop did not toggle");
      if (dem !== {previous_dem[4:0], previous_dem[5]})
        fail($sformatf("dem %b did not rotate from %b", dem, previous_dem));
    end
    if (swap_ci !== inv)
      fail("swap_ci differs from inv");
    if (rst_n && was_running && swap_ci !== previous_swap_level && !rst_int)
      fail("Ci reversed while it holds charge");
    previous_swap_level = swap_ci;
    previous_chop = chop;
    previous_dem = dem;
    was_running = rst_n;
  end

  // segments: a period with rst_int high and the periods without it that follow
  int segment_length = 0;
  int segment_count = 0;
  int fine_halves = 0;
  int inverted_periods = 0;
  // use of each unit over a fine run, one byte a unit
  logic [247:0] usage, spread;
  for (genvar i = 0; i < 31; i++)
    assign spread[8 * i +: 8] = {7'd0, sel[i + 1]};
  logic [31:1] segment_sel, second_sel;
  logic [4:0] coarse_code;
  logic       in_segment = 1'b0;
  logic       segment_inverted = 1'b0;
  logic       normal_half_seen = 1'b0;

  // a fine run is a normal half of 32 periods and an inverted half of 32, each from a Ci reset
  task automatic close_segment();
    int low, high;
    if (!in_segment)
      return;
    if (segment_length == 2) begin
      if (segment_sel !== 31'((64'd1 << ones(segment_sel)) - 1))
        fail($sformatf("coarse step selects %b, not units 1..k", segment_sel));
      if (second_sel !== segment_sel)
        fail("coarse step changed its units");
      if (inverted_periods != 0)
        fail("coarse step inverted");
      normal_half_seen = 1'b0;
    end else if (segment_length == 32) begin
      fine_halves++;
      if (!segment_inverted) begin
        if (inverted_periods != 0)
          fail($sformatf("first half of a fine run has %0d inverted periods", inverted_periods));
        if (normal_half_seen)
          fail("two normal halves in a row");
        normal_half_seen = 1'b1;
      end else begin
        if (inverted_periods != 32)
          fail($sformatf("second half of a fine run has %0d inverted periods", inverted_periods));
        if (!normal_half_seen)
          fail("inverted half without a normal half before it");
        normal_half_seen = 1'b0;
        low = 64;
        high = 0;
        for (int i = 1; i <= 31; i++) begin
          low = usage[8 * i - 8 +: 8] < low ? usage[8 * i - 8 +: 8] : low;
          high = usage[8 * i - 8 +: 8] > high ? usage[8 * i - 8 +: 8] : high;
        end
        if (high - low > 1)
          fail($sformatf("unit use over a fine run spans %0d to %0d", low, high));
      end
    end else begin
      fail($sformatf("segment of %0d periods", segment_length));
    end
    in_segment = 1'b0;
  endtask

  always @(posedge clk_s) begin
    #600;
    if (!rst_n) begin
      in_segment = 1'b0;
      normal_half_seen = 1'b0;
    end else if (sel == '0 && rst_int) begin
      close_segment();
      normal_half_seen = 1'b0;
    end else begin
      if (rst_int) begin
        close_segment();
        in_segment = 1'b1;
        segment_count++;
        segment_length = 0;
        inverted_periods = 0;
        segment_inverted = inv;
        segment_sel = sel;
        if (!inv)
          usage = '0;
        if (segment_count == 6)
          coarse_code = n;
      end else if (segment_length == 1) begin
        second_sel = sel;
      end
      inverted_periods += inv;
      usage = usage + spread;
      segment_length++;
    end
  end

  // results
  real worst_error = 0.0;
  real worst_by_offset[9];
  real offsets[9] = '{-2.0, -1.35, -1.0, -0.5, 0.0, 0.5, 1.0, 1.35, 2.0};
  real fractions[10] = '{0.0, 0.005, 0.02, 0.05, 0.3, 0.5, 0.7, 0.95, 0.98, 0.995};
  int integers[5] = '{7, 8, 14, 21, 22};
  int conversions = 0;
  int misses = 0;
  int offset_index = -1;
  real last_result;
  int last_count;
  logic last_edge;

  task automatic judge(input real x, input real comparator_offset, input real result, input real tolerance,
                       input string what);
    real error;
    error = result - x;
    error = error < 0.0 ? -error : error;
    conversions++;
    if (error > worst_error)
      worst_error = error;
    if (offset_index >= 0 && error > worst_by_offset[offset_index])
      worst_by_offset[offset_index] = error;
    if (error > tolerance) begin
      misses++;
      fail($sformatf("MISS %s: x = %0.4f offset %0.2f gives n = %0d count = %0d, error %0.4f of X (%0.2f lsb)",
                     what, x, comparator_offset, n, count, error, error / LSB));
    end
  endtask

  // one conversion: start, wait for done, check the result against X;
  // tracking < 0 runs the coarse search, otherwise it is n_start of a tracking conversion
  task automatic convert(input real x, input real comparator_offset, input real tolerance,
                         input int expected_coarse, input int tracking, input bit level_start,
                         input bit verbose, input bit judged = 1'b1);
    real result;
    int periods;
    string origin;
    x_value = x;
    offset = comparator_offset;
    segment_count = 0;
    fine_halves = 0;
    @(negedge clk_s);
    start = 1'b1;
    track = tracking >= 0;
    n_start = tracking >= 0 ? 5'(tracking) : 5'd0;
    if (!level_start) begin
      @(negedge clk_s);
      start = 1'b0;
    end
    periods = 0;
    @(posedge clk_s);
    #700;
    if (done)
      fail("done still high after start");
    while (!done && periods < 200) begin
      @(posedge clk_s);
      #700;
      periods++;
    end
    track = 1'b0;
    n_start = 5'd0;
    result = n + count / 64.0;
    last_result = result;
    last_count = count;
    last_edge = at_edge;
    if (verbose) begin
      if (tracking >= 0)
        origin = $sformatf("n_start = %0d", tracking);
      else
        origin = $sformatf("coarse = %0d", coarse_code);
      $display("x = %0.4f offset = %0.2f %s n = %0d count = %0d edge = %0b result = %0.5f error_lsb = %0.3f periods = %0d",
               x, comparator_offset, origin, n, count, at_edge, result, (result - x) / LSB, periods);
    end
    if (!done)
      fail($sformatf("no done for x = %0.4f", x));
    else if (judged)
      judge(x, comparator_offset, result, tolerance, tracking >= 0 ? "tracking" : "normal");
    if (tracking < 0 && expected_coarse >= 0 && coarse_code != expected_coarse)
      fail($sformatf("x = %0.4f offset %0.2f: coarse code %0d, expected %0d", x, comparator_offset, coarse_code, expected_coarse));
    if (tracking >= 0) begin
      if (segment_count != 2 || fine_halves != 2 || periods > 65)
        fail($sformatf("tracking conversion took %0d segments, %0d halves, %0d periods", segment_count, fine_halves, periods));
      if (at_edge !== (count <= 1 || count >= 63))
        fail($sformatf("edge %b for count %0d", at_edge, count));
    end else if (at_edge !== 1'b0) begin
      fail("edge raised outside tracking mode");
    end

    // result holds while idle, and a start held high does not begin another conversion
    repeat (3) begin
      @(posedge clk_s);
      #700;
      if (!done || n + count / 64.0 != result)
        fail("result did not hold while idle");
    end
    start = 1'b0;
    @(posedge clk_s);
  endtask

  // a tracking conversion as the host runs it: a count at either end moves n_start by one and converts again
  task automatic track_and_follow(input real x, input real comparator_offset, input int first_start);
    convert(x, comparator_offset, 0.04, -1, first_start, 1'b0, 1'b0, 1'b0);
    if (last_edge && first_start > 0 && first_start < 31)
      convert(x, comparator_offset, 0.04, -1, last_count <= 1 ? first_start - 1 : first_start + 1,
              1'b0, 1'b0, 1'b0);
    judge(x, comparator_offset, last_result, 0.04, $sformatf("tracking from %0d", first_start));
  endtask

  initial begin
    real x;
    int floor_x;

    // reset: outputs still and known while clk_s runs
    repeat (3) @(posedge clk_s);
    #700;
    if ({chop, dem, sel, inv, swap_ci, rst_int, n, count, done, at_edge} !== {1'b0, 6'b000001, 31'd0, 3'b001, 5'd0, 7'd0, 2'b00})
      fail("outputs during reset");
    @(negedge clk_s);
    rst_n = 1'b1;
    repeat (12) @(posedge clk_s);
    #700;
    if (done || sel != '0 || !rst_int || inv || at_edge)
      fail("idle outputs after reset");

    // named cases; the quantization bound with a Ci reset at each half is two steps of the count
    convert(14.126, 0.0, 2.0 * LSB, 14, -1, 1'b0, 1'b1);
    convert(8.95, 0.0, 2.0 * LSB, 8, -1, 1'b0, 1'b1);
    convert(8.999, 0.0, 2.0 * LSB, 8, -1, 1'b1, 1'b1);
    convert(7.95, -0.15, 2.0 * LSB, 8, -1, 1'b0, 1'b1);
    convert(7.95, 0.0, 2.0 * LSB, 7, -1, 1'b0, 1'b1);
    convert(21.5, 0.0, 2.0 * LSB, 21, -1, 1'b1, 1'b1);
    convert(7.9, 0.0, 2.0 * LSB, 7, -1, 1'b0, 1'b1);
    convert(16.001, 0.0, 2.0 * LSB, 16, -1, 1'b0, 1'b1);
    convert(12.03, 0.08, 2.0 * LSB, 11, -1, 1'b0, 1'b1);
    convert(21.30, 1.35, 0.04, 20, -1, 1'b0, 1'b1);
    convert(7.992, 0.0, 2.0 * LSB, -1, 7, 1'b0, 1'b1);
    convert(14.132, 0.0, 2.0 * LSB, -1, 14, 1'b1, 1'b1);

    // sweep over the range with small offsets
    for (int i = 0; i < 150; i++) begin
      x = 7.6 + i * 0.0991;
      convert(x, 0.0, 2.0 * LSB + 1e-9, -1, -1, i[0], 1'b0);
      convert(x, (i % 3 - 1) * 0.12, 2.0 * LSB + 1e-9, -1, -1, i[1], 1'b0);
    end

    // sweep of X near and between integers against comparator offsets up to two fine steps,
    // with the coarse search and in tracking mode from floor(X) and from one off
    for (int k = 0; k < 9; k++)
      worst_by_offset[k] = 0.0;
    for (int k = 0; k < 9; k++) begin
      for (int j = 0; j <= 50; j++) begin
        x = j < 50 ? integers[j / 10] + fractions[j % 10] : 21.30;
        floor_x = $rtoi(x);
        offset_index = k;
        convert(x, offsets[k], 0.04, -1, -1, j[0], 1'b0);
        convert(x, offsets[k], 0.04, -1, floor_x, j[1], 1'b0);
        track_and_follow(x, offsets[k], floor_x - 1);
        track_and_follow(x, offsets[k], floor_x + 1);
      end
    end

    offset_index = -1;

    // reset in the middle of a conversion
    x_value = 10.5;
    @(negedge clk_s);
    start = 1'b1;
    repeat (30) @(posedge clk_s);
    #3000;
    rst_n = 1'b0;
    start = 1'b0;
    #10;
    if ({chop, dem, sel, inv, swap_ci, rst_int, n, count, done, at_edge} !== {1'b0, 6'b000001, 31'd0, 3'b001, 5'd0, 7'd0, 2'b00})
      fail("asynchronous reset");
    repeat (2) @(posedge clk_s);
    @(negedge clk_s);
    rst_n = 1'b1;
    convert(10.5, 0.0, 2.0 * LSB, 10, -1, 1'b0, 1'b1);

    for (int k = 0; k < 9; k++)
      $display("offset %0.2f steps: worst error %0.4f of X (%0.2f lsb)", offsets[k], worst_by_offset[k],
               worst_by_offset[k] / LSB);
    $display("conversions = %0d", conversions);
    $display("misses = %0d", misses);
    $display("worst_error_x = %0.5f", worst_error);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    if (failures != 0 || unknown_outputs != 0)
      $fatal(1, "sequencer bench failed");
    $finish;
  end

endmodule
