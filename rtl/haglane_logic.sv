// haglane training logic

module haglane_logic #(
  parameter int PINS = 16
) (
  input  logic                   clk_tx,
  input  logic                   clk_tx_word,
  input  logic                   rst_n,
  input  logic                   clk_rx,
  input  logic                   clk_rx_word,
  input  logic [PINS*16-1:0]     tx_data,
  output logic [PINS*16-1:0]     rx_data,
  output logic [PINS*8-1:0]      tx_word,
  output logic [7:0]             clock_word,
  input  logic [(PINS+1)*8-1:0]  rx_word,
  output logic                   rx_reset,
  output logic                   cal,
  output logic [(PINS+1)*3-1:0]  deskew_c,
  output logic [(PINS+1)*7-1:0]  deskew_g,
  output logic [(PINS+1)*6-1:0]  vref,
  output logic [(PINS+1)*6-1:0]  trim_even,
  output logic [(PINS+1)*6-1:0]  trim_odd,
  output logic [5:0]             clock_vref,
  input  logic                   duty_high,
  output logic [7:0]             segments,
  input  logic                   reg_write,
  input  logic                   reg_read,
  input  logic [8:0]             reg_addr,
  input  logic [15:0]            reg_wdata,
  output logic [15:0]            reg_rdata,
  output logic                   busy,
  output logic                   done
);

  localparam logic [15:0] MARKER = 16'hDC7A;

  localparam logic [3:0] OP_CAL       = 4'd1;
  localparam logic [3:0] OP_REFERENCE = 4'd2;
  localparam logic [3:0] OP_MARKER    = 4'd8;
  localparam logic [3:0] OP_CHECK     = 4'd9;

  localparam logic [1:0] HOLD  = 2'd0;
  localparam logic [1:0] POINT = 2'd1;
  localparam logic [1:0] OWN   = 2'd2;

  localparam int FLAGGED = 4;
  localparam int TRAINED = 3;

  // resets
  logic tx_word_rst_n;
  logic tx_fast_rst_n;
  logic rx_reset_n;
  logic rx_word_rst_n;
  logic rx_fast_rst_n;

  // registers
  logic                   start;
  logic [1:0]             pattern;
  logic                   force_codes;
  logic [15:0]            timeout;
  logic [7:0]             window;
  logic [7:0]             scan_words;
  logic [15:0]            check_words;
  logic [3:0]             settle_words;
  logic [7:0]             flush_words;
  logic [PINS:0]          pin_write;
  logic                   pattern_write;
  logic [1:0]             pattern_value;
  logic                   clock_vref_write;
  logic [5:0]             clock_vref_value;
  logic [15:0]            result;
  logic [15:0]            phase;
  logic [31:0]            cycles;

  // sequencer
  logic                   clock_run;
  logic                   request;
  logic                   acknowledge;
  logic                   acknowledge_synced;
  logic                   duty_high_synced;
  logic [2:0]             window_mode;
  logic [15:0]            window_words;
  logic [6:0]             common_phase;
  /* verilator lint_off UNUSEDSIGNAL */
  // The testbench reads the step and the measured point through the hierarchy.
  logic [3:0]             step;
  logic [5:0]             point_deskew;
  logic [5:0]             point_vref;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [3:0]             op;
  logic                   clear;
  logic                   result_valid;
  logic                   finish;
  logic [5:0]             target_deskew;
  logic [5:0]             target_vref;
  logic                   walk;
  logic [1:0]             deskew_select;
  logic [1:0]             vref_select;
  logic [1:0]             reference_select;
  logic [7:0]             lock_limit;
  logic                   status_clear;
  logic [(PINS+1)*5-1:0]  status_set;

  // pins
  logic [(PINS+1)*6-1:0]  deskew;
  logic [(PINS+1)*4-1:0]  shift;
  logic [(PINS+1)*5-1:0]  status;
  logic [(PINS+1)*16-1:0] errors_even;
  logic [(PINS+1)*16-1:0] errors_odd;
  logic [PINS:0]          arrived;
  logic [PINS:0]          flagged;
  logic [PINS:0]          trained;
  logic [2*(PINS+1)-1:0]  trim_finished;
  logic [PINS:0]          cal_crossed;
  logic [PINS:0]          cal_failed;

  // data pin results
  logic [PINS-1:0]        aligned;
  logic [PINS*7-1:0]      vote_phases;
  logic [PINS-1:0]        boxed;
  logic [PINS*8-1:0]      differences;
  logic [PINS-1:0]        difference_valid;
  logic [PINS-1:0]        locked;
  logic [PINS-1:0]        marker_found;

  // reference
  logic                   reference_found;
  logic [5:0]             zero_skew;
  logic [6:0]             codes_per_ui;

  // window results of every pin
  /* verilator lint_off UNUSEDSIGNAL */
  // The testbench reads these through the hierarchy, while each pin uses its own results.
  logic [(PINS+1)*16-1:0] window_even;
  logic [(PINS+1)*16-1:0] window_odd;
  logic [(PINS+1)*7-1:0]  window_aux;
  logic [PINS:0]          window_flag;
  /* verilator lint_on UNUSEDSIGNAL */

  // RX window control
  logic                   window_clear;
  logic                   window_count;
  logic                   window_first;
  logic [6:0]             common_state;
  logic [PINS-1:0]        convert;
  logic [6:0]             converted_phase;
  logic [PINS*7-1:0]      seeded_states;

  // TX words
  logic                   word_toggle;
  logic [PINS*8-1:0]      low_bytes;
  logic [PINS*8-1:0]      high_bytes;

  // synchronise reset release
  haglane_reset_sync tx_word_reset (.clk(clk_tx_word), .reset_n(rst_n), .synced_n(tx_word_rst_n));
  haglane_reset_sync tx_fast_reset (.clk(clk_tx), .reset_n(rst_n), .synced_n(tx_fast_rst_n));

  // The RX reset asserts at once, because the RX clocks are held during start-up, and releases
  // only once those clocks run.
  assign rx_reset_n = rst_n && !rx_reset;

  haglane_reset_sync rx_word_reset (.clk(clk_rx_word), .reset_n(rx_reset_n), .synced_n(rx_word_rst_n));
  haglane_reset_sync rx_fast_reset (.clk(clk_rx), .reset_n(rx_reset_n), .synced_n(rx_fast_rst_n));

  // host registers
  haglane_registers #(.PINS(PINS)) registers (
    .clk              (clk_tx_word),
    .rst_n            (tx_word_rst_n),
    .reg_write        (reg_write),
    .reg_read         (reg_read),
    .reg_addr         (reg_addr),
    .reg_wdata        (reg_wdata),
    .reg_rdata        (reg_rdata),
    .deskew           (deskew),
    .vref             (vref),
    .trim_even        (trim_even),
    .trim_odd         (trim_odd),
    .shift            (shift),
    .status           (status),
    .errors_even      (errors_even),
    .errors_odd       (errors_odd),
    .pattern_write    (pattern_write),
    .pattern_value    (pattern_value),
    .clock_vref_write (clock_vref_write && !force_codes),
    .clock_vref_value (clock_vref_value),
    .result           (result),
    .phase            (phase),
    .cycles           (cycles),
    .pin_write        (pin_write),
    .start            (start),
    .pattern          (pattern),
    .segments         (segments),
    .force_codes      (force_codes),
    .clock_vref       (clock_vref),
    .timeout          (timeout),
    .window           (window),
    .scan_words       (scan_words),
    .check_words      (check_words),
    .settle_words     (settle_words),
    .flush_words      (flush_words)
  );

  haglane_sequencer #(.PINS(PINS)) sequencer (
    .clk              (clk_tx_word),
    .rst_n            (tx_word_rst_n),
    .start            (start),
    .force_codes      (force_codes),
    .timeout          (timeout),
    .window           (window),
    .scan_words       (scan_words),
    .check_words      (check_words),
    .flush_words      (flush_words),
    .clock_vref       (clock_vref),
    .duty_high        (duty_high_synced),
    .pattern_write    (pattern_write),
    .pattern_value    (pattern_value),
    .clock_vref_write (clock_vref_write),
    .clock_vref_value (clock_vref_value),
    .result           (result),
    .phase            (phase),
    .cycles           (cycles),
    .busy             (busy),
    .done             (done),
    .rx_reset         (rx_reset),
    .cal              (cal),
    .clock_run        (clock_run),
    .request          (request),
    .acknowledge      (acknowledge_synced),
    .window_mode      (window_mode),
    .window_words     (window_words),
    .common_phase     (common_phase),
    .step             (step),
    .op               (op),
    .clear            (clear),
    .result_valid     (result_valid),
    .finish           (finish),
    .point_deskew     (point_deskew),
    .point_vref       (point_vref),
    .target_deskew    (target_deskew),
    .target_vref      (target_vref),
    .walk             (walk),
    .deskew_select    (deskew_select),
    .vref_select      (vref_select),
    .reference_select (reference_select),
    .lock_limit       (lock_limit),
    .arrived          (&arrived),
    .trims_finished   (&trim_finished),
    .cal_crossed      (cal_crossed),
    .cal_failed       (cal_failed),
    .reference_found  (reference_found),
    .zero_skew        (zero_skew),
    .codes_per_ui     (codes_per_ui),
    .aligned          (aligned),
    .vote_phases      (vote_phases),
    .boxed            (boxed),
    .differences      (differences),
    .difference_valid (difference_valid),
    .locked           (locked),
    .marker_found     (marker_found),
    .flagged          (flagged),
    .trained          (trained),
    .status_clear     (status_clear),
    .status_set       (status_set)
  );

  // synchronise the acknowledge
  haglane_bit_sync acknowledge_sync (
    .clk   (clk_tx_word),
    .rst_n (tx_word_rst_n),
    .in    (acknowledge),
    .out   (acknowledge_synced)
  );

  // synchronise the duty-cycle detector
  haglane_bit_sync duty_sync (
    .clk   (clk_tx_word),
    .rst_n (tx_word_rst_n),
    .in    (duty_high),
    .out   (duty_high_synced)
  );

  // control the RX windows
  haglane_rx_window #(.PINS(PINS)) rx_window (
    .clk             (clk_rx_word),
    .rst_n           (rx_word_rst_n),
    .request         (request),
    .mode            (window_mode),
    .settle_words    (settle_words),
    .words           (window_words),
    .common_phase    (common_phase),
    .seeded_states   (seeded_states),
    .acknowledge     (acknowledge),
    .clear           (window_clear),
    .count           (window_count),
    .first           (window_first),
    .common_state    (common_state),
    .convert         (convert),
    .converted_phase (converted_phase)
  );

  // build each pin
  for (genvar pin = 0; pin <= PINS; pin++) begin : pins

    logic        pass_even;
    logic        pass_odd;
    logic [5:0]  deskew_target;
    logic [5:0]  vref_target;
    logic        walk_deskew;
    logic        walk_vref;
    logic        shift_write;
    logic [5:0]  search_even;
    logic [5:0]  search_odd;
    logic        crossed_even;
    logic        crossed_odd;
    logic        failed_even;
    logic        failed_odd;
    logic [15:0] count_even;
    logic [15:0] count_odd;
    logic [6:0]  aux;
    logic        flag;
    logic [15:0] user_data;
    logic [6:0]  seeded_state;
    logic        convert_this;
    logic [5:0]  code;

    // check the RX words of the pin
    haglane_rx_unit #(.PIN(pin), .REFERENCE(pin == PINS), .MARKER(MARKER)) unit (
      .clk_rx          (clk_rx),
      .clk_rx_word     (clk_rx_word),
      .rst_fast_n      (rx_fast_rst_n),
      .rst_word_n      (rx_word_rst_n),
      .rx_byte         (rx_word[pin*8 +: 8]),
      .mode            (window_mode),
      .common_state    (common_state),
      .shift           (shift[pin*4 +: 4]),
      .window_clear    (window_clear),
      .window_count    (window_count),
      .window_first    (window_first),
      .convert         (convert_this),
      .converted_phase (converted_phase),
      .seeded_state    (seeded_state),
      .rx_data         (user_data),
      .count_even      (count_even),
      .count_odd       (count_odd),
      .aux             (aux),
      .flag            (flag)
    );

    assign window_even[pin*16 +: 16] = count_even;
    assign window_odd[pin*16 +: 16]  = count_odd;
    assign window_aux[pin*7 +: 7]    = aux;
    assign window_flag[pin]          = flag;

    assign code       = deskew[pin*6 +: 6];
    assign pass_even  = count_even == 16'd0;
    assign pass_odd   = count_odd == 16'd0;
    assign flagged[pin] = status[pin*5 + FLAGGED];
    assign trained[pin] = status[pin*5 + TRAINED];

    // search the sampler trims
    haglane_trim_search even_search (
      .clk          (clk_tx_word),
      .rst_n        (tx_word_rst_n),
      .start        (clear && op == OP_CAL),
      .result_valid (result_valid && op == OP_CAL),
      .above_half   (count_even > {6'd0, scan_words, 2'b00}),
      .trim         (search_even),
      .finished     (trim_finished[2*pin]),
      .crossed      (crossed_even),
      .failed       (failed_even)
    );

    haglane_trim_search odd_search (
      .clk          (clk_tx_word),
      .rst_n        (tx_word_rst_n),
      .start        (clear && op == OP_CAL),
      .result_valid (result_valid && op == OP_CAL),
      .above_half   (count_odd > {6'd0, scan_words, 2'b00}),
      .trim         (search_odd),
      .finished     (trim_finished[2*pin + 1]),
      .crossed      (crossed_odd),
      .failed       (failed_odd)
    );

    assign cal_crossed[pin] = crossed_even && crossed_odd;
    assign cal_failed[pin]  = failed_even || failed_odd;

    if (pin < PINS) begin : data

      logic signed [7:0] difference;

      haglane_pin_trainer #(.PIN(pin)) trainer (
        .clk              (clk_tx_word),
        .rst_n            (tx_word_rst_n),
        .op               (op),
        .clear            (clear),
        .result_valid     (result_valid),
        .finish           (finish),
        .pass_even        (pass_even),
        .pass_odd         (pass_odd),
        .seed_ok          (flag),
        .seed_phase       (aux),
        .deskew           (code),
        .vref             (vref[pin*6 +: 6]),
        .flagged          (flagged[pin]),
        .trained          (trained[pin]),
        .zero_skew        (zero_skew),
        .codes_per_ui     (codes_per_ui),
        .lock_limit       (lock_limit),
        .deskew_select    (deskew_select),
        .vref_select      (vref_select),
        .point_deskew     (target_deskew),
        .point_vref       (target_vref),
        .deskew_target    (deskew_target),
        .vref_target      (vref_target),
        .aligned          (aligned[pin]),
        .vote_phase       (vote_phases[pin*7 +: 7]),
        .boxed            (boxed[pin]),
        .difference       (difference),
        .difference_valid (difference_valid[pin]),
        .locked           (locked[pin])
      );

      assign differences[pin*8 +: 8] = difference;
      assign marker_found[pin] = flag && count_odd == 16'd0
                              && count_even >= {1'b0, window_words[15:1]};
      assign walk_deskew = walk && !force_codes && deskew_select != HOLD;
      assign walk_vref   = walk && !force_codes && vref_select != HOLD;
      assign shift_write = result_valid && op == OP_MARKER && !flagged[pin] && marker_found[pin];

      assign rx_data[pin*16 +: 16]     = user_data;
      assign seeded_states[pin*7 +: 7] = seeded_state;
      assign convert_this              = convert[pin];

    end else begin : reference

      haglane_reference_search search (
        .clk          (clk_tx_word),
        .rst_n        (tx_word_rst_n),
        .clear        (clear && op == OP_REFERENCE),
        .result_valid (result_valid && op == OP_REFERENCE),
        .finish       (finish && op == OP_REFERENCE),
        .clean        (pass_even && pass_odd),
        .polarity     (aux[0]),
        .code         (code),
        .found        (reference_found),
        .zero_skew    (zero_skew),
        .codes_per_ui (codes_per_ui)
      );

      always_comb begin
        case (reference_select)
          POINT:   deskew_target = target_deskew;
          OWN:     deskew_target = zero_skew;
          default: deskew_target = code;
        endcase
      end

      assign vref_target = vref[pin*6 +: 6];
      assign walk_deskew = walk && !force_codes && reference_select != HOLD;
      assign walk_vref   = 1'b0;
      assign shift_write = 1'b0;

      // The reference has no user path.
      logic unused;
      assign convert_this = 1'b0;
      assign unused       = ^{user_data, seeded_state, aux[6:1], flag};

    end

    haglane_pin code_registers (
      .clk               (clk_tx_word),
      .rst_n             (tx_word_rst_n),
      .host_write        (pin_write[pin]),
      .host_index        (reg_addr[2:0]),
      .host_data         (reg_wdata),
      .walk_deskew       (walk_deskew),
      .walk_vref         (walk_vref),
      .deskew_target     (deskew_target),
      .vref_target       (vref_target),
      .trim_write        (cal && !force_codes),
      .trim_even_value   (search_even),
      .trim_odd_value    (search_odd),
      .shift_write       (shift_write),
      .shift_value       (aux[3:0]),
      .status_clear      (status_clear),
      .status_set        (status_set[pin*5 +: 5]),
      .errors_write      (result_valid && op == OP_CHECK),
      .errors_even_value (count_even),
      .errors_odd_value  (count_odd),
      .deskew            (deskew[pin*6 +: 6]),
      .deskew_groups     (deskew_g[pin*7 +: 7]),
      .vref              (vref[pin*6 +: 6]),
      .trim_even         (trim_even[pin*6 +: 6]),
      .trim_odd          (trim_odd[pin*6 +: 6]),
      .shift             (shift[pin*4 +: 4]),
      .status            (status[pin*5 +: 5]),
      .errors_even       (errors_even[pin*16 +: 16]),
      .errors_odd        (errors_odd[pin*16 +: 16]),
      .arrived           (arrived[pin])
    );

    assign deskew_c[pin*3 +: 3] = deskew[pin*6 +: 3];

  end

  // generate TX words
  always_ff @(posedge clk_tx_word or negedge tx_word_rst_n) begin
    if (!tx_word_rst_n) word_toggle <= 1'b0;
    else word_toggle <= !word_toggle;
  end

  for (genvar pin = 0; pin < PINS; pin++) begin : tx_pins

    logic [15:0] word;

    haglane_tx_pattern #(.PIN(pin), .MARKER(MARKER)) source (
      .clk        (clk_tx_word),
      .rst_n      (tx_word_rst_n),
      .pattern    (pattern),
      .marker_gap (word_toggle),
      .data       (tx_data[pin*16 +: 16]),
      .word       (word)
    );

    // split the word into bytes, low byte sent first
    assign low_bytes[pin*8 +: 8]  = word[7:0];
    assign high_bytes[pin*8 +: 8] = word[15:8];

  end

  haglane_tx_gearbox #(.LANES(PINS)) tx_gearbox (
    .clk         (clk_tx),
    .rst_n       (tx_fast_rst_n),
    .word_toggle (word_toggle),
    .low_bytes   (low_bytes),
    .high_bytes  (high_bytes),
    .bytes       (tx_word)
  );

  always_ff @(posedge clk_tx or negedge tx_fast_rst_n) begin
    if (!tx_fast_rst_n) clock_word <= 8'h00;
    else clock_word <= clock_run ? 8'h55 : 8'h00;
  end

endmodule
