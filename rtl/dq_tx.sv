// Transmit path of one pin. The serial side picks each half of the word clock's
// 32 bits (data port, shared PRBS word or a static level) and sends it as eight
// symbols a 1.5 GHz cycle, symbol i being MSB word[2i] and LSB word[2i+1]. The
// serial clock is the word clock times two and edge aligned, and every input is a
// word clock register that holds for the whole word. The mode is registered here,
// next to the pin's multiplexers, so a change of mode reaches the pin a word later.
module dq_tx
  import dq_pkg::*;
(
  input  logic        clk,
  input  logic        rst_n,
  input  logic        clk_ser,
  input  logic [1:0]  mode,
  input  logic [1:0]  level,
  input  logic [31:0] data,
  input  logic [31:0] prbs,
  output logic [7:0]  tx_msb,
  output logic [7:0]  tx_lsb
);

  logic [1:0] pin_mode;
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) pin_mode <= TX_IDLE;
    else pin_mode <= mode;
  end

  logic [31:0] word;
  always_comb begin
    case (pin_mode)
      TX_DATA: word = data;
      TX_PRBS: word = prbs;
      TX_LEVEL: word = {16{level[0], level[1]}};
      default: word = '0;
    endcase
  end

  // A flag that differs from its last sample marks the first serial cycle of a word.
  logic word_flag, flag_seen;
  logic [15:0] half;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) word_flag <= 1'b0;
    else word_flag <= !word_flag;
  end

  // Serial reset, released on the serial clock
  // Only the flag takes it. The half word is loaded on every serial edge and is zero from the first edge on,
  // because the mode resets to idle, and the driver codes hold the pad at high impedance meanwhile.
  logic [1:0] ser_reset;
  logic ser_rst_n;
  always_ff @(posedge clk_ser or negedge rst_n) begin
    if (!rst_n) ser_reset <= '0;
    else ser_reset <= {ser_reset[0], 1'b1};
  end
  assign ser_rst_n = ser_reset[1];

  always_ff @(posedge clk_ser or negedge ser_rst_n) begin
    if (!ser_rst_n) flag_seen <= 1'b0;
    else flag_seen <= word_flag;
  end

  always_ff @(posedge clk_ser) half <= (word_flag != flag_seen) ? word[15:0] : word[31:16];

  always_comb begin
    for (int i = 0; i < 8; i++) begin
      tx_msb[i] = half[2 * i];
      tx_lsb[i] = half[2 * i + 1];
    end
  end

endmodule
