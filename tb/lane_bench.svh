// Lane set-up of the model testbenches

  reg [8*256-1:0] parameter_file, prefix;
  real    tx_clock_start_ps = 100.0;
  real    tx_reset_ps = 572.0;
  real    rx_reset_ps = 572.0;
  real    tx_logic_reset_ps = 2000.0;
  real    rx_logic_reset_ps = 2000.0;

  logic tck = 0;
  logic rstb_tx = 0, rstb_rx = 0, rst_n_tx = 0, rst_n_rx = 0;
  logic [15:0] payload_out, reg_rdata;
  logic tx_ready, payload_valid;

  // The including testbench declares payload_in, reg_addr, reg_write and reg_wdata first, and
  // calls read_setup at time 0.
  lane_system system (
    .tck(tck), .rstb_tx(rstb_tx), .rstb_rx(rstb_rx), .rst_n_tx(rst_n_tx), .rst_n_rx(rst_n_rx),
    .data_delay_ps(0.0), .drift_ps(0.0), .sync_random(1'b0), .ack_cut(1'b0),
    .payload_in(payload_in), .tx_ready(tx_ready), .payload_out(payload_out),
    .payload_valid(payload_valid), .reg_addr(reg_addr), .reg_write(reg_write), .reg_wdata(reg_wdata),
    .reg_rdata(reg_rdata));

  // Read the parameter file, the output prefix and the bench's timing
  task automatic read_setup(input string bench);
    if (!$value$plusargs("params=%s", parameter_file)) $fatal(1, "%0s: give +params=FILE", bench);
    if (!$value$plusargs("out=%s", prefix)) $fatal(1, "%0s: give +out=PREFIX", bench);
    void'($value$plusargs("tx_clock_start_ps=%f", tx_clock_start_ps));
    void'($value$plusargs("tx_reset_ps=%f", tx_reset_ps));
    void'($value$plusargs("rx_reset_ps=%f", rx_reset_ps));
    void'($value$plusargs("tx_logic_reset_ps=%f", tx_logic_reset_ps));
    void'($value$plusargs("rx_logic_reset_ps=%f", rx_logic_reset_ps));
    load(parameter_file);
  endtask

  // Release the resets
  initial begin #1; #(tx_reset_ps - 1.0) rstb_tx = 1; end
  initial begin #1; #(rx_reset_ps - 1.0) rstb_rx = 1; end
  initial begin #1; #(tx_logic_reset_ps - 1.0) rst_n_tx = 1; end
  initial begin #1; #(rx_logic_reset_ps - 1.0) rst_n_rx = 1; end
