// Reset test of both dies' logic
`timescale 1ps/1ps
module reset_tb;

  localparam real CK4_HALF_PS    = 125.0;
  localparam real CK4R_OFFSET_PS = 37.0;
  localparam real ASSERT_PS      = 3001.0;
  localparam real RELEASE_PS     = 13001.0;
  localparam int  RUN_WORDS      = 400;
  localparam int  OUTPUT_BITS    = 137;

  logic ck4 = 0, ck4r = 0, rst_n = 1;

  // TX die
  logic        tx_word_clk;
  logic [15:0] tx_word;
  logic [3:0]  d;
  logic        ack_toggle, idle, tx_ready;
  logic [2:0]  rp;
  logic [15:0] payload_word = 16'h0000;

  // RX die
  logic        rx_word_clk;
  logic [15:0] raw, rx_word, payload_out, reg_rdata;
  logic [3:0]  slip, state, cause;
  logic        cal, req_toggle, payload_valid, done, error;
  logic [5:0]  trim_a, trim_b, delay;
  logic [4:0]  dc;
  logic [1:0]  req_pattern;
  logic [2:0]  req_rp;
  logic [4:0]  reg_addr = 5'd0;
  logic        reg_write = 0;
  logic [15:0] reg_wdata = 16'h0000;

  ser16to4 tx_gearbox (.ck4(ck4), .rst_n(rst_n), .word(tx_word), .word_clk(tx_word_clk), .d(d));

  tx_ctrl tx_control (
    .word_clk(tx_word_clk), .rst_n(rst_n), .req_pattern(req_pattern), .req_rp(req_rp), .req_toggle(req_toggle),
    .ack_toggle(ack_toggle), .word(tx_word), .idle(idle), .rp(rp), .payload_word(payload_word),
    .tx_ready(tx_ready));

  // The line and the sideband are looped back from die to die
  des4to16 rx_gearbox (.ck4r(ck4r), .rst_n(rst_n), .q(d), .slip(slip), .word_clk(rx_word_clk), .raw(raw),
                       .word(rx_word));

  rx_ctrl rx_control (
    .word_clk(rx_word_clk), .rst_n(rst_n), .raw(raw), .word(rx_word), .slip(slip), .cal(cal),
    .trim_a(trim_a), .trim_b(trim_b), .delay(delay), .dc(dc), .req_pattern(req_pattern), .req_rp(req_rp),
    .req_toggle(req_toggle), .ack_toggle(ack_toggle), .payload_word(payload_out), .payload_valid(payload_valid),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .state(state), .cause(cause), .done(done), .error(error));

  // Clocks of unrelated phase on the two dies
  initial forever #(CK4_HALF_PS) ck4 = ~ck4;
  initial begin
    #(CK4R_OFFSET_PS);
    forever #(CK4_HALF_PS) ck4r = ~ck4r;
  end

  // Toggle the inputs: payload words, register addresses and writes of the re-centring interval
  always @(posedge tx_word_clk) payload_word <= payload_word + 16'h3a5b;

  always @(negedge rx_word_clk) begin
    reg_addr  <= reg_addr + 5'd1;
    reg_write <= reg_addr == 5'd9;
    reg_wdata <= {reg_wdata[14:0], ~reg_wdata[15]};
  end

  // Every output port of the four blocks, in one vector
  logic [OUTPUT_BITS-1:0] outputs;
  assign outputs = {tx_word_clk, d,
                    ack_toggle, tx_word, idle, rp, tx_ready,
                    rx_word_clk, raw, rx_word,
                    slip, cal, trim_a, trim_b, delay, dc, req_pattern, req_rp, req_toggle, payload_out,
                    payload_valid, reg_rdata, state, cause, done, error};

  // Mark each bit that is unknown or floating at any clock edge after the reset's assertion,
  // 1 ps after the edge so that the edge's own updates have settled. The XOR reduction finds
  // any unknown bit and the loop names them: Icarus misreads $isunknown of a concatenation.
  bit     sampling = 0;
  bit     ever_unknown [0:OUTPUT_BITS-1];
  integer samples = 0;
  initial for (int index = 0; index < OUTPUT_BITS; index++) ever_unknown[index] = 0;

  always @(ck4 or ck4r or tx_word_clk or rx_word_clk) begin : sample
    bit after_assertion;
    after_assertion = sampling;
    #1;
    if (after_assertion) begin
      samples = samples + 1;
      if ((^outputs) === 1'bx)
        for (int index = 0; index < OUTPUT_BITS; index++)
          if (outputs[index] === 1'bx || outputs[index] === 1'bz)
            ever_unknown[index] = 1;
    end
  end

  // Name the ports behind the unknown bits
  task automatic report_port(input string name, input integer high, input integer low);
    integer count;
    count = 0;
    for (int index = low; index <= high; index++)
      count = count + ever_unknown[index];
    if (count != 0)
      $display("reset_tb: %0s has %0d bits unknown after the reset's assertion", name, count);
  endtask

  integer unknown;
  initial begin
    #(ASSERT_PS);
    rst_n = 0;
    sampling = 1;
    $display("reset_tb: reset asserted at %0.0f ps", $realtime);
    #(RELEASE_PS - ASSERT_PS);
    rst_n = 1;
    $display("reset_tb: reset released at %0.0f ps", $realtime);
    repeat (RUN_WORDS) @(posedge rx_word_clk);
    $display("reset_tb: %0d word clocks after the release: RX state %0d, cause %0d, TX rp %0d, %0d samples",
             RUN_WORDS, state, cause, rp, samples);

    report_port("ser16to4.word_clk", 136, 136);
    report_port("ser16to4.d", 135, 132);
    report_port("tx_ctrl.ack_toggle", 131, 131);
    report_port("tx_ctrl.word", 130, 115);
    report_port("tx_ctrl.idle", 114, 114);
    report_port("tx_ctrl.rp", 113, 111);
    report_port("tx_ctrl.tx_ready", 110, 110);
    report_port("des4to16.word_clk", 109, 109);
    report_port("des4to16.raw", 108, 93);
    report_port("des4to16.word", 92, 77);
    report_port("rx_ctrl.slip", 76, 73);
    report_port("rx_ctrl.cal", 72, 72);
    report_port("rx_ctrl.trim_a", 71, 66);
    report_port("rx_ctrl.trim_b", 65, 60);
    report_port("rx_ctrl.delay", 59, 54);
    report_port("rx_ctrl.dc", 53, 49);
    report_port("rx_ctrl.req_pattern", 48, 47);
    report_port("rx_ctrl.req_rp", 46, 44);
    report_port("rx_ctrl.req_toggle", 43, 43);
    report_port("rx_ctrl.payload_word", 42, 27);
    report_port("rx_ctrl.payload_valid", 26, 26);
    report_port("rx_ctrl.reg_rdata", 25, 10);
    report_port("rx_ctrl.state", 9, 6);
    report_port("rx_ctrl.cause", 5, 2);
    report_port("rx_ctrl.done", 1, 1);
    report_port("rx_ctrl.error", 0, 0);

    unknown = 0;
    for (int index = 0; index < OUTPUT_BITS; index++)
      unknown = unknown + ever_unknown[index];
    $display("reset_tb: %0d output bits of tx_ctrl, rx_ctrl, ser16to4 and des4to16 sampled", OUTPUT_BITS);
    $display("x_outputs = %0d", unknown);
    $finish;
  end

endmodule
