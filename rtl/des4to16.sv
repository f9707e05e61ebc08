// 4:16 receive gearbox

module des4to16 (
  input  logic        ck4r,
  input  logic        rst_n,
  input  logic [3:0]  q,
  input  logic [3:0]  slip,
  output logic        word_clk,
  output logic [15:0] raw,
  output logic [15:0] word
);

  logic        reset_n;
  logic [1:0]  count;
  logic        word_clk_n;
  logic        load_raw;
  logic        hold_raw;
  logic        load_prev;
  logic        hold_prev;
  logic [3:0]  nibble;
  logic [11:0] shift;
  logic [15:0] raw_prev;
  logic [31:0] history;

  reset_sync ck4r_reset (
    .clk        (ck4r),
    .rst_n      (rst_n),
    .sync_rst_n (reset_n)
  );

  // Put the demux outputs in time order, oldest in bit 0
  assign nibble = {q[1], q[3], q[0], q[2]};

  // Count quarter-rate cycles in a twisted ring, as in ser16to4, and decode the count's
  // third and last cycles a cycle ahead. Each enable is registered true and inverted, so
  // that every multiplexer below is one AND-OR gate with no inverter on its select. The
  // count resets to 2 so that word_clk rises on entering reset.
  always_ff @(posedge ck4r or negedge reset_n) begin
    if (!reset_n) begin
      count      <= 2'b11;
      word_clk_n <= 1'b0;
      load_prev  <= 1'b1;
      hold_prev  <= 1'b0;
      load_raw   <= 1'b0;
      hold_raw   <= 1'b1;
    end else begin
      count      <= {count[0], ~count[1]};
      word_clk_n <= ~count[0];
      load_prev  <= count == 2'b01;
      hold_prev  <= count != 2'b01;
      load_raw   <= count == 2'b11;
      hold_raw   <= count != 2'b11;
    end
  end

  // Hold word_clk inverted in a register of its own, so that the flop's inverting output
  // drives the clock buffer with no gate between. The word clock's insertion delay over
  // the quarter-rate clock then holds one lightly loaded flop.
  assign word_clk = ~word_clk_n;

  // Collect four nibbles and hand over the word on the count's last cycle. The word before
  // it is kept a cycle earlier, while raw still holds it, so that the two loads have
  // separate enables.
  always_ff @(posedge ck4r or negedge reset_n) begin
    if (!reset_n) begin
      shift    <= '0;
      raw      <= '0;
      raw_prev <= '0;
    end else begin
      shift    <= {nibble, shift[11:4]};
      raw      <= {16{load_raw}} & {nibble, shift} | {16{hold_raw}} & raw;
      raw_prev <= {16{load_prev}} & raw | {16{hold_prev}} & raw_prev;
    end
  end

  // Slip across the word boundary. The word clock takes the result, two ck4r cycles after
  // raw and three after raw_prev were loaded, with slip from its own domain.
  assign history = {raw, raw_prev};
  assign word    = history[5'(slip) +: 16];

endmodule
