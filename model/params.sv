// Model parameters
`timescale 1ps/1fs

// Times are in ps and voltages in V (offsets and trims in mV). Every value comes from the
// block simulations of the bench that runs the model, through model/fit.py, and is read at
// time zero from the file named by +params=FILE.
//
// By default the model assumes no noise and no jitter: its clocks are exact, the slicers
// decide on the noiseless input, and no crosstalk from the neighbouring pairs is modelled. A
// bit error rate taken from it would assume all three away. The receiver model adds Gaussian
// slicer noise and sampling jitter when +slicer_noise_mv and +jitter_ps ask for them.
package model_params;

  localparam int STEPS = 1024;        // step-response grid, 1 ps a point
  localparam int MAX_TAPS = 512;
  localparam int MAX_CODES = 16;

  real ui_ps;
  real clock_period_ps;

  // TX clock path and serialiser
  real tx_clk_rcv_ps;
  real tx_div2_ps;
  int  tx_div2_reset_edges;
  real ser_mux2_ps;

  // driver and capacitive-resistively driven wire
  real tx_drv_ps;
  real tx_drv_amplitude_v;
  real tx_drv_edge_ps;
  int  rp_code;
  real crdw_gain;
  real crdw_zero_ps;
  real crdw_pole_ps;

  // route and pads
  real route_step_ps;
  int  route_taps;
  real route_tap [0:MAX_TAPS-1];

  // receiver input stage
  real afe_gain;
  real afe_pole_ps;
  real afe_highpass_ps;

  // forwarded clock lane, TX ck8 to the RX clock pad
  real clock_lane_ps = -1.0;

  // RX clock path
  real rx_clk_rcv_ps;
  int  delay_points;
  real delay_code [0:MAX_CODES-1];
  real delay_ps [0:MAX_CODES-1];
  int  duty_points;
  real duty_code [0:MAX_CODES-1];
  real duty_offset_ps [0:MAX_CODES-1];
  real rx_div2_ps;
  int  rx_div2_reset_edges;

  // slicers, latches and demux
  real slicer_aperture_ps;
  real slicer_decision_ps;
  real slicer_offset_mv [0:1];
  int  trim_points;
  real trim_code [0:MAX_CODES-1];
  real trim_mv [0:MAX_CODES-1];
  real demux_capture_ps;
  real demux_output_ps;

  bit loaded = 0;

  // read one value a line: NAME VALUE, or NAME INDEX VALUE for the tables
  task automatic load(input reg [8*256-1:0] path);
    integer file, count;
    reg [8*40-1:0] name;
    reg [8*512-1:0] line;
    real first, second;
    bit single_offset;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model: cannot open the parameter file %0s", path);
    route_taps = 0;
    delay_points = 0;
    trim_points = 0;
    duty_points = 0;
    single_offset = 0;
    while (!$feof(file)) begin
      line = 0;
      count = $fgets(line, file);
      if (count > 1 && line[8*count-1 -: 8] != "#") begin
        first = 0.0;
        second = 0.0;
        count = $sscanf(line, "%s %f %f", name, first, second);
        if (count < 2) $fatal(1, "model: unreadable parameter line: %0s", line);
        case (name)
          "ui_ps": ui_ps = first;
          "clock_period_ps": clock_period_ps = first;
          "tx_clk_rcv_ps": tx_clk_rcv_ps = first;
          "tx_div2_ps": tx_div2_ps = first;
          "tx_div2_reset_edges": tx_div2_reset_edges = $rtoi(first);
          "ser_mux2_ps": ser_mux2_ps = first;
          "tx_drv_ps": tx_drv_ps = first;
          "tx_drv_amplitude_v": tx_drv_amplitude_v = first;
          "tx_drv_edge_ps": tx_drv_edge_ps = first;
          "rp_code": rp_code = $rtoi(first);
          "crdw_gain": crdw_gain = first;
          "crdw_zero_ps": crdw_zero_ps = first;
          "crdw_pole_ps": crdw_pole_ps = first;
          "route_step_ps": route_step_ps = first;
          "route_tap": begin
            if (count != 3 || $rtoi(first) != route_taps || route_taps >= MAX_TAPS)
              $fatal(1, "model: route taps must come in order, at most %0d", MAX_TAPS);
            route_tap[route_taps] = second;
            route_taps = route_taps + 1;
          end
          "afe_gain": afe_gain = first;
          "afe_pole_ps": afe_pole_ps = first;
          "afe_highpass_ps": afe_highpass_ps = first;
          "clock_lane_ps": clock_lane_ps = first;
          "rx_clk_rcv_ps": rx_clk_rcv_ps = first;
          "clk_dly": begin
            if (count != 3 || delay_points >= MAX_CODES) $fatal(1, "model: bad clk_dly line");
            delay_code[delay_points] = first;
            delay_ps[delay_points] = second;
            delay_points = delay_points + 1;
          end
          "rx_duty": begin
            if (count != 3 || single_offset || duty_points >= MAX_CODES) $fatal(1, "model: bad rx_duty line");
            duty_code[duty_points] = first;
            duty_offset_ps[duty_points] = second;
            duty_points = duty_points + 1;
          end
          // A file written before the duty table gives one offset, taken as code 16's with no slope
          "ckb_offset_ps": begin
            if (duty_points != 0) $fatal(1, "model: ckb_offset_ps beside an rx_duty table");
            duty_code[0] = 16.0;
            duty_offset_ps[0] = first;
            duty_points = 1;
            single_offset = 1;
          end
          "rx_div2_ps": rx_div2_ps = first;
          "rx_div2_reset_edges": rx_div2_reset_edges = $rtoi(first);
          "slicer_aperture_ps": slicer_aperture_ps = first;
          "slicer_decision_ps": slicer_decision_ps = first;
          "slicer_a_offset_mv": slicer_offset_mv[0] = first;
          "slicer_b_offset_mv": slicer_offset_mv[1] = first;
          "trim": begin
            if (count != 3 || trim_points >= MAX_CODES) $fatal(1, "model: bad trim line");
            trim_code[trim_points] = first;
            trim_mv[trim_points] = second;
            trim_points = trim_points + 1;
          end
          "demux_capture_ps": demux_capture_ps = first;
          "demux_output_ps": demux_output_ps = first;
          default: $fatal(1, "model: unknown parameter %0s", name);
        endcase
      end
    end
    $fclose(file);
    if (route_taps < 8 || delay_points < 2 || trim_points < 2 || duty_points < 1)
      $fatal(1, "model: the parameter file lacks its route, delay, trim or duty table");
    if (clock_lane_ps < 0.0) $fatal(1, "model: the parameter file gives no clock_lane_ps");
    loaded = 1;
  endtask

  // clk_dly delay of a code (ps), linear between the measured codes, held at the ends
  function automatic real delay_at(input real code);
    if (code <= delay_code[0]) return delay_ps[0];
    for (int index = 1; index < delay_points; index++)
      if (code <= delay_code[index])
        return delay_ps[index-1] + (delay_ps[index] - delay_ps[index-1])
                                   * (code - delay_code[index-1]) / (delay_code[index] - delay_code[index-1]);
    return delay_ps[delay_points-1];
  endfunction

  // ckb's offset from half a period after ck at a duty code (ps), linear between the measured
  // codes, held at the ends
  function automatic real duty_offset_at(input real code);
    if (code <= duty_code[0]) return duty_offset_ps[0];
    for (int index = 1; index < duty_points; index++)
      if (code <= duty_code[index])
        return duty_offset_ps[index-1] + (duty_offset_ps[index] - duty_offset_ps[index-1])
                                         * (code - duty_code[index-1]) / (duty_code[index] - duty_code[index-1]);
    return duty_offset_ps[duty_points-1];
  endfunction

  // trip-point shift of a trim code at the slicer input (mV), linear between measured codes
  function automatic real trim_at(input real code);
    if (code <= trim_code[0]) return trim_mv[0];
    for (int index = 1; index < trim_points; index++)
      if (code <= trim_code[index])
        return trim_mv[index-1] + (trim_mv[index] - trim_mv[index-1])
                                  * (code - trim_code[index-1]) / (trim_code[index] - trim_code[index-1]);
    return trim_mv[trim_points-1];
  endfunction

endpackage
