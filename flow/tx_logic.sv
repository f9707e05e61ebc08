// TX die logic for the flow

module tx_logic (
  input  logic        ck4,
  input  logic        rst_n,
  input  logic [1:0]  req_pattern,
  input  logic [2:0]  req_rp,
  input  logic        req_toggle,
  output logic        ack_toggle,
  output logic        idle,
  output logic [2:0]  rp,
  output logic [3:0]  d,
  input  logic [15:0] payload_word,
  output logic        tx_ready
);

  logic        word_clk_q;
  logic        word_clk;
  logic [15:0] word;

  ser16to4 gearbox (.ck4(ck4), .rst_n(rst_n), .word(word), .word_clk(word_clk_q), .d(d));

  // Drive the word clock through a kit buffer, so that the SDC can define the
  // divided clock on a gate after the counter and not on the register itself
  BUFx4f_ASAP7_75t_R word_clock_buffer (.A(word_clk_q), .Y(word_clk));

  tx_ctrl control (
    .word_clk(word_clk), .rst_n(rst_n),
    .req_pattern(req_pattern), .req_rp(req_rp), .req_toggle(req_toggle), .ack_toggle(ack_toggle),
    .word(word), .idle(idle), .rp(rp), .payload_word(payload_word), .tx_ready(tx_ready));

endmodule
