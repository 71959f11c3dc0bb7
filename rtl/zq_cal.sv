// Four-level ZQ calibration, one engine for all pins. The comparator is first
// trimmed at each of its three reference taps by majority vote with its input tied
// to the tap. Then replica A's pull-up is searched against V3, V2 and V1 into R_ZQ,
// replica B's pull-down against V2 and V1 with its pull-up held at the code just
// found, the six level codes follow by fixed ratios, and PD2 and PD1 are stepped on
// replica A until the level toggles. Every search walks one code a decision and ends
// on a settled dither; any failure ends with an error and leaves the codes alone.
module zq_cal
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [7:0]  start_code,
  input  logic [3:0]  wait_cycles,
  input  logic [4:0]  votes,
  input  logic        trim_polarity,
  input  logic        cmp,
  output logic [7:0]  pu_a,
  output logic [7:0]  pd_a,
  output logic [7:0]  pu_b,
  output logic [7:0]  pd_b,
  output logic        in_sel,
  output logic [1:0]  ref_sel,
  output logic        cal,
  output logic [5:0]  trim,
  output logic        busy,
  output logic        done,
  output logic [3:0]  error,
  output logic [17:0] trims,
  output logic        result_write,
  output logic [23:0] result_pu,
  output logic [23:0] result_pd
);

  localparam int SEARCH_LIMIT = 600;

  // Allowed 6-bit codes, index 3 for PU3 and PD0, 2 for PU2 and PD1, 1 for PU1 and PD2
  function automatic logic in_window(input logic [5:0] value, input int index);
    case (index)
      3: return value >= 6'd20 && value <= 6'd62;
      2: return value >= 6'd12 && value <= 6'd50;
      default: return value >= 6'd5 && value <= 6'd30;
    endcase
  endfunction

  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] TRIM_WAIT = 4'd1;
  localparam logic [3:0] TRIM_VOTE = 4'd2;
  localparam logic [3:0] TRIM_NEXT = 4'd3;
  localparam logic [3:0] SEARCH_START = 4'd4;
  localparam logic [3:0] SEARCH_WAIT = 4'd5;
  localparam logic [3:0] SEARCH_DECIDE = 4'd6;
  localparam logic [3:0] RATIOS = 4'd7;
  localparam logic [3:0] DIVIDE = 4'd10;
  localparam logic [3:0] RATIO_CHECK = 4'd11;
  localparam logic [3:0] FINISH = 4'd8;
  localparam logic [3:0] FAIL = 4'd9;
  logic [3:0] state;

  // Comparator synchroniser
  logic [1:0] cmp_sync;
  logic decision;
  assign decision = cmp_sync[1];

  // Trim search
  logic [1:0] tap;
  logic signed [6:0] low, high, middle;
  logic [4:0] vote_count, ones;
  logic [2:0][5:0] tap_trim;
  assign middle = (low + high) >>> 1;

  // Code searches: jobs 0..2 pull-up of A for k = 3, 2, 1, jobs 3..4 pull-down of B for
  // k = 2, 1, jobs 5..6 pull-down touch-up of A for k = 2, 1
  logic [2:0] job;
  logic [7:0] code;
  logic [3:0][7:0] turn;
  logic [2:0] turns;
  logic       last_up, moving;
  logic [9:0] steps;
  logic [3:0] timer;
  logic [3:0][8:0] pu_sum;
  logic [2:1][8:0] pd_sum;
  logic [3:0][5:0] level_pu;
  logic [3:0][5:0] level_pd;

  logic       pull_up_job, touch_job;
  logic [1:0] level;
  logic [7:0] unit;
  assign pull_up_job = job < 3'd3;
  assign touch_job = job > 3'd4;
  assign level = (job == 3'd0) ? 2'd3 : (job == 3'd1 || job == 3'd3 || job == 3'd5) ? 2'd2 : 2'd1;
  assign unit = touch_job ? 8'd4 : 8'd1;

  // Decision step
  // A turn at the next decision pairs the present code with the last turn point. The pair depends only on
  // registers that hold still while the search waits for the comparator, so its figures are registered there
  // and the decision uses them at least a cycle later.
  logic       up, turning, settled;
  logic [3:0][7:0] next_turn;
  logic [2:0] next_turns;
  logic [7:0] pair_low, pair_high;
  logic [8:0] pair_sum;
  logic       dither_closed;
  logic [7:0] top_code;

  assign up = pull_up_job ? !decision : decision;
  assign turning = moving && up != last_up;
  assign top_code = touch_job ? 8'd252 : 8'd255;

  always_comb begin
    next_turn = turn;
    next_turns = turns;
    if (turning) begin
      next_turn = {turn[2:0], code};
      next_turns = (turns == 3'd4) ? turns : turns + 3'd1;
    end
  end

  always_ff @(posedge clk) begin
    logic [7:0] lower, upper;
    lower = (code < turn[0]) ? code : turn[0];
    upper = (code < turn[0]) ? turn[0] : code;
    pair_low <= lower;
    pair_high <= upper;
    pair_sum <= {1'b0, code} + {1'b0, turn[0]};
    // A dither wider than four steps is a wandering search, not a settled one.
    dither_closed <= turns >= 3'd3 && code == turn[1] && turn[0] == turn[2] && (upper - lower) <= 8'(4 * unit);
  end

  assign settled = turning && dither_closed;

  // Fixed ratios
  // Each level code is round(S * n / d) from the sum S of a dither's two turn points, found by dividing
  // 2 n S + d by 2 d one bit a cycle, which costs far less than six constant multipliers.
  logic [2:0]  ratio_index;
  logic [3:0]  divide_step;
  logic [12:0] dividend, quotient;
  logic [5:0]  remainder;
  logic [6:0]  trial;
  logic [5:0]  divisor;
  logic [8:0]  ratio_sum;
  logic        times_five;
  logic [4:0]  half_divisor;

  always_comb begin
    case (ratio_index)
      3'd0: {ratio_sum, times_five, half_divisor} = {pu_sum[3], 1'b0, 5'd8};
      3'd1: {ratio_sum, times_five, half_divisor} = {pu_sum[2], 1'b0, 5'd6};
      3'd2: {ratio_sum, times_five, half_divisor} = {pu_sum[1], 1'b1, 5'd24};
      3'd3: {ratio_sum, times_five, half_divisor} = {pd_sum[1], 1'b0, 5'd8};
      3'd4: {ratio_sum, times_five, half_divisor} = {pd_sum[1], 1'b0, 5'd12};
      default: {ratio_sum, times_five, half_divisor} = {pd_sum[2], 1'b0, 5'd24};
    endcase
  end
  assign trial = {remainder, dividend[divide_step]};

  logic ratios_legal;
  always_comb begin
    ratios_legal = 1'b1;
    for (int k = 1; k < 4; k++) begin
      if (!in_window(level_pu[k], k) || !in_window(level_pd[3 - k], k)) ratios_legal = 1'b0;
    end
  end

  logic [5:0] touched;
  logic       touched_legal;
  assign touched = pair_sum[8:3];
  assign touched_legal = in_window(touched, 3 - int'(level)) && 7'(touched) + 7'(level_pu[level]) <= 7'd63;

  // Applied trim
  logic signed [6:0] applied;
  logic [5:0] tap_selected;
  assign tap_selected = tap_trim[ref_sel];
  assign applied = cal ? middle : {tap_selected[5], tap_selected};

  always_comb begin
    logic signed [6:0] value;
    value = trim_polarity ? -applied : applied;
    trim = sign_magnitude(value);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      cmp_sync <= '0;
      tap <= '0;
      low <= '0;
      high <= '0;
      vote_count <= '0;
      ones <= '0;
      job <= '0;
      ratio_index <= '0;
      divide_step <= '0;
      dividend <= '0;
      quotient <= '0;
      remainder <= '0;
      divisor <= '0;
      code <= '0;
      turns <= '0;
      last_up <= 1'b0;
      moving <= 1'b0;
      steps <= '0;
      timer <= '0;
      pu_a <= '0;
      pd_a <= '0;
      pu_b <= '0;
      pd_b <= '0;
      in_sel <= 1'b0;
      ref_sel <= '0;
      cal <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= ERROR_NONE;
      result_write <= 1'b0;
      turn <= '0;
      pu_sum <= '0;
      level_pu <= '0;
      level_pd <= '0;
      pd_sum <= '0;
      tap_trim <= '0;
    end else begin
      cmp_sync <= {cmp_sync[0], cmp};
      done <= 1'b0;
      result_write <= 1'b0;

      case (state)
        IDLE: if (start) begin
          busy <= 1'b1;
          error <= ERROR_NONE;
          tap <= '0;
          ref_sel <= '0;
          cal <= 1'b1;
          low <= -7'sd32;
          high <= 7'sd32;
          timer <= '0;
          state <= TRIM_WAIT;
        end

        // Comparator trim at each tap
        TRIM_WAIT: begin
          timer <= timer + 4'd1;
          if (timer == wait_cycles) begin
            vote_count <= '0;
            ones <= '0;
            state <= TRIM_VOTE;
          end
        end
        TRIM_VOTE: begin
          vote_count <= vote_count + 5'd1;
          ones <= ones + {4'd0, decision};
          if (vote_count == votes - 5'd1) state <= TRIM_NEXT;
        end
        TRIM_NEXT: begin
          timer <= '0;
          if ({1'b0, ones, 1'b0} > {2'b0, votes}) high <= middle;
          else low <= middle;
          state <= TRIM_WAIT;
          if (high - low == 7'sd2) begin
            logic signed [6:0] found;
            found = ({1'b0, ones, 1'b0} > {2'b0, votes}) ? middle : high;
            if (found >= 7'sd31 || found <= -7'sd31) begin
              error <= ERROR_ZQ_TRIM;
              state <= FAIL;
            end else begin
              tap_trim[tap] <= found[5:0];
              low <= -7'sd32;
              high <= 7'sd32;
              if (tap == 2'd2) begin
                cal <= 1'b0;
                job <= '0;
                state <= SEARCH_START;
              end else begin
                tap <= tap + 2'd1;
                ref_sel <= tap + 2'd1;
              end
            end
          end
        end

        // One search
        SEARCH_START: begin
          in_sel <= !pull_up_job && !touch_job;
          ref_sel <= level - 2'd1;
          turns <= '0;
          moving <= 1'b0;
          steps <= '0;
          timer <= '0;
          pu_a <= '0;
          pd_a <= '0;
          pu_b <= '0;
          pd_b <= '0;
          if (pull_up_job) begin
            code <= start_code;
            pu_a <= start_code;
          end else if (!touch_job) begin
            code <= start_code;
            pu_b <= 8'((pu_sum[level] + 9'd1) >> 1);
            pd_b <= start_code;
          end else begin
            code <= {level_pd[level], 2'b00};
            pu_a <= {level_pu[level], 2'b00};
            pd_a <= {level_pd[level], 2'b00};
          end
          state <= SEARCH_WAIT;
        end
        SEARCH_WAIT: begin
          timer <= timer + 4'd1;
          if (timer == wait_cycles) state <= SEARCH_DECIDE;
        end
        SEARCH_DECIDE: begin
          logic [7:0] next_code;
          turn <= next_turn;
          turns <= next_turns;
          last_up <= up;
          moving <= 1'b1;
          steps <= steps + 10'd1;
          timer <= '0;
          next_code = up ? code + unit : code - unit;
          state <= SEARCH_WAIT;
          if (settled) begin
            if (pair_low == 8'd0 || pair_high == top_code) begin
              error <= ERROR_ZQ_DITHER_RAIL;
              state <= FAIL;
            end else if (pull_up_job) begin
              // Keep the first code that reaches the level, not the dither's middle: level 1's resistance
              // moves about 6 % a PU1 code after the pull-down touch-up, and at ss it already sits high.
              pu_sum[level] <= {pair_high, 1'b0};
              job <= job + 3'd1;
              state <= SEARCH_START;
            end else if (!touch_job) begin
              pd_sum[level] <= pair_sum;
              job <= job + 3'd1;
              ratio_index <= '0;
              state <= (job == 3'd4) ? RATIOS : SEARCH_START;
            end else if (!touched_legal) begin
              error <= ERROR_ZQ_WINDOW;
              state <= FAIL;
            end else begin
              level_pd[level] <= touched;
              job <= job + 3'd1;
              state <= (job == 3'd6) ? FINISH : SEARCH_START;
            end
          end else if ((up && code == top_code) || (!up && code == 8'd0)) begin
            error <= ERROR_ZQ_RAIL;
            state <= FAIL;
          end else if (steps == 10'(SEARCH_LIMIT)) begin
            error <= ERROR_ZQ_COUNT;
            state <= FAIL;
          end else begin
            code <= next_code;
            if (touch_job) pd_a <= next_code;
            else if (pull_up_job) pu_a <= next_code;
            else pd_b <= next_code;
          end
        end

        RATIOS: begin
          dividend <= (times_five ? {1'b0, ratio_sum, 3'b000} + {3'b000, ratio_sum, 1'b0} : {3'b000, ratio_sum, 1'b0})
                      + {8'd0, half_divisor};
          divisor <= {half_divisor, 1'b0};
          remainder <= '0;
          quotient <= '0;
          divide_step <= 4'd12;
          state <= DIVIDE;
        end
        DIVIDE: begin
          logic [12:0] bits;
          bits = quotient;
          if (trial >= {1'b0, divisor}) begin
            remainder <= 6'(trial - {1'b0, divisor});
            bits[divide_step] = 1'b1;
          end else begin
            remainder <= trial[5:0];
          end
          quotient <= bits;
          divide_step <= divide_step - 4'd1;
          if (divide_step == 4'd0) begin
            logic [5:0] code_found;
            code_found = (bits > 13'd63) ? 6'd63 : bits[5:0];
            case (ratio_index)
              3'd0: level_pu[3] <= code_found;
              3'd1: level_pu[2] <= code_found;
              3'd2: level_pu[1] <= code_found;
              3'd3: level_pd[0] <= code_found;
              3'd4: level_pd[1] <= code_found;
              default: level_pd[2] <= code_found;
            endcase
            ratio_index <= ratio_index + 3'd1;
            state <= (ratio_index == 3'd5) ? RATIO_CHECK : RATIOS;
          end
        end
        RATIO_CHECK: begin
          if (ratios_legal) begin
            state <= SEARCH_START;
          end else begin
            error <= ERROR_ZQ_WINDOW;
            state <= FAIL;
          end
        end

        FINISH: begin
          result_write <= 1'b1;
          done <= 1'b1;
          busy <= 1'b0;
          pu_a <= '0;
          pd_a <= '0;
          state <= IDLE;
        end

        FAIL: begin
          done <= 1'b1;
          busy <= 1'b0;
          cal <= 1'b0;
          pu_a <= '0;
          pd_a <= '0;
          pu_b <= '0;
          pd_b <= '0;
          state <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

  // Status shows each tap's trim as the cells take it
  always_comb
    for (int t = 0; t < 3; t++) begin
      logic signed [6:0] kept;
      logic [5:0] code_kept;
      code_kept = tap_trim[t];
      kept = {code_kept[5], code_kept};
      trims[6 * t +: 6] = sign_magnitude(trim_polarity ? -kept : kept);
    end
  assign result_pu = level_pu;
  assign result_pd = level_pd;

endmodule
