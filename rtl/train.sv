// Training sequencer. After a short reset it runs ZQ once for all pins, trims the
// offsets of every enabled pin, and then for each enabled pin in turn runs the joint
// strobe and threshold search, the three threshold scans, the fine strobe scan and a
// PRBS check. Every stage has its own time-out, and the first error stops the
// sequence with the stage, the pin and the error in the status.
module train
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] pin_enable,
  input  logic [15:0] hold_trims,
  input  logic [15:0] hold_rx,
  input  logic [31:0] timeouts,
  input  logic [7:0]  check_repeats,
  output logic [3:0]  pin,
  output logic        tx_quiet,
  output logic        tx_training,
  output logic [15:0] status,

  output logic        zq_start,
  input  logic        zq_done,
  input  logic [3:0]  zq_error,
  output logic        offset_start,
  input  logic        offset_done,
  input  logic [3:0]  offset_error,
  output logic        joint_start,
  output logic        fine_start,
  input  logic        strobe_done,
  input  logic [3:0]  strobe_error,
  output logic        vref_start,
  output logic [1:0]  vref_threshold,
  input  logic        vref_done,
  input  logic [3:0]  vref_error,

  output logic        meas_start,
  output logic        meas_resync,
  input  logic        meas_done,
  input  logic        meas_locked,
  input  logic [47:0] meas_counts,
  output logic        check_write,
  output logic [12:0] check_value
);

  localparam int RESET_CYCLES = 64;

  logic [3:0]  stage;
  logic [3:0]  error;
  logic        busy, finished, waiting;
  logic [19:0] timer;
  logic [7:0]  limit;
  logic [7:0]  repeats;
  logic [11:0] errors;
  logic        all_locked;

  assign status = {2'b00, finished, busy, pin, error, stage};
  assign tx_quiet = busy && stage <= STAGE_OFFSET;
  assign tx_training = busy && stage >= STAGE_JOINT && stage <= STAGE_CHECK;

  always_comb begin
    case (stage)
      STAGE_ZQ: limit = timeouts[7:0];
      STAGE_OFFSET: limit = timeouts[15:8];
      STAGE_CHECK: limit = timeouts[31:24];
      default: limit = timeouts[23:16];
    endcase
  end

  // Next enabled pin at or after a pin, 16 when none
  function automatic logic [4:0] next_pin(input logic [15:0] enable, input logic [4:0] from);
    logic [4:0] found;
    found = 5'd16;
    for (int p = 15; p >= 0; p--)
      if (enable[p] && 5'(p) >= from) found = 5'(p);
    return found;
  endfunction

  logic [4:0] first_pin, following_pin;
  assign first_pin = next_pin(pin_enable, 5'd0);
  assign following_pin = next_pin(pin_enable, {1'b0, pin} + 5'd1);

  logic [11:0] measured;
  always_comb begin
    measured = errors;
    for (int s = 0; s < 6; s++) measured = measured + {4'd0, meas_counts[8 * s +: 8]};
    if (measured < errors) measured = 12'hfff;
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      stage <= STAGE_IDLE;
      error <= ERROR_NONE;
      busy <= 1'b0;
      finished <= 1'b0;
      waiting <= 1'b0;
      pin <= '0;
      timer <= '0;
      repeats <= '0;
      errors <= '0;
      all_locked <= 1'b0;
      zq_start <= 1'b0;
      offset_start <= 1'b0;
      joint_start <= 1'b0;
      fine_start <= 1'b0;
      vref_start <= 1'b0;
      vref_threshold <= '0;
      meas_start <= 1'b0;
      meas_resync <= 1'b0;
      check_write <= 1'b0;
      check_value <= '0;
    end else begin
      zq_start <= 1'b0;
      offset_start <= 1'b0;
      joint_start <= 1'b0;
      fine_start <= 1'b0;
      vref_start <= 1'b0;
      meas_start <= 1'b0;
      check_write <= 1'b0;
      timer <= timer + 20'd1;

      if (start && !busy) begin
        busy <= 1'b1;
        finished <= 1'b0;
        error <= ERROR_NONE;
        stage <= STAGE_RESET;
        waiting <= 1'b0;
        timer <= '0;
      end else if (busy && stage != STAGE_RESET && timer[19:12] == limit && timer[11:0] == '1) begin
        error <= ERROR_TIMEOUT;
        busy <= 1'b0;
      end else if (busy) begin
        case (stage)
          STAGE_RESET: if (timer == 20'(RESET_CYCLES)) begin
            stage <= STAGE_ZQ;
            timer <= '0;
            zq_start <= 1'b1;
          end

          STAGE_ZQ: if (zq_done) begin
            if (zq_error != ERROR_NONE) begin
              error <= zq_error;
              busy <= 1'b0;
            end else begin
              stage <= STAGE_OFFSET;
              timer <= '0;
              pin <= first_pin[3:0];
              waiting <= 1'b0;
              if (first_pin[4]) stage <= STAGE_DONE;
            end
          end

          STAGE_OFFSET: begin
            if (!waiting) begin
              waiting <= !hold_trims[pin];
              offset_start <= !hold_trims[pin];
              if (hold_trims[pin]) begin
                pin <= following_pin[3:0];
                if (following_pin[4]) begin
                  stage <= STAGE_JOINT;
                  pin <= first_pin[3:0];
                end
              end
            end else if (offset_done) begin
              waiting <= 1'b0;
              timer <= '0;
              if (offset_error != ERROR_NONE) begin
                error <= offset_error;
                busy <= 1'b0;
              end else if (following_pin[4]) begin
                stage <= STAGE_JOINT;
                pin <= first_pin[3:0];
              end else begin
                pin <= following_pin[3:0];
              end
            end
          end

          STAGE_JOINT: begin
            if (!waiting) begin
              timer <= '0;
              if (hold_rx[pin]) begin
                stage <= STAGE_CHECK;
                repeats <= '0;
                errors <= '0;
                all_locked <= 1'b1;
              end else begin
                waiting <= 1'b1;
                joint_start <= 1'b1;
              end
            end else if (strobe_done) begin
              waiting <= 1'b0;
              if (strobe_error != ERROR_NONE) begin
                error <= strobe_error;
                busy <= 1'b0;
              end else begin
                stage <= STAGE_VREF;
                vref_threshold <= '0;
              end
            end
          end

          STAGE_VREF: begin
            if (!waiting) begin
              timer <= '0;
              waiting <= 1'b1;
              vref_start <= 1'b1;
            end else if (vref_done) begin
              waiting <= 1'b0;
              if (vref_error != ERROR_NONE) begin
                error <= vref_error;
                busy <= 1'b0;
              end else if (vref_threshold == 2'd2) begin
                stage <= STAGE_STROBE;
              end else begin
                vref_threshold <= vref_threshold + 2'd1;
              end
            end
          end

          STAGE_STROBE: begin
            if (!waiting) begin
              timer <= '0;
              waiting <= 1'b1;
              fine_start <= 1'b1;
            end else if (strobe_done) begin
              waiting <= 1'b0;
              if (strobe_error != ERROR_NONE) begin
                error <= strobe_error;
                busy <= 1'b0;
              end else begin
                stage <= STAGE_CHECK;
                repeats <= '0;
                errors <= '0;
                all_locked <= 1'b1;
              end
            end
          end

          // PRBS check: a few measurements, the first with a fresh lock
          STAGE_CHECK: begin
            if (!waiting) begin
              if (repeats == '0) timer <= '0;
              waiting <= 1'b1;
              meas_start <= 1'b1;
              meas_resync <= repeats == '0;
            end else if (meas_done) begin
              waiting <= 1'b0;
              meas_resync <= 1'b0;
              repeats <= repeats + 8'd1;
              errors <= meas_locked ? measured : 12'hfff;
              all_locked <= all_locked && meas_locked;
              if (repeats + 8'd1 >= check_repeats) begin
                check_write <= 1'b1;
                check_value <= {all_locked && meas_locked, meas_locked ? measured : 12'hfff};
                timer <= '0;
                if (!(all_locked && meas_locked) || measured != '0) begin
                  error <= ERROR_CHECK;
                  busy <= 1'b0;
                end else if (following_pin[4]) begin
                  stage <= STAGE_DONE;
                end else begin
                  pin <= following_pin[3:0];
                  stage <= STAGE_JOINT;
                end
              end
            end
          end

          STAGE_DONE: begin
            busy <= 1'b0;
            finished <= 1'b1;
          end

          default: busy <= 1'b0;
        endcase
      end
    end
  end

endmodule
