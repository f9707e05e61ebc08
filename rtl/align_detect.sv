// Alignment word search over every slip

module align_detect #(parameter logic [15:0] PATTERN = 16'h0000) (
  input  logic [15:0] raw,
  input  logic [15:0] raw_prev,
  output logic [15:0] hit
);

  logic [31:0] history;

  assign history = {raw, raw_prev};

  always_comb begin
    for (int s = 0; s < 16; s++)
      hit[s] = history[s +: 16] == PATTERN;
  end

endmodule
