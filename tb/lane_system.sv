// Both dies' logic around the lane model
`timescale 1ps/1fs
module lane_system (
  input  logic        tck,
  input  logic        rstb_tx,
  input  logic        rstb_rx,
  input  logic        rst_n_tx,
  input  logic        rst_n_rx,
  input  real         data_delay_ps,
  input  real         drift_ps,
  input  logic        sync_random,
  input  logic        ack_cut,
  input  logic [15:0] payload_in,
  output logic        tx_ready,
  output logic [15:0] payload_out,
  output logic        payload_valid,
  input  logic [4:0]  reg_addr,
  input  logic        reg_write,
  input  logic [15:0] reg_wdata,
  output logic [15:0] reg_rdata
);
  import model_params::*;

  // TX die
  logic        ck4, word_clk_tx, idle;
  logic [15:0] tx_word;
  logic [3:0]  d;
  logic [2:0]  rp;
  logic [1:0]  req_pattern, req_pattern_wire;
  logic [2:0]  req_rp, req_rp_wire;
  logic        req_toggle, req_toggle_wire, ack_toggle, ack_toggle_wire;
  real         tx_level, rx_level;
  real         wire_step [0:STEPS-1];
  real         pad_step [0:STEPS-1];
  logic        wire_ready, pad_ready, rx_ready;

  tx_ctrl tx_control (
    .word_clk(word_clk_tx), .rst_n(rst_n_tx),
    .req_pattern(req_pattern_wire), .req_rp(req_rp_wire), .req_toggle(req_toggle_wire),
    .ack_toggle(ack_toggle), .word(tx_word), .idle(idle), .rp(rp),
    .payload_word(payload_in), .tx_ready(tx_ready));
  ser16to4 tx_gearbox (.ck4(ck4), .rst_n(rst_n_tx), .word(tx_word), .word_clk(word_clk_tx), .d(d));
  lane_tx_model tx (
    .ckin(tck), .rstb(rstb_tx), .d(d), .idle(idle), .rp(rp), .ck4(ck4),
    .level(tx_level), .wire_step(wire_step), .wire_ready(wire_ready));

  // route, with any extra data delay a testbench case asks for
  route_model route (.near(wire_step), .near_ready(wire_ready), .far(pad_step), .far_ready(pad_ready));
  always @(tx_level) rx_level <= #(data_delay_ps) tx_level;

  // RX die
  logic        ck4r, word_clk_rx, cal;
  logic [3:0]  q, slip;
  logic [15:0] raw, rx_word;
  logic [5:0]  trim_a, trim_b, delay;
  logic [4:0]  dc;
  logic [3:0]  state, cause;
  logic        done, error;

  // forwarded clock: the TX die's ck8 through the clock lane and the route
  logic rx_clock;
  clock_lane_model clock_lane (.ck8(tx.ck8), .pad(rx_clock));

  lane_rx_model rx (
    .pad_step(pad_step), .pad_ready(pad_ready), .level(rx_level), .ckin(rx_clock), .rstb(rstb_rx),
    .cal(cal), .trim_a(trim_a), .trim_b(trim_b), .delay_code(delay), .duty_code(dc),
    .drift_ps(drift_ps),
    .q(q), .ck4r(ck4r), .ready(rx_ready));
  des4to16 rx_gearbox (.ck4r(ck4r), .rst_n(rst_n_rx), .q(q), .slip(slip), .word_clk(word_clk_rx),
                       .raw(raw), .word(rx_word));
  rx_ctrl rx_control (
    .word_clk(word_clk_rx), .rst_n(rst_n_rx), .raw(raw), .word(rx_word), .slip(slip), .cal(cal),
    .trim_a(trim_a), .trim_b(trim_b), .delay(delay), .dc(dc),
    .req_pattern(req_pattern), .req_rp(req_rp), .req_toggle(req_toggle), .ack_toggle(ack_toggle_wire),
    .payload_word(payload_out), .payload_valid(payload_valid),
    .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata), .reg_rdata(reg_rdata),
    .state(state), .cause(cause), .done(done), .error(error));

  // sideband wires, each change held back by a receiving clock at random when asked
  sideband_wire #(.WIDTH(2), .SEED(11)) pattern_wire (.in(req_pattern), .clk(word_clk_tx), .random(sync_random),
                                                      .out(req_pattern_wire));
  sideband_wire #(.WIDTH(3), .SEED(23)) rp_wire (.in(req_rp), .clk(word_clk_tx), .random(sync_random),
                                                 .out(req_rp_wire));
  sideband_wire #(.WIDTH(1), .SEED(37)) toggle_wire (.in(req_toggle), .clk(word_clk_tx), .random(sync_random),
                                                     .out(req_toggle_wire));
  logic ack_sent;
  assign ack_sent = ack_cut ? 1'b0 : ack_toggle;
  sideband_wire #(.WIDTH(1), .SEED(41)) ack_wire (.in(ack_sent), .clk(word_clk_rx), .random(sync_random),
                                                  .out(ack_toggle_wire));

endmodule

// A sideband wire between the dies. With random set, each change of each bit waits for one
// more rising edge of the receiving clock on a coin toss from a fixed seed, so that the
// receiving two-flop synchroniser takes 2 or 3 clocks.
module sideband_wire #(parameter int WIDTH = 1, parameter int SEED = 1) (
  input  logic [WIDTH-1:0] in,
  input  logic             clk,
  input  logic             random,
  output logic [WIDTH-1:0] out
);
  for (genvar bit_index = 0; bit_index < WIDTH; bit_index++) begin : wires
    integer seed = SEED + 101 * bit_index;
    always @(in[bit_index]) begin
      if (random && $random(seed) % 2 != 0) @(posedge clk);
      out[bit_index] = in[bit_index];
    end
  end
endmodule
