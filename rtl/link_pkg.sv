// Link constants shared by both dies

package link_pkg;

  // Each die uses only some of these
  /* verilator lint_off UNUSEDPARAM */

  // Sideband pattern codes
  localparam logic [1:0] PATTERN_IDLE    = 2'd0;
  localparam logic [1:0] PATTERN_PRBS7   = 2'd1;
  localparam logic [1:0] PATTERN_ALIGN   = 2'd2;
  localparam logic [1:0] PATTERN_PAYLOAD = 2'd3;

  // Alignment word with eight ones, runs of three bits at most, and at least
  // eight bits between it and each of its rotations
  localparam logic [15:0] ALIGN_WORD = 16'hED14;

  // Payload framing words. SOP lies 14 bits from the alignment word and at least 6
  // from each of its rotations. The two headers are complements with eight ones each,
  // and every rotation of either lies 6 to 10 bits from the alignment word and SOP.
  localparam logic [15:0] SOP_WORD      = 16'h92E3;
  localparam logic [15:0] CONTINUE_WORD = 16'h66E4;
  localparam logic [15:0] END_WORD      = 16'h991B;

  // Words in a payload block, the header included
  localparam int BLOCK_WORDS = 256;

  // Alignment words ahead of SOP
  localparam int LEAD_WORDS = 8;

  localparam logic [2:0]  RP_DEFAULT = 3'd4;

  /* verilator lint_on UNUSEDPARAM */

  // Count ones in a tree of adders, so that the sum takes a few adder delays and not sixteen
  function automatic logic [4:0] count_ones(input logic [15:0] bits);
    logic [1:0] pairs [8];
    logic [2:0] quads [4];
    logic [3:0] halves [2];
    for (int i = 0; i < 8; i++)
      pairs[i] = {1'b0, bits[2 * i]} + {1'b0, bits[2 * i + 1]};
    for (int i = 0; i < 4; i++)
      quads[i] = {1'b0, pairs[2 * i]} + {1'b0, pairs[2 * i + 1]};
    for (int i = 0; i < 2; i++)
      halves[i] = {1'b0, quads[2 * i]} + {1'b0, quads[2 * i + 1]};
    return {1'b0, halves[0]} + {1'b0, halves[1]};
  endfunction

endpackage
