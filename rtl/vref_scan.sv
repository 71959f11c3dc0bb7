// Threshold scan of one threshold of one pin, shared among the pins. The checker is
// locked once at the current codes, then the threshold steps through the 33 ladder
// codes around its current one (up or down) with the checker running free, so the errors of that
// threshold's two slicers are counted against their expected thermometer bits. Each
// move waits five ladder time constants before counting, and the threshold ends at
// the centre of the widest window without errors.
module vref_scan
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [1:0]  threshold,
  input  logic        scan_down,
  input  logic [11:0] settle_cycles,
  input  logic [17:0] refs_before,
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
  localparam logic [5:0] SPAN = 6'd16;

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] LOCKING = 3'd1;
  localparam logic [2:0] LOCK_WAIT = 3'd6;
  localparam logic [2:0] APPLY = 3'd2;
  localparam logic [2:0] SETTLING = 3'd3;
  localparam logic [2:0] MEASURING = 3'd4;
  localparam logic [2:0] FINISH = 3'd5;
  logic [2:0] state;

  logic [17:0] work;
  logic [5:0]  code, low_end, high_end, current;
  logic [5:0]  first_code, last_code;
  logic [11:0] timer;
  logic        in_run;
  logic [5:0]  run_first;
  logic [6:0]  run_length, best_length;
  logic [6:0]  best_sum;
  logic        pass;
  logic [5:0]  original;

  assign pass = meas_locked && meas_counts[8 * threshold +: 8] == 8'd0
                && meas_counts[8 * (3 + int'(threshold)) +: 8] == 8'd0;
  assign original = work[6 * threshold +: 6];
  assign current = refs_before[6 * threshold +: 6];
  assign low_end = (current < SPAN) ? 6'd0 : current - SPAN;
  assign high_end = (current > 6'd63 - SPAN) ? 6'd63 : current + SPAN;

  // The ends are taken at the start, because the scan itself moves the current code.

  always_comb begin
    refs_value = work;
    refs_value[6 * threshold +: 6] = code;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      work <= '0;
      code <= '0;
      first_code <= '0;
      last_code <= '0;
      timer <= '0;
      in_run <= 1'b0;
      run_first <= '0;
      run_length <= '0;
      best_length <= '0;
      best_sum <= '0;
      refs_write <= 1'b0;
      meas_start <= 1'b0;
      meas_resync <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= ERROR_NONE;
    end else begin
      refs_write <= 1'b0;
      meas_start <= 1'b0;
      done <= 1'b0;

      case (state)
        IDLE: if (start) begin
          busy <= 1'b1;
          error <= ERROR_NONE;
          work <= refs_before;
          first_code <= scan_down ? high_end : low_end;
          last_code <= scan_down ? low_end : high_end;
          in_run <= 1'b0;
          run_length <= '0;
          best_length <= '0;
          best_sum <= '0;
          timer <= '0;
          state <= LOCK_WAIT;
        end
        // The last scan may have just moved a threshold.
        LOCK_WAIT: begin
          timer <= timer + 12'd1;
          if (timer == settle_cycles) begin
            timer <= '0;
            meas_start <= 1'b1;
            meas_resync <= 1'b1;
            state <= LOCKING;
          end
        end
        LOCKING: begin
          timer <= timer + 12'd1;
          if (meas_done) begin
            meas_resync <= 1'b0;
            code <= first_code;
            if (meas_locked) begin
              state <= APPLY;
            end else begin
              error <= ERROR_NO_LOCK;
              code <= original;
              state <= FINISH;
            end
          end else if (timer == 12'(MEASURE_LIMIT - 1)) begin
            error <= ERROR_TIMEOUT;
            code <= original;
            state <= FINISH;
          end
        end
        APPLY: begin
          refs_write <= 1'b1;
          timer <= '0;
          state <= SETTLING;
        end
        SETTLING: begin
          timer <= timer + 12'd1;
          if (timer == settle_cycles) begin
            meas_start <= 1'b1;
            timer <= '0;
            state <= MEASURING;
          end
        end
        MEASURING: begin
          timer <= timer + 12'd1;
          if (meas_done) begin
            logic last;
            logic [6:0] length;
            logic [5:0] first;
            last = code == last_code;
            length = pass ? (in_run ? run_length + 7'd1 : 7'd1) : 7'd0;
            first = (pass && !in_run) ? code : run_first;
            in_run <= pass;
            run_length <= length;
            run_first <= first;
            if (length > best_length) begin
              best_length <= length;
              best_sum <= {1'b0, first} + {1'b0, code};
            end
            if (last) begin
              logic [6:0] final_sum;
              final_sum = (length > best_length) ? {1'b0, first} + {1'b0, code} : best_sum;
              if (length == 7'd0 && best_length == 7'd0) begin
                error <= ERROR_VREF_WINDOW;
                code <= original;
              end else begin
                code <= 6'(final_sum >> 1);
              end
              state <= FINISH;
            end else begin
              code <= scan_down ? code - 6'd1 : code + 6'd1;
              state <= APPLY;
            end
          end else if (timer == 12'(MEASURE_LIMIT - 1)) begin
            error <= ERROR_TIMEOUT;
            code <= original;
            state <= FINISH;
          end
        end
        FINISH: begin
          refs_write <= 1'b1;
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
