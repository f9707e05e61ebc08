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
  logic [15:0] held;

  reset_sync ck4_reset (
    .clk        (ck4),
    .rst_n      (rst_n),
    .sync_rst_n (reset_n)
  );

  // Count quarter-rate cycles and take a word every fourth. The count resets to
  // 2 so that word_clk rises on entering reset, which also clocks tx_ctrl's
  // reset synchroniser when rst_n is held low from time zero without an edge.
  always_ff @(posedge ck4 or negedge reset_n) begin
    if (!reset_n) begin
      count <= 2'd2;
      held  <= '0;
    end else begin
      count <= count + 2'd1;
      if (count == 2'd3)
        held <= word;
    end
  end

  assign word_clk = count[1];

  // Launch nibbles on the falling edge, half a cycle before the serialiser samples them
  always_ff @(negedge ck4 or negedge reset_n) begin
    if (!reset_n)
      d <= '0;
    else
      d <= held[{count, 2'b00} +: 4];
  end

endmodule
