// Link constants shared by both dies

package link_pkg;

  // Sideband pattern codes
  localparam logic [1:0] PATTERN_IDLE    = 2'd0;
  localparam logic [1:0] PATTERN_PRBS7   = 2'd1;
  localparam logic [1:0] PATTERN_ALIGN   = 2'd2;
  localparam logic [1:0] PATTERN_PAYLOAD = 2'd3;

  // Alignment word with eight ones, runs of three bits at most, and at least
  // eight bits between it and each of its rotations
  localparam logic [15:0] ALIGN_WORD = 16'hED14;

  localparam logic [2:0]  RP_DEFAULT = 3'd4;

endpackage
