// Offset trim of one pin's six slicers, shared among the pins. With the slicers'
// inputs tied to their own references, the six signed trims are bisected together,
// and each step keeps the half in which the majority of a slicer's decisions turns
// from zeros to ones. A trim pinned at an end of its range, or a measurement that
// never returns, ends with an error, and the trims stay where the search left them.
module offset_cal
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        trim_polarity,
  input  logic [7:0]  meas_cycles,
  output logic        cal,
  output logic        trims_write,
  output logic [35:0] trims_value,
  output logic        meas_start,
  input  logic        meas_done,
  input  logic [47:0] meas_counts,
  output logic        busy,
  output logic        done,
  output logic [3:0]  error
);

  localparam int SETTLE = 8;
  localparam int MEASURE_LIMIT = 2048;

  localparam logic [2:0] IDLE = 3'd0;
  localparam logic [2:0] APPLY = 3'd1;
  localparam logic [2:0] SETTLING = 3'd2;
  localparam logic [2:0] MEASURING = 3'd3;
  localparam logic [2:0] FINISH = 3'd4;
  logic [2:0] state;

  logic signed [6:0] low [6];
  logic signed [6:0] high [6];
  logic signed [6:0] middle [6];
  logic [11:0] timer;
  logic [8:0]  half;
  logic        last_step;

  assign half = {meas_cycles, 1'b0};
  assign last_step = (high[0] - low[0]) == 7'sd2;

  always_comb begin
    for (int s = 0; s < 6; s++) begin
      logic signed [6:0] value;
      middle[s] = (low[s] + high[s]) >>> 1;
      value = trim_polarity ? -middle[s] : middle[s];
      trims_value[6 * s +: 6] = sign_magnitude(value);
    end
  end

  logic [5:0] majority;
  always_comb
    for (int s = 0; s < 6; s++) majority[s] = {1'b0, meas_counts[8 * s +: 8]} > half;

  // Brackets
  // They are set at every start and read only while the engine runs, so they need no reset.
  always_ff @(posedge clk) begin
    if (state == IDLE && start) begin
      for (int s = 0; s < 6; s++) begin
        low[s] <= -7'sd32;
        high[s] <= 7'sd32;
      end
    end else if (state == MEASURING && meas_done) begin
      for (int s = 0; s < 6; s++) begin
        logic signed [6:0] found;
        if (majority[s]) high[s] <= middle[s];
        else low[s] <= middle[s];
        found = majority[s] ? middle[s] : high[s];
        if (last_step) begin
          low[s] <= found - 7'sd1;
          high[s] <= found + 7'sd1;
        end
      end
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state <= IDLE;
      cal <= 1'b0;
      trims_write <= 1'b0;
      meas_start <= 1'b0;
      busy <= 1'b0;
      done <= 1'b0;
      error <= ERROR_NONE;
      timer <= '0;
    end else begin
      trims_write <= 1'b0;
      meas_start <= 1'b0;
      done <= 1'b0;

      case (state)
        IDLE: if (start) begin
          busy <= 1'b1;
          cal <= 1'b1;
          error <= ERROR_NONE;
          state <= APPLY;
        end
        APPLY: begin
          trims_write <= 1'b1;
          timer <= '0;
          state <= SETTLING;
        end
        SETTLING: begin
          timer <= timer + 12'd1;
          if (timer == 12'(SETTLE)) begin
            meas_start <= 1'b1;
            timer <= '0;
            state <= MEASURING;
          end
        end
        MEASURING: begin
          timer <= timer + 12'd1;
          if (meas_done) begin
            logic range_error;
            range_error = 1'b0;
            for (int s = 0; s < 6; s++) begin
              logic signed [6:0] found;
              found = majority[s] ? middle[s] : high[s];
              if (last_step && (found >= 7'sd31 || found <= -7'sd31)) range_error = 1'b1;
            end
            if (range_error) begin
              error <= ERROR_OFFSET_RANGE;
              state <= FINISH;
            end else begin
              state <= last_step ? FINISH : APPLY;
            end
          end else if (timer == 12'(MEASURE_LIMIT - 1)) begin
            error <= ERROR_TIMEOUT;
            state <= FINISH;
          end
        end
        FINISH: begin
          // The final trims are the middles of the last brackets.
          trims_write <= 1'b1;
          cal <= 1'b0;
          busy <= 1'b0;
          done <= 1'b1;
          state <= IDLE;
        end
        default: state <= IDLE;
      endcase
    end
  end

endmodule
