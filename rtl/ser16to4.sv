// 16:4 transmit gearbox

module ser16to4 (
  input  logic        ck4,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic        word_clk,
  output logic [3:0]  d
);

  logic        reset_n;
  logic [1:0]  count;
  logic        word_clk_n;
  logic        load;
  logic        hold;
  logic [11:0] rest;

  reset_sync ck4_reset (
    .clk        (ck4),
    .rst_n      (rst_n),
    .sync_rst_n (reset_n)
  );

  // Count quarter-rate cycles in a twisted ring (11, 10, 00, 01 for 2, 3, 0, 1), which
  // needs no adder. The count's last cycle is decoded a cycle ahead, true and inverted,
  // so that each multiplexer below is one AND-OR gate. The count resets to 2 so that
  // word_clk rises on entering reset, which also clocks tx_ctrl's reset synchroniser when
  // rst_n is held low from time zero without an edge.
  always_ff @(posedge ck4 or negedge reset_n) begin
    if (!reset_n) begin
      count      <= 2'b11;
      word_clk_n <= 1'b0;
      load       <= 1'b0;
      hold       <= 1'b1;
    end else begin
      count      <= {count[0], ~count[1]};
      word_clk_n <= ~count[0];
      load       <= count == 2'b11;
      hold       <= count != 2'b11;
    end
  end

  // Hold word_clk inverted in a register of its own, so that the flop's inverting output
  // drives the clock buffer with no gate between. The word clock's insertion delay over
  // the quarter-rate clock then holds one lightly loaded flop.
  assign word_clk = ~word_clk_n;

  // Take a word on the count's last cycle, two ck4 cycles after the word clock rises, and
  // launch its nibbles on the rising edge. The serialiser samples each at the next rising
  // edge, a whole cycle later, which a falling-edge launch would leave only half of.
  always_ff @(posedge ck4 or negedge reset_n) begin
    if (!reset_n) begin
      d    <= '0;
      rest <= '0;
    end else begin
      d    <= {4{load}} & word[3:0] | {4{hold}} & rest[3:0];
      rest <= {12{load}} & word[15:4] | {12{hold}} & {4'd0, rest[11:4]};
    end
  end

endmodule
