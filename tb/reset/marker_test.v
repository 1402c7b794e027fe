// Marker search test

`timescale 1ps / 1ps

module marker_test;

  localparam [15:0] MARKER = 16'hDC7A;
  localparam        WORDS  = 8;

  reg         clk_word;
  reg         clk_fast;
  reg         rst_n;
  reg         gap;
  wire [15:0] tx_word;
  reg  [7:0]  rx_byte;
  reg  [2:0]  mode;
  reg  [3:0]  shift;
  reg         window_clear;
  reg         window_count;
  reg         window_first;
  wire [15:0] rx_data;
  wire [15:0] count_even;
  wire [15:0] count_odd;
  wire [6:0]  aux;
  wire        flag;
  wire [6:0]  seeded_state;

  reg  [0:1023] stream;
  reg  [0:126]  prbs;
  reg  [15:0]   window;
  integer       failures;
  integer       offset;
  integer       start;
  integer       position;
  integer       hits;
  integer       found;
  integer       bit_index;
  integer       fed;
  integer       i;

  haglane_tx_pattern #(.PIN(0), .MARKER(MARKER)) source (
    .clk        (clk_word),
    .rst_n      (rst_n),
    .pattern    (2'd1),
    .marker_gap (gap),
    .data       (16'h0000),
    .word       (tx_word)
  );

  haglane_rx_unit #(.PIN(0), .REFERENCE(1'b0), .MARKER(MARKER)) unit (
    .clk_rx          (clk_fast),
    .clk_rx_word     (clk_word),
    .rst_fast_n      (rst_n),
    .rst_word_n      (rst_n),
    .rx_byte         (rx_byte),
    .mode            (mode),
    .common_state    (7'h40),
    .shift           (shift),
    .window_clear    (window_clear),
    .window_count    (window_count),
    .window_first    (window_first),
    .convert         (1'b0),
    .converted_phase (7'd0),
    .seeded_state    (seeded_state),
    .rx_data         (rx_data),
    .count_even      (count_even),
    .count_odd       (count_odd),
    .aux             (aux),
    .flag            (flag)
  );

  initial begin
    clk_fast = 1'b0;
    clk_word = 1'b0;
    forever begin
      #250 clk_fast = 1'b1;
      clk_word = !clk_word;
      #250 clk_fast = 1'b0;
    end
  end

  // feed the stream one byte per fast clock
  always @(negedge clk_fast) begin
    for (bit_index = 0; bit_index < 8; bit_index = bit_index + 1)
      rx_byte[bit_index] <= stream[fed + bit_index];
    fed <= fed + 8;
  end

  task fail;
    input [8*48:1] message;
    begin
      $display("FAIL offset %0d: %0s", offset, message);
      failures = failures + 1;
    end
  endtask

  initial begin
    failures     = 0;
    offset       = 0;
    fed          = 0;
    rst_n        = 1'b1;
    gap          = 1'b0;
    mode         = 3'd4;
    shift        = 4'd0;
    window_clear = 1'b0;
    window_count = 1'b0;
    window_first = 1'b0;

    // record the marker stream, bit 0 of each word first
    #1 rst_n = 1'b0;
    #1000 @(negedge clk_word) rst_n = 1'b1;
    for (i = 0; i < 64; i = i + 1) begin
      @(negedge clk_word);
      gap = !gap;
      @(posedge clk_word) #1;
      for (position = 0; position < 16; position = position + 1)
        stream[16*i + position] = tx_word[position];
    end

    // find the first marker word
    start = -16;
    window = 16'h0000;
    while (window != MARKER && start < 64) begin
      start = start + 16;
      for (position = 0; position < 16; position = position + 1)
        window[position] = stream[start + position];
    end
    $display("marker mode stream recorded, first marker at bit %0d", start);

    // check every word pair at every offset
    for (offset = 0; offset < 32; offset = offset + 1) begin
      found = 0;
      for (i = 0; i < 2; i = i + 1) begin
        hits = 0;
        for (position = 0; position < 16; position = position + 1) begin
          window = 16'h0000;
          for (bit_index = 0; bit_index < 16; bit_index = bit_index + 1)
            window[bit_index] = stream[start + offset + 16*i + position + bit_index];
          if (window == MARKER) hits = hits + 1;
        end
        if (hits > 1) fail("more than one shift holds the marker");
        found = found + hits;
      end
      if (found != 1) fail("two consecutive pairs hold other than one match");
    end
    $display("stream check done for 32 bit offsets");

    // check PRBS7 for the marker
    prbs[0:6] = 7'b0000001;
    for (i = 7; i < 127; i = i + 1) prbs[i] = prbs[i - 6] ^ prbs[i - 7];
    for (offset = 0; offset < 127; offset = offset + 1) begin
      for (position = 0; position < 16; position = position + 1)
        window[position] = prbs[(offset + position) % 127];
      if (window == MARKER) fail("marker found in PRBS7");
    end
    $display("PRBS7 check done for 127 phases");

    // search with the RX unit at every offset
    for (offset = 0; offset < 32; offset = offset + 1) begin
      shift = 4'd0;
      @(posedge clk_fast) fed = start + offset;
      repeat (4) @(posedge clk_word);
      @(negedge clk_word) window_clear = 1'b1;
      @(negedge clk_word) begin
        window_clear = 1'b0;
        window_count = 1'b1;
        window_first = 1'b1;
      end
      @(negedge clk_word) window_first = 1'b0;
      repeat (WORDS - 1) @(negedge clk_word);
      window_count = 1'b0;
      @(negedge clk_word);
      if (!flag) fail("no marker found");
      if (count_even != WORDS / 2) fail("wrong count of consistent matches");
      if (count_odd != 0) fail("match at another shift");
      shift = aux[3:0];
      repeat (3) @(negedge clk_word);
      window = rx_data;
      @(negedge clk_word);
      if (!(window == MARKER && rx_data == 16'h0000) && !(window == 16'h0000 && rx_data == MARKER))
        fail("user path not aligned");
      $display("offset %2d: shift %2d, %0d matches", offset, aux[3:0], count_even);
    end

    $display("marker_failures = %0d", failures);
    if (failures > 0) $fatal(1, "marker test failed");
    $finish;
  end

endmodule
