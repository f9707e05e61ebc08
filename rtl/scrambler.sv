// Additive scrambler keystream, x^23 + x^18 + 1

module scrambler (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        restart,
  input  logic        advance,
  output logic [15:0] keystream
);

  logic [22:0] history;
  logic [38:0] stream;

  // Extend the register by one word, oldest bit first
  always_comb begin
    stream = {16'b0, history};
    for (int i = 23; i < 39; i++)
      stream[i] = stream[i - 23] ^ stream[i - 18];
  end

  assign keystream = stream[38:23];

  // Restart from all ones, or step one word
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      history <= '1;
    else if (restart)
      history <= '1;
    else if (advance)
      history <= stream[38:16];
  end

endmodule
