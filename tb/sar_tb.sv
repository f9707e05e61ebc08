// Calibration search of rx_ctrl against a table of decisions
`timescale 1ps/1ps

module sar_tb;

  logic        word_clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [15:0] raw;
  logic [3:0]  slip;
  logic        cal;
  logic [5:0]  trim_a, trim_b, delay;
  logic [1:0]  req_pattern;
  logic [2:0]  req_rp;
  logic        req_toggle;
  logic        ack_toggle = 1'b0;
  logic [15:0] payload_word;
  logic        payload_valid;
  logic [15:0] reg_rdata;
  logic [3:0]  state, cause;
  logic        done, error;
  logic [2:0]  ack_delay = 3'd0;

  // Decisions under cal: bit c of each table is the slicer's output at trim code c
  logic [63:0] table_a, table_b;
  string       path;
  integer      file, count, cycles;

  // Register 15 holds the codes that calibration found
  rx_ctrl dut (
    .word_clk(word_clk), .rst_n(rst_n), .raw(raw), .word(16'd0), .slip(slip), .cal(cal),
    .trim_a(trim_a), .trim_b(trim_b), .delay(delay), .dc(), .req_pattern(req_pattern), .req_rp(req_rp),
    .req_toggle(req_toggle), .ack_toggle(ack_toggle), .payload_word(payload_word),
    .payload_valid(payload_valid), .reg_addr(5'd15), .reg_write(1'b0), .reg_wdata(16'd0),
    .reg_rdata(reg_rdata), .state(state), .cause(cause), .done(done), .error(error));

  // Slicer A on the odd raw bits, B on the even
  always_comb
    for (int i = 0; i < 8; i++) begin
      raw[2 * i + 1] = table_a[trim_a];
      raw[2 * i]     = table_b[trim_b];
    end

  // Acknowledge each request a few word clocks later, as the TX does
  always @(posedge word_clk) begin
    ack_delay <= (ack_toggle != req_toggle) ? ack_delay + 3'd1 : 3'd0;
    if (ack_delay == 3'd3)
      ack_toggle <= req_toggle;
  end

  always #500 word_clk = ~word_clk;

  initial begin
    if (!$value$plusargs("table=%s", path)) begin
      $display("sar_tb: no +table=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("sar_tb: cannot open %s", path);
      $finish;
    end
    count = $fscanf(file, "%h %h", table_a, table_b);
    $fclose(file);
    if (count != 2) begin
      $display("sar_tb: cannot read two tables from %s", path);
      $finish;
    end

    // Run from reset until calibration ends
    repeat (4) @(posedge word_clk);
    rst_n = 1'b1;
    cycles = 0;
    wait (state == 4'd2);
    while (state == 4'd2 && cycles < 2000) begin
      @(posedge word_clk);
      cycles++;
    end
    #1;
    if (state == 4'd2)
      $display("sar_tb: calibration did not end within %0d word clocks", cycles);
    else
      $display("sar_tb: codes %0d %0d state %0d cause %0d", reg_rdata[5:0], reg_rdata[13:8], state, cause);
    $finish;
  end

endmodule
