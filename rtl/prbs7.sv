// PRBS7 word source, x^7 + x^6 + 1

module prbs7 (
  input  logic        clk,
  input  logic        rst_n,
  output logic [15:0] bits
);

  logic [6:0]  history;
  logic [22:0] stream;

  // Extend the last seven bits by one word, oldest bit first
  always_comb begin
    stream = {16'b0, history};
    for (int i = 7; i < 23; i++)
      stream[i] = stream[i - 7] ^ stream[i - 6];
  end

  assign bits = stream[22:7];

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history <= '1;
    else
      history <= stream[22:16];
  end

endmodule
