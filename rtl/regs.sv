// Control and status registers of the 16 pins behind a simple register bus.
// Driver codes reset to high impedance and are written only while the transmitter
// idles, with PU0 = PD3 = 0 and PU + PD <= 63 at every level; any other write is
// refused and flagged. Each pin walks its strobe code one adjacent code at a time
// toward its target, whoever wrote it, and sends it Gray coded.
module regs
  import dq_pkg::*;
(
  input  logic              clk,
  input  logic              rst_n,

  // Register bus
  input  logic              bus_write,
  input  logic              bus_read,
  input  logic [11:0]       bus_address,
  input  logic [31:0]       bus_write_data,
  output logic [31:0]       bus_read_data,
  output logic              bus_refused,

  // Control
  output logic              train_start,
  output logic [1:0]        tx_mode,
  output logic [1:0]        prbs_select,
  output logic [1:0]        tx_level,
  output logic              trim_polarity,
  output logic              vref_down,
  output logic [15:0]       pin_enable,
  output logic [15:0]       hold_trims,
  output logic [15:0]       hold_rx,
  output logic [7:0]        zq_start_code,
  output logic [3:0]        zq_wait,
  output logic [4:0]        zq_votes,
  output logic [7:0]        meas_cycles,
  output logic [7:0]        lock_cycles,
  output logic [7:0]        check_repeats,
  output logic [6:0]        ui_codes,
  output logic [11:0]       vref_settle,
  output logic [31:0]       timeouts,
  input  logic              tx_idle,

  // Status
  input  logic [15:0]       train_status,
  input  logic [17:0]       zq_trims,
  input  logic [3:0]        zq_error,

  // Writes from the training engines
  input  logic              zq_write,
  input  logic [23:0]       zq_pu,
  input  logic [23:0]       zq_pd,
  input  logic              trims_write,
  input  logic [3:0]        trims_pin,
  input  logic [35:0]       trims_value,
  input  logic              refs_write,
  input  logic [3:0]        refs_pin,
  input  logic [17:0]       refs_value,
  input  logic              strobe_write,
  input  logic [3:0]        strobe_pin,
  input  logic [5:0]        strobe_value,
  input  logic              check_write,
  input  logic [3:0]        check_pin,
  input  logic [12:0]       check_value,

  // Per-pin codes
  output logic [16*24-1:0]  pu,
  output logic [16*24-1:0]  pd,
  output logic [16*18-1:0]  refs,
  output logic [16*36-1:0]  trims,
  output logic [16*6-1:0]   strobe_gray,
  output logic [15:0]       strobe_settled
);

  localparam logic [17:0] REFS_RESET = {6'd49, 6'd29, 6'd10};
  localparam int WALK_INTERVAL = 8;

  // Global registers
  logic [8:1]  control;
  logic        code_refused;

  assign tx_mode = control[2:1];
  assign prbs_select = control[4:3];
  assign tx_level = control[6:5];
  assign trim_polarity = control[7];
  assign vref_down = control[8];

  logic [16:0] zq_config;
  logic [30:0] measure;
  assign zq_start_code = zq_config[7:0];
  assign zq_wait = zq_config[11:8];
  assign zq_votes = zq_config[16:12];
  assign meas_cycles = measure[7:0];
  assign lock_cycles = measure[15:8];
  assign check_repeats = measure[23:16];
  assign ui_codes = measure[30:24];

  // Decode
  logic        pin_space;
  logic [3:0]  pin;
  logic [3:0]  offset;
  assign pin_space = bus_address[11:8] == 4'h1;
  assign pin = bus_address[7:4];
  assign offset = bus_address[3:0];

  // A driver write is legal only while the transmitter idles.
  logic [5:0] write_pu, write_pd;
  logic       driver_access, driver_legal;
  assign write_pu = bus_write_data[5:0];
  assign write_pd = bus_write_data[13:8];
  assign driver_access = bus_write && pin_space && offset < 4'd4;
  assign driver_legal = tx_idle && (7'(write_pu) + 7'(write_pd) <= 7'd63)
                        && !(offset == 4'd0 && write_pu != 0) && !(offset == 4'd3 && write_pd != 0);

  logic zq_legal;
  always_comb begin
    zq_legal = tx_idle && zq_pu[5:0] == 0 && zq_pd[23:18] == 0;
    for (int k = 0; k < 4; k++)
      if (7'(zq_pu[6 * k +: 6]) + 7'(zq_pd[6 * k +: 6]) > 7'd63) zq_legal = 1'b0;
  end

  // Per-pin registers
  logic [5:0]  pu_code [16][4];
  logic [5:0]  pd_code [16][4];
  logic [5:0]  ref_code [16][3];
  logic [5:0]  trim_code [16][6];
  logic [5:0]  strobe_target [16];
  logic [5:0]  strobe_current [16];
  logic [12:0] check_last;
  logic [15:0] check_passed;
  logic [$clog2(WALK_INTERVAL)-1:0] walk_timer;

  // Everything a pin shows on the bus, selected by a single index
  logic [115:0] bundle [16];
  logic [115:0] selected;
  assign selected = bundle[pin];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      control <= '0;
      code_refused <= 1'b0;
      bus_refused <= 1'b0;
      train_start <= 1'b0;
      pin_enable <= 16'hffff;
      hold_trims <= '0;
      hold_rx <= '0;
      zq_config <= {5'd15, 4'd4, 8'd128};
      measure <= {7'd34, 8'd4, 8'd24, 8'd32};
      vref_settle <= 12'd96;
      timeouts <= 32'hffff_ffff;
    end else begin
      train_start <= 1'b0;
      bus_refused <= 1'b0;
      if (bus_write && bus_address[11:8] == 4'h0) begin
        case (bus_address[3:0])
          4'h0: begin
            control <= bus_write_data[8:1];
            train_start <= bus_write_data[0];
          end
          4'h2: pin_enable <= bus_write_data[15:0];
          4'h3: {hold_rx, hold_trims} <= bus_write_data;
          4'h4: zq_config <= bus_write_data[16:0];
          4'h6: measure <= bus_write_data[30:0];
          4'h7: vref_settle <= bus_write_data[11:0];
          4'h8: timeouts <= bus_write_data;
          4'h9: if (bus_write_data[0]) code_refused <= 1'b0;
          default: ;
        endcase
      end
      if ((driver_access && !driver_legal) || (zq_write && !zq_legal)) code_refused <= 1'b1;
      if (driver_access && !driver_legal) bus_refused <= 1'b1;
    end
  end

  // Synchronous reset of the codes other than the driver codes, released two word cycles after rst_n
  logic [1:0] reset_sync;
  logic       codes_rst_n;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= '0;
    else reset_sync <= {reset_sync[0], 1'b1};
  end
  assign codes_rst_n = reset_sync[1];

  // Codes, with bus writes first and engine writes over them
  for (genvar p = 0; p < 16; p++) begin : pins
    logic bus_pin;
    assign bus_pin = bus_write && pin_space && pin == 4'(p);

    always_ff @(posedge clk or negedge rst_n) begin
      if (!rst_n) begin
        for (int level = 0; level < 4; level++) begin
          pu_code[p][level] <= '0;
          pd_code[p][level] <= '0;
        end
      end else begin
        for (int level = 0; level < 4; level++) begin
          if (bus_pin && driver_legal && offset == 4'(level)) begin
            pu_code[p][level] <= write_pu;
            pd_code[p][level] <= write_pd;
          end
          if (zq_write && zq_legal) begin
            pu_code[p][level] <= zq_pu[6 * level +: 6];
            pd_code[p][level] <= zq_pd[6 * level +: 6];
          end
        end
      end
    end

    // The other codes take the reset on the word clock. Only the driver codes must be at high impedance
    // before the first clock edge, and a synchronous reset saves each flip-flop its tie cell and inverter.
    always_ff @(posedge clk) begin
      if (!codes_rst_n) begin
        for (int k = 0; k < 3; k++) ref_code[p][k] <= REFS_RESET[6 * k +: 6];
        for (int s = 0; s < 6; s++) trim_code[p][s] <= '0;
        strobe_target[p] <= '0;
        strobe_current[p] <= '0;
        strobe_gray[6 * p +: 6] <= '0;
        check_passed[p] <= 1'b0;
      end else begin
        for (int k = 0; k < 3; k++) begin
          if (bus_pin && offset == 4'h4) ref_code[p][k] <= bus_write_data[8 * k +: 6];
          if (refs_write && refs_pin == 4'(p)) ref_code[p][k] <= refs_value[6 * k +: 6];
        end
        for (int s = 0; s < 6; s++) begin
          if (bus_pin && offset == ((s < 3) ? 4'h5 : 4'h6)) trim_code[p][s] <= bus_write_data[8 * (s % 3) +: 6];
          if (trims_write && trims_pin == 4'(p)) trim_code[p][s] <= trims_value[6 * s +: 6];
        end
        if (bus_pin && offset == 4'h7) strobe_target[p] <= bus_write_data[5:0];
        if (strobe_write && strobe_pin == 4'(p)) strobe_target[p] <= strobe_value;
        if (check_write && check_pin == 4'(p)) check_passed[p] <= check_value == 13'h1000;

        // Strobe walk
        if (walk_timer == '1) begin
          if (strobe_current[p] < strobe_target[p]) strobe_current[p] <= strobe_current[p] + 6'd1;
          else if (strobe_current[p] > strobe_target[p]) strobe_current[p] <= strobe_current[p] - 6'd1;
        end
        strobe_gray[6 * p +: 6] <= gray6(strobe_current[p]);
      end
    end

    assign strobe_settled[p] = strobe_current[p] == strobe_target[p];
    assign bundle[p] = {check_passed[p], strobe_settled[p], strobe_current[p], strobe_target[p], trims[36 * p +: 36],
                        refs[18 * p +: 18], pd[24 * p +: 24], pu[24 * p +: 24]};
    for (genvar level = 0; level < 4; level++) begin : levels
      assign pu[24 * p + 6 * level +: 6] = pu_code[p][level];
      assign pd[24 * p + 6 * level +: 6] = pd_code[p][level];
    end
    for (genvar k = 0; k < 3; k++) begin : thresholds
      assign refs[18 * p + 6 * k +: 6] = ref_code[p][k];
    end
    for (genvar s = 0; s < 6; s++) begin : slicers
      assign trims[36 * p + 6 * s +: 6] = trim_code[p][s];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      walk_timer <= '0;
      check_last <= '0;
    end else begin
      walk_timer <= walk_timer + 1'b1;
      if (check_write) check_last <= check_value;
    end
  end

  // Bus reads
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      bus_read_data <= '0;
    end else if (bus_read) begin
      bus_read_data <= '0;
      if (pin_space) begin
        case (offset)
          4'h0, 4'h1, 4'h2, 4'h3:
            bus_read_data <= {18'd0, selected[24 + 6 * offset[1:0] +: 6], 2'd0, selected[6 * offset[1:0] +: 6]};
          4'h4: bus_read_data <= {10'd0, selected[60 +: 6], 2'd0, selected[54 +: 6], 2'd0, selected[48 +: 6]};
          4'h5: bus_read_data <= {10'd0, selected[78 +: 6], 2'd0, selected[72 +: 6], 2'd0, selected[66 +: 6]};
          4'h6: bus_read_data <= {10'd0, selected[96 +: 6], 2'd0, selected[90 +: 6], 2'd0, selected[84 +: 6]};
          4'h7: bus_read_data <= {15'd0, selected[114], 2'd0, selected[108 +: 6], 2'd0, selected[102 +: 6]};
          4'h8: bus_read_data <= {18'd0, selected[115], check_last};
          default: ;
        endcase
      end else if (bus_address[11:8] == 4'h0) begin
        case (bus_address[3:0])
          4'h0: bus_read_data <= {23'd0, control[8:1], 1'b0};
          4'h1: bus_read_data <= {15'd0, code_refused, train_status};
          4'h2: bus_read_data <= {16'd0, pin_enable};
          4'h3: bus_read_data <= {hold_rx, hold_trims};
          4'h4: bus_read_data <= {15'd0, zq_config};
          4'h5: bus_read_data <= {4'd0, zq_error, 2'd0, zq_trims[17:12], 2'd0, zq_trims[11:6], 2'd0, zq_trims[5:0]};
          4'h6: bus_read_data <= {1'b0, measure};
          4'h7: bus_read_data <= {20'd0, vref_settle};
          4'h8: bus_read_data <= timeouts;
          default: ;
        endcase
      end
    end
  end

endmodule
