`timescale 1ns/1ps

module sequencer (
  input  logic        clk_s,
  input  logic        rst_n,
  input  logic        start,
  input  logic        track,
  input  logic [4:0]  n_start,
  input  logic        bs,
  output logic        chop,
  output logic [5:0]  dem,
  output logic [31:1] sel,
  output logic        inv,
  output logic        swap_ci,
  output logic        rst_int,
  output logic [4:0]  n,
  output logic [6:0]  count,
  output logic        done,
  // edge of the plan; edge is a verilog keyword
  output logic        at_edge
);

  localparam logic [1:0] IDLE = 2'd0, COARSE = 2'd1, FINE = 2'd2;

  // steps of one unit before a half moves by k = n - 1 or n + 2
  localparam logic [3:0] TRAVEL_STEPS = 4'd8;

  logic [1:0] mode;
  logic       start_seen;
  logic [2:0] step;
  logic       second;
  logic [4:0] code;
  logic [5:0] period;
  logic [4:0] pointer;
  logic       retried;
  logic       tracking;
  logic [4:0] first_n;
  logic [6:0] first_count;
  logic signed [7:0] total;
  logic       first_decision;
  logic       crossed;
  logic [3:0] travel;

  // coarse search: trial code of the current step and the decision on it
  logic [4:0] weight, trial, decided;
  assign weight  = 5'd16 >> step;
  assign trial   = code | weight;
  assign decided = bs ? trial : code;

  // fine modulation: the decision is taken in the polarity of the period just run
  logic       decision;
  assign decision = bs ^ inv;

  // Each half starts from a Ci reset with k = n, so that the comparator offset cancels between the
  // halves. A half whose decision has not changed after TRAVEL_STEPS steps moves by k = n - 1 or
  // n + 2 until it does, so that its state reaches the comparator threshold within the half
  // whatever the offset and the fraction. count is the sum of k - n over the cycles after each reset.
  logic       half_first, keep_direction;
  logic signed [2:0] move;
  assign half_first     = period == 6'd0 || period == 6'd32;
  assign keep_direction = !half_first && !crossed && decision == first_decision;

  always_comb begin
    if (period == 6'd31)
      move = 3'sd0;
    else if (keep_direction && travel >= TRAVEL_STEPS)
      move = decision ? 3'sd2 : -3'sd1;
    else
      move = decision ? 3'sd1 : 3'sd0;
  end

  // the count of the run just ended, within 0 to 64
  logic [6:0] final_count;
  assign final_count = total < 8'sd0 ? 7'd0 : total > 8'sd64 ? 7'd64 : 7'(total);

  // a run whose count sits at either end of its range gets one more run with n moved by one
  logic       low_end, high_end, retry, keep_first;
  logic [5:0] distance_first, distance_now;
  assign low_end  = final_count <= 7'd1;
  assign high_end = final_count >= 7'd63;
  assign retry    = !retried && ((low_end && n != 5'd0) || (high_end && n != 5'd31));
  assign distance_first = first_count >= 7'd32 ? 6'(first_count - 7'd32) : 6'(7'd32 - first_count);
  assign distance_now   = final_count >= 7'd32 ? 6'(final_count - 7'd32) : 6'(7'd32 - final_count);
  assign keep_first     = retried && !tracking && distance_first <= distance_now;

  // unit selection: units pointer+1 .. pointer+k of 31, wrapping
  logic        fine_step;
  logic [4:0]  next_n;
  logic signed [6:0] wanted;
  logic [5:0]  units, wrapped;
  logic [4:0]  next_pointer;
  logic [30:0] window, rotated;
  logic signed [7:0] taken;

  assign fine_step = mode == FINE && period != 6'd63;

  always_comb begin
    next_n = n;
    if (mode == COARSE && second && step == 3'd4)
      next_n = decided;
    else if (mode == FINE && period == 6'd63 && retry)
      next_n = low_end ? n - 5'd1 : n + 5'd1;
    else if (mode == IDLE)
      next_n = n_start;

    if (fine_step)
      wanted = $signed({2'b00, n}) + 7'(move);
    else
      wanted = $signed({2'b00, next_n});
    if (wanted < 7'sd0)
      units = 6'd0;
    else if (wanted > 7'sd31)
      units = 6'd31;
    else
      units = 6'(wanted);
    taken = $signed({2'b00, units}) - $signed({3'b000, n});

    if (fine_step)
      wrapped = {1'b0, pointer} + units;
    else
      wrapped = units;
    next_pointer = 5'(wrapped >= 6'd31 ? wrapped - 6'd31 : wrapped);

    window  = ~(31'h7fffffff << units);
    if (fine_step)
      rotated = (window << pointer) | (window >> (5'd31 - pointer));
    else
      rotated = window;
  end

  // chopper and source rotation never stop, idle included
  always_ff @(posedge clk_s or negedge rst_n) begin
    if (!rst_n) begin
      chop <= 1'b0;
      dem  <= 6'b000001;
    end else begin
      chop <= !chop;
      dem  <= {dem[4:0], dem[5]};
    end
  end

  always_ff @(posedge clk_s or negedge rst_n) begin
    if (!rst_n) begin
      mode           <= IDLE;
      start_seen     <= 1'b0;
      step           <= 3'd0;
      second         <= 1'b0;
      code           <= 5'd0;
      period         <= 6'd0;
      pointer        <= 5'd0;
      retried        <= 1'b0;
      tracking       <= 1'b0;
      first_n        <= 5'd0;
      first_count    <= 7'd0;
      total          <= 8'sd0;
      first_decision <= 1'b0;
      crossed        <= 1'b0;
      travel         <= 4'd0;
      sel            <= '0;
      inv            <= 1'b0;
      swap_ci        <= 1'b0;
      rst_int        <= 1'b1;
      n              <= 5'd0;
      count          <= 7'd0;
      done           <= 1'b0;
      at_edge        <= 1'b0;
    end else begin
      start_seen <= start;
      case (mode)

        // a conversion begins on a start that was low at the previous edge;
        // with track high it skips the coarse search and converts once from n_start
        IDLE: begin
          sel     <= '0;
          inv     <= 1'b0;
          swap_ci <= 1'b0;
          rst_int <= 1'b1;
          if (start && !start_seen) begin
            done     <= 1'b0;
            at_edge  <= 1'b0;
            count    <= 7'd0;
            tracking <= track;
            retried  <= track;
            if (track) begin
              n       <= next_n;
              mode    <= FINE;
              period  <= 6'd0;
              total   <= 8'sd0;
              pointer <= next_pointer;
              sel     <= rotated;
            end else begin
              mode    <= COARSE;
              step    <= 3'd0;
              second  <= 1'b0;
              code    <= 5'd0;
              sel     <= {15'd0, 16'hffff};
            end
          end
        end

        // two periods a step: Ci reset in the first, decision after the second
        COARSE: begin
          if (!second) begin
            second  <= 1'b1;
            rst_int <= 1'b0;
          end else if (step != 3'd4) begin
            code    <= decided;
            step    <= step + 3'd1;
            second  <= 1'b0;
            rst_int <= 1'b1;
            sel     <= ~(31'h7fffffff << (decided | (weight >> 1)));
          end else begin
            n       <= next_n;
            mode    <= FINE;
            period  <= 6'd0;
            total   <= 8'sd0;
            pointer <= next_pointer;
            rst_int <= 1'b1;
            sel     <= rotated;
          end
        end

        // 64 periods in two halves of 32, each from a Ci reset; the second half inverted with Ci reversed
        FINE: begin
          if (period != 6'd63) begin
            period  <= period + 6'd1;
            total   <= total + taken;
            pointer <= next_pointer;
            sel     <= rotated;
            rst_int <= period == 6'd31;
            inv     <= period >= 6'd31;
            swap_ci <= period >= 6'd31;
            if (half_first) begin
              first_decision <= decision;
              crossed        <= 1'b0;
              travel         <= 4'd1;
            end else if (!keep_direction) begin
              crossed <= 1'b1;
            end else if (travel < TRAVEL_STEPS) begin
              travel <= travel + 4'd1;
            end
          end else if (retry) begin
            retried     <= 1'b1;
            first_n     <= n;
            first_count <= final_count;
            n           <= next_n;
            period      <= 6'd0;
            total       <= 8'sd0;
            pointer     <= next_pointer;
            sel         <= rotated;
            rst_int     <= 1'b1;
            inv         <= 1'b0;
            swap_ci     <= 1'b0;
          end else begin
            if (keep_first) begin
              n     <= first_n;
              count <= first_count;
            end else begin
              count <= final_count;
            end
            at_edge <= tracking && (low_end || high_end);
            mode    <= IDLE;
            done    <= 1'b1;
            sel     <= '0;
            rst_int <= 1'b1;
            inv     <= 1'b0;
            swap_ci <= 1'b0;
          end
        end

        default: mode <= IDLE;
      endcase
    end
  end

endmodule
