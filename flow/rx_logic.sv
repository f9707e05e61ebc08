// RX die logic for the flow

module rx_logic (
  input  logic        ck4r,
  input  logic        rst_n,
  input  logic [3:0]  q,
  output logic        cal,
  output logic [5:0]  trim_a,
  output logic [5:0]  trim_b,
  output logic [5:0]  delay,
  output logic [4:0]  dc,
  output logic [1:0]  req_pattern,
  output logic [2:0]  req_rp,
  output logic        req_toggle,
  input  logic        ack_toggle,
  output logic [15:0] payload_word,
  output logic        payload_valid,
  input  logic [4:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata,
  output logic [3:0]  state,
  output logic [3:0]  cause,
  output logic        done,
  output logic        error
);

  logic        word_clk_q;
  logic        word_clk;
  logic [3:0]  slip;
  logic [15:0] raw;
  logic [15:0] word;

  des4to16 gearbox (.ck4r(ck4r), .rst_n(rst_n), .q(q), .slip(slip), .word_clk(word_clk_q), .raw(raw), .word(word));

  // Drive the word clock through a kit buffer, as on the TX die
  BUFx4f_ASAP7_75t_R word_clock_buffer (.A(word_clk_q), .Y(word_clk));

  rx_ctrl control (
    .word_clk(word_clk), .rst_n(rst_n), .raw(raw), .word(word), .slip(slip), .cal(cal),
    .trim_a(trim_a), .trim_b(trim_b), .delay(delay), .dc(dc),
    .req_pattern(req_pattern), .req_rp(req_rp), .req_toggle(req_toggle), .ack_toggle(ack_toggle),
    .payload_word(payload_word), .payload_valid(payload_valid),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .state(state), .cause(cause), .done(done), .error(error));

endmodule
