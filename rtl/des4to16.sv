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
  logic [3:0]  nibble;
  logic [11:0] shift;
  logic [31:0] history;

  reset_sync ck4r_reset (
    .clk        (ck4r),
    .rst_n      (rst_n),
    .sync_rst_n (reset_n)
  );

  // Put the demux outputs in time order, oldest in bit 0
  assign nibble  = {q[1], q[3], q[0], q[2]};
  assign history = {nibble, shift, raw};

  // Collect four nibbles, then hand over the word and its slipped copy. The
  // count resets to 2 so that word_clk rises on entering reset, as in ser16to4.
  always_ff @(posedge ck4r or negedge reset_n) begin
    if (!reset_n) begin
      count <= 2'd2;
      shift <= '0;
      raw   <= '0;
      word  <= '0;
    end else begin
      count <= count + 2'd1;
      shift <= {nibble, shift[11:4]};
      if (count == 2'd3) begin
        raw  <= {nibble, shift};
        word <= history[5'(slip) +: 16];
      end
    end
  end

  assign word_clk = count[1];

endmodule
