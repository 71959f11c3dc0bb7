// Strobe scans of one pin, shared among the pins. The joint search moves the three
// thresholds through a few common offsets, each with the outer two spread in or out,
// and at each tries every eighth strobe code, until some code decodes every slicer
// without error. The fine
// scan then counts errors at all 64 codes, resynchronising the checker after each
// step because a step can slip the dividers, and picks the centre of the widest
// passing window. A window cut by an end of the range takes its missing edge from
// the window one UI (ui_codes) away. The strobe moves only through the pin's walk.
module strobe_scan
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start_joint,
  input  logic        start_fine,
  input  logic [6:0]  ui_codes,
  input  logic [11:0] settle_cycles,
  input  logic [17:0] refs_before,
  input  logic        strobe_settled,
  output logic        strobe_write,
  output logic [5:0]  strobe_value,
  output logic        refs_write,
  output logic [17:0] refs_value,
  output logic        meas_start,
  output logic        meas_resync,
  input  logic        meas_done,
  input  logic        meas_locked,
  input  logic [47:0] meas_counts,
  output logic        busy,
  output logic        done,
  output logic [3:0]  error
);

  localparam int MEASURE_LIMIT = 2048;
  localparam int WALK_SETTLE = 16;
  localparam int OFFSETS = 7;
  localparam int SPREADS = 3;

  // Common threshold offsets, nearest first
  function automatic logic signed [6:0] offset_of(input logic [2:0] index);
    case (index)
      3'd1: return 7'sd4;
      3'd2: return -7'sd4;
      3'd3: return 7'sd8;
      3'd4: return -7'sd8;
      3'd5: return 7'sd12;
      3'd6: return -7'sd12;
      default: return 7'sd0;
    endcase
  endfunction

  // The termination's spread scales the received levels (about 10 % at ff), which moves the outer
  // thresholds' eyes against the middle one, so the outer thresholds also move by a spread.
  function automatic logic signed [6:0] spread_of(input logic [1:0] index);
    case (index)
      2'd1: return -7'sd2;
      2'd2: return 7'sd2;
      default: return 7'sd0;
    endcase
  endfunction

  localparam logic [3:0] IDLE = 4'd0;
  localparam logic [3:0] SET_REFS = 4'd1;
  localparam logic [3:0] REFS_SETTLING = 4'd2;
  localparam logic [3:0] STEP = 4'd3;
  localparam logic [3:0] WALKING = 4'd4;
  localparam logic [3:0] MEASURING = 4'd5;
  localparam logic [3:0] JOINT_NEXT = 4'd6;
  localparam logic [3:0] FINE_PICK = 4'd7;
  localparam logic [3:0] FINE_MOVE = 4'd8;
  localparam logic [3:0] FINISH = 4'd9;
  localparam logic [3:0] JOINT_WAIT = 4'd10;
  localparam logic [3:0] PICK_EDGES = 4'd11;
  localparam logic [3:0] PICK_COMPARE = 4'd12;
  localparam logic [3:0] PICK_MOVE = 4'd13;
  logic [3:0] state;

  logic        joint;
  logic [17:0] base;
  logic [2:0]  offset_index;
  logic [1:0]  spread_index;
  logic        descending;
  logic [5:0]  code;
  logic [11:0] timer;
  logic [7:0]  coarse;
  logic        pass;
  logic [5:0]  chosen;

  assign pass = meas_locked && meas_counts == '0;

  // Thresholds at the current offset
  // The sum is registered, a cycle behind base and the indices, which is also the cycle by which refs_write
  // trails the state that asks for it.
  always_ff @(posedge clk) begin
    for (int k = 0; k < 3; k++) begin
      logic signed [7:0] moved;
      moved = $signed({2'b0, base[6 * k +: 6]}) + 8'(offset_of(offset_index))
              + 8'(spread_of(spread_index)) * 8'(k - 1);
      refs_value[6 * k +: 6] <= (moved < 0) ? 6'd0 : (moved > 8'sd63) ? 6'd63 : moved[5:0];
    end
  end

  // Coarse pick: middle of the longest run of passing coarse codes
  logic [2:0] coarse_pick;
  always_comb begin
    logic [3:0] length, best, first, best_first;
    length = 0;
    best = 0;
    first = 0;
    best_first = 0;
    coarse_pick = 0;
    for (int i = 0; i < 8; i++) begin
      if (coarse[i]) begin
        if (length == 0) first = 4'(i);
        length = length + 1;
        if (length > best) begin
          best = length;
          best_first = first;
        end
      end else begin
        length = 0;
      end
    end
    coarse_pick = 3'(best_first + ((best - 4'd1) >> 1));
  end

  logic [2:0] coarse_choice;
  logic       coarse_found;
  always_ff @(posedge clk) begin
    coarse_choice <= coarse_pick;
    coarse_found <= coarse != '0;
  end

  // Passing windows of the fine scan, at most four
  logic [5:0] run_start [4];
  logic [5:0] run_end [4];
  logic [2:0] runs;
  logic       in_run;

  // Window pick, one window every two cycles: its edges, then its width and centre against the best so far
  logic [1:0]        pick_index;
  logic signed [8:0] pick_left, pick_right;
  logic signed [8:0] best_width, best_middle;
  logic              best_in_range;

  logic [5:0] edge_start, edge_end, next_start, previous_end;
  assign edge_start = run_start[pick_index];
  assign edge_end = run_end[pick_index];
  assign next_start = run_start[pick_index + 2'd1];
  assign previous_end = run_end[pick_index - 2'd1];

  logic signed [8:0] window_width, window_middle;
  logic              window_in_range, window_better;
  assign window_width = pick_right - pick_left + 9'sd1;
  assign window_middle = (pick_left + pick_right) >>> 1;
  assign window_in_range = window_middle >= 0 && window_middle <= 9'sd63;
  // A centre inside the range beats a wider window whose centre would be clamped. Windows within two codes of
  // each other count as equal, and the earlier stays, because it samples less late.
  assign window_better = (window_in_range && !best_in_range)
                         || (window_in_range == best_in_range && window_width > best_width + 9'sd2);
  assign chosen = (best_middle < 0) ? 6'd0 : (best_middle > 9'sd63) ? 6'd63 : best_middle[5:0];

  always_ff @(posedge clk) begin
    case (state)
      FINE_PICK: begin
        pick_index <= '0;
        best_width <= '0;
        best_middle <= '0;
        best_in_range <= 1'b0;
      end
      PICK_EDGES: begin
        pick_left <= $signed({3'b0, edge_start});
        pick_right <= $signed({3'b0, edge_end});
        if (edge_start == 6'd0 && 3'(pick_index) + 3'd1 < runs)
          pick_left <= $signed({3'b0, next_start}) - $signed({2'b0, ui_codes});
        if (edge_end == 6'd63 && pick_index != 2'd0)
          pick_right <= $signed({3'b0, previous_end}) + $signed({2'b0, ui_codes});
      end
      PICK_COMPARE: begin
        if (window_better) begin
          best_width <= window_width;
          best_middle <= window_middle;
          best_in_range <= window_in_range;
        end
        pick_index <= pick_index + 2'd1;
      end
      default: ;
    endcase
  end

  // Search records
  // They are set at the start of each search and read only while it runs, so they need no reset.
  always_ff @(posedge clk) begin
    if (state == IDLE && start_joint) base <= refs_before;
    if (state == SET_REFS) coarse <= '0;
    if (state == MEASURING && meas_done) begin
      if (joint) begin
        coarse[code[5:3]] <= pass;
      end else if (pass && !in_run && runs < 3'd4) begin
        run_start[runs[1:0]] <= code;
        run_end[runs[1:0]] <= code;
      end else if (pass && in_run) begin
        run_end[runs[1:0] - 2'd1] <= code;
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      joint <= 1'b0;
      offset_index <= '0;
      spread_index <= '0;
      descending <= 1'b0;
      code <= '0;
      timer <= '0;
      runs <= '0;
      in_run <= 1'b0;
      strobe_write <= 1'b0;
      strobe_value <= '0;
      refs_write <= 1'b0;
      meas_start <= 1'b0;
      meas_resync <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= ERROR_NONE;
    end else begin
      strobe_write <= 1'b0;
      refs_write <= 1'b0;
      meas_start <= 1'b0;
      done <= 1'b0;

      case (state)
        IDLE: begin
          offset_index <= '0;
          spread_index <= '0;
          descending <= 1'b0;
          code <= '0;
          error <= ERROR_NONE;
          if (start_joint) begin
            busy <= 1'b1;
            joint <= 1'b1;
            state <= SET_REFS;
          end else if (start_fine) begin
            busy <= 1'b1;
            joint <= 1'b0;
            runs <= '0;
            in_run <= 1'b0;
            state <= STEP;
          end
        end

        // Joint search: thresholds at one offset, then the coarse codes
        SET_REFS: begin
          refs_write <= 1'b1;
          timer <= '0;
          state <= REFS_SETTLING;
        end
        REFS_SETTLING: begin
          timer <= timer + 12'd1;
          if (timer == settle_cycles) state <= STEP;
        end

        // Walk to the code, let it settle, then count with a fresh lock
        STEP: begin
          strobe_write <= 1'b1;
          strobe_value <= code;
          timer <= '0;
          state <= WALKING;
        end
        WALKING: begin
          timer <= timer + 12'd1;
          if (!strobe_settled) timer <= '0;
          if (timer == 12'(WALK_SETTLE)) begin
            meas_start <= 1'b1;
            meas_resync <= 1'b1;
            timer <= '0;
            state <= MEASURING;
          end
        end
        MEASURING: begin
          timer <= timer + 12'd1;
          if (meas_done) begin
            if (joint) begin
              if ((!descending && code == 6'd56) || (descending && code == 6'd0)) begin
                state <= JOINT_WAIT;
              end else begin
                code <= descending ? code - 6'd8 : code + 6'd8;
                state <= STEP;
              end
            end else begin
              if (pass && !in_run && runs < 3'd4) begin
                runs <= runs + 3'd1;
                in_run <= 1'b1;
              end else if (!pass) begin
                in_run <= 1'b0;
              end
              if (code == 6'd63) begin
                state <= FINE_PICK;
              end else begin
                code <= code + 6'd1;
                state <= STEP;
              end
            end
          end else if (timer == 12'(MEASURE_LIMIT - 1)) begin
            error <= ERROR_TIMEOUT;
            offset_index <= '0;
            spread_index <= '0;
            state <= FINISH;
          end
        end
        JOINT_WAIT: state <= JOINT_NEXT;
        JOINT_NEXT: begin
          if (coarse_found) begin
            strobe_write <= 1'b1;
            strobe_value <= {coarse_choice, 3'b000};
            timer <= '0;
            state <= FINE_MOVE;
          end else if (offset_index == 3'(OFFSETS - 1) && spread_index == 2'(SPREADS - 1)) begin
            // back to offset 0, which is where the thresholds were
            error <= ERROR_NO_EYE;
            offset_index <= '0;
            spread_index <= '0;
            state <= FINISH;
          end else begin
            // the next coarse pass walks back from where this one ended
            descending <= !descending;
            if (spread_index == 2'(SPREADS - 1)) begin
              spread_index <= '0;
              offset_index <= offset_index + 3'd1;
            end else begin
              spread_index <= spread_index + 2'd1;
            end
            state <= SET_REFS;
          end
        end

        // Fine scan result
        FINE_PICK: begin
          if (runs == '0) begin
            error <= ERROR_STROBE_WINDOW;
            state <= FINISH;
          end else begin
            state <= PICK_EDGES;
          end
        end
        PICK_EDGES: state <= PICK_COMPARE;
        PICK_COMPARE: state <= (3'(pick_index) + 3'd1 == runs) ? PICK_MOVE : PICK_EDGES;
        PICK_MOVE: begin
          strobe_write <= 1'b1;
          strobe_value <= chosen;
          timer <= '0;
          state <= FINE_MOVE;
        end
        // Stay until the walk has arrived
        FINE_MOVE: begin
          timer <= timer + 12'd1;
          if (strobe_settled && timer > 12'd2) state <= FINISH;
        end

        FINISH: begin
          if (joint && error != ERROR_NONE) refs_write <= 1'b1;
          meas_resync <= 1'b0;
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
