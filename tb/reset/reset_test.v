// Reset test of haglane_logic

`timescale 1ps / 1ps

module reset_test;

  localparam PINS = 16;

  reg                   clk_tx;
  reg                   clk_tx_word;
  reg                   rst_n;
  reg                   clk_rx;
  reg                   clk_rx_word;
  reg  [PINS*16-1:0]    tx_data;
  reg  [(PINS+1)*8-1:0] rx_word;
  reg                   duty_high;
  reg                   reg_write;
  reg                   reg_read;
  reg  [8:0]            reg_addr;
  reg  [15:0]           reg_wdata;

  wire [PINS*16-1:0]    rx_data;
  wire [PINS*8-1:0]     tx_word;
  wire [7:0]            clock_word;
  wire                  rx_reset;
  wire                  cal;
  wire [(PINS+1)*3-1:0] deskew_c;
  wire [(PINS+1)*7-1:0] deskew_g;
  wire [(PINS+1)*6-1:0] vref;
  wire [(PINS+1)*6-1:0] trim_even;
  wire [(PINS+1)*6-1:0] trim_odd;
  wire [5:0]            clock_vref;
  wire [7:0]            segments;
  wire [15:0]           reg_rdata;
  wire                  busy;
  wire                  done;

  integer unknown;
  integer total;

  haglane_logic #(.PINS(PINS)) dut (
    .clk_tx      (clk_tx),
    .clk_tx_word (clk_tx_word),
    .rst_n       (rst_n),
    .clk_rx      (clk_rx),
    .clk_rx_word (clk_rx_word),
    .tx_data     (tx_data),
    .rx_data     (rx_data),
    .tx_word     (tx_word),
    .clock_word  (clock_word),
    .rx_word     (rx_word),
    .rx_reset    (rx_reset),
    .cal         (cal),
    .deskew_c    (deskew_c),
    .deskew_g    (deskew_g),
    .vref        (vref),
    .trim_even   (trim_even),
    .trim_odd    (trim_odd),
    .clock_vref  (clock_vref),
    .duty_high   (duty_high),
    .segments    (segments),
    .reg_write   (reg_write),
    .reg_read    (reg_read),
    .reg_addr    (reg_addr),
    .reg_wdata   (reg_wdata),
    .reg_rdata   (reg_rdata),
    .busy        (busy),
    .done        (done)
  );

  // run the 2 GHz clock and the 1 GHz word clock, rising together on every other edge
  initial begin
    clk_tx      = 1'b0;
    clk_tx_word = 1'b0;
    forever begin
      #250 clk_tx = 1'b1;
      clk_tx_word = !clk_tx_word;
      #250 clk_tx = 1'b0;
    end
  end

  // count the bits of one output that are x or z
  task count_unknown;
    input [1023:0] value;
    input integer  width;
    input [8*12:1] name;
    integer bit_index;
    integer found;
    begin
      found = 0;
      for (bit_index = 0; bit_index < width; bit_index = bit_index + 1)
        if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) found = found + 1;
      if (found > 0) $display("  %0s: %0d of %0d bits unknown", name, found, width);
      unknown = unknown + found;
    end
  endtask

  task check_outputs;
    input [8*24:1] label;
    integer previous;
    begin
      previous = unknown;
      count_unknown(rx_data, PINS*16, "rx_data");
      count_unknown(tx_word, PINS*8, "tx_word");
      count_unknown(clock_word, 8, "clock_word");
      count_unknown(rx_reset, 1, "rx_reset");
      count_unknown(cal, 1, "cal");
      count_unknown(deskew_c, (PINS+1)*3, "deskew_c");
      count_unknown(deskew_g, (PINS+1)*7, "deskew_g");
      count_unknown(vref, (PINS+1)*6, "vref");
      count_unknown(trim_even, (PINS+1)*6, "trim_even");
      count_unknown(trim_odd, (PINS+1)*6, "trim_odd");
      count_unknown(clock_vref, 6, "clock_vref");
      count_unknown(segments, 8, "segments");
      count_unknown(reg_rdata, 16, "reg_rdata");
      count_unknown(busy, 1, "busy");
      count_unknown(done, 1, "done");
      $display("%0s: %0d unknown output bits", label, unknown - previous);
    end
  endtask

  initial begin
    unknown = 0;

    // hold the RX clocks and leave every data input unknown
    clk_rx      = 1'b0;
    clk_rx_word = 1'b0;
    tx_data     = {PINS*16{1'bx}};
    rx_word     = {(PINS+1)*8{1'bx}};
    duty_high   = 1'bx;
    reg_write   = 1'b0;
    reg_read    = 1'b0;
    reg_addr    = 9'bx;
    reg_wdata   = 16'bx;
    rst_n       = 1'bx;

    // assert reset with the TX clocks running
    #1 rst_n = 1'b0;
    $display("reset asserted, RX clocks stopped");
    repeat (100) @(posedge clk_tx);
    #100 check_outputs("in reset");

    // release reset and run the TX clocks with the RX clocks still stopped
    @(negedge clk_tx_word) rst_n = 1'b1;
    $display("reset released");
    repeat (400) @(posedge clk_tx);
    #100 check_outputs("after 400 TX cycles");

    $display("reset_unknown_outputs = %0d", unknown);
    if (unknown > 0) $fatal(1, "unknown outputs after reset");
    $finish;
  end

endmodule
