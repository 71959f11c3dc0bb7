// Testbench wrapper: clocks, pin 0 brought out for the lane model
`timescale 1ps / 1ps
module tb_top #(
  parameter int RX_SKEW_PS = 200
);
  // Word clock 750 MHz and serial clock 1.5 GHz, rising edges aligned
  logic clk = 1'b0;
  logic clk_ser = 1'b1;
  logic rx_clock = 1'b0;
  logic rx_running = 1'b1;
  always #668 clk = !clk;
  always #334 clk_ser = !clk_ser;
  always @(clk_ser) rx_clock <= #(RX_SKEW_PS) clk_ser && rx_running;

  logic               rst_n;
  logic               bus_write = 1'b0;
  logic               bus_read = 1'b0;
  logic [11:0]        bus_address = '0;
  logic [31:0]        bus_write_data = '0;
  logic [16*24-1:0]   rx_q = '0;
  logic               zq_cmp = 1'b0;

  logic [31:0]        bus_read_data;
  logic               bus_refused;
  logic [15:0]        train_status;
  logic [16*8-1:0]    tx_msb, tx_lsb;
  logic [16*16-1:0]   rx_bits;
  logic [16*24-1:0]   pu, pd;
  logic [16*18-1:0]   refs;
  logic [16*36-1:0]   trims;
  logic [16*6-1:0]    strobe;
  logic [15:0]        cal;
  logic [7:0]         zq_pu_a, zq_pd_a, zq_pu_b, zq_pd_b;
  logic               zq_in_sel, zq_cal;
  logic [1:0]         zq_ref_sel;
  logic [5:0]         zq_trim;

  dq_top dut (
    .clk, .rst_n, .clk_ser, .bus_write, .bus_read, .bus_address, .bus_write_data, .bus_read_data, .bus_refused,
    .train_status, .tx_data('0), .tx_msb, .tx_lsb, .rx_clk({15'd0, rx_clock}), .rx_q, .rx_bits, .pu, .pd, .refs,
    .trims, .strobe, .cal, .zq_pu_a, .zq_pd_a, .zq_pu_b, .zq_pd_b, .zq_in_sel, .zq_ref_sel, .zq_cal, .zq_trim,
    .zq_cmp
  );

  // Pin 0
  wire [7:0]  pin_msb = tx_msb[7:0];
  wire [7:0]  pin_lsb = tx_lsb[7:0];
  wire [23:0] pin_pu = pu[23:0];
  wire [23:0] pin_pd = pd[23:0];
  wire [17:0] pin_refs = refs[17:0];
  wire [35:0] pin_trims = trims[35:0];
  wire [5:0]  pin_strobe = strobe[5:0];
  wire        pin_cal = cal[0];
  wire        zq_busy = dut.zq.busy;
endmodule
