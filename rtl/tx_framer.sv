// TX payload framing

module tx_framer (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        halt,
  input  logic        finish,
  input  logic [15:0] payload_word,
  output logic [15:0] word,
  output logic        tx_ready,
  output logic        session,
  output logic        ending
);

  import link_pkg::*;

  localparam logic [1:0] PHASE_IDLE  = 2'd0;
  localparam logic [1:0] PHASE_LEAD  = 2'd1;
  localparam logic [1:0] PHASE_SOP   = 2'd2;
  localparam logic [1:0] PHASE_BLOCK = 2'd3;

  logic [1:0]  phase;
  logic [2:0]  lead;
  logic [7:0]  slot;
  logic        header;
  logic [15:0] keystream;

  // A session runs from SOP to END. A change of pattern waits for the next header slot,
  // where END goes out in place of CONTINUE, so every word already taken is sent and SOP
  // is never followed by anything but a header.
  assign session  = phase == PHASE_SOP || phase == PHASE_BLOCK;
  assign tx_ready = phase == PHASE_BLOCK && !header;
  assign ending   = phase == PHASE_BLOCK && header && finish;

  scrambler payload_scrambler (
    .clk       (clk),
    .rst_n     (rst_n),
    .restart   (phase == PHASE_SOP),
    .advance   (tx_ready),
    .keystream (keystream)
  );

  // Choose the word of the current slot
  always_comb begin
    case (phase)
      PHASE_SOP:   word = SOP_WORD;
      PHASE_BLOCK: word = !header ? payload_word ^ keystream : finish ? END_WORD : CONTINUE_WORD;
      default:     word = ALIGN_WORD;
    endcase
  end

  // Step through the lead, SOP and the blocks
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= PHASE_IDLE;
      lead   <= 3'd0;
      slot   <= 8'd0;
      header <= 1'b0;
    end else if (start) begin
      phase <= PHASE_LEAD;
      lead  <= 3'(LEAD_WORDS - 1);
    end else if (halt || ending) begin
      phase <= PHASE_IDLE;
    end else begin
      case (phase)
        PHASE_LEAD: begin
          if (lead == 3'd0)
            phase <= PHASE_SOP;
          lead <= lead - 3'd1;
        end
        PHASE_SOP: begin
          phase  <= PHASE_BLOCK;
          slot   <= 8'd0;
          header <= 1'b1;
        end
        PHASE_BLOCK: begin
          slot   <= slot + 8'd1;
          header <= &slot;
        end
        default: ;
      endcase
    end
  end

endmodule
