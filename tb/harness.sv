// Logic testbench harness
`timescale 1ps/1ps

module harness;
  localparam int PINS = 16;
  localparam int LANES = PINS + 1;
  localparam int HISTORY = 64;
  localparam int DEPTH = 64;
  localparam int LOAD = 48;
  localparam int DUTY_SETTLE = 128;
  localparam int CODES = 8 + 6 + 1 + 1 + 6 * LANES * 3 + 7 * LANES + 3 * LANES;

  // clocks: 2 GHz TX, 1 GHz word, RX a fixed phase later
  logic clk_tx = 0;
  logic clk_tx_word = 0;
  logic clk_rx_source = 0;
  logic clk_rx = 0;
  logic clk_rx_word = 0;
  logic rx_run = 0;
  always #250 clk_tx = ~clk_tx;
  always @(posedge clk_tx) clk_tx_word <= ~clk_tx_word;
  always @(clk_tx) clk_rx_source <= #150 clk_tx;

  // gate the RX clock while the forwarded clock is held
  logic rx_enable = 0;
  always @(negedge clk_rx_source) rx_enable <= rx_run;
  always @(*) clk_rx = clk_rx_source & rx_enable;
  always @(posedge clk_rx or negedge rx_enable)
    if (!rx_enable) clk_rx_word <= 0;
    else clk_rx_word <= ~clk_rx_word;

  // design
  logic rst_n = 0;
  logic [PINS*16-1:0] tx_data = '0;
  logic [PINS*16-1:0] rx_data;
  logic [PINS*8-1:0] tx_word;
  logic [7:0] clock_word;
  logic [LANES*8-1:0] rx_word;
  logic rx_reset, cal, busy, done;
  logic [LANES*3-1:0] deskew_c;
  logic [LANES*7-1:0] deskew_g;
  logic [LANES*6-1:0] vref, trim_even, trim_odd;
  logic [5:0] clock_vref;
  logic duty_high = 0;
  logic [7:0] segments;
  logic reg_write = 0, reg_read = 0;
  logic [8:0] reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;

  haglane_logic #(.PINS(PINS)) dut (
    .clk_tx, .clk_tx_word, .rst_n, .clk_rx, .clk_rx_word,
    .tx_data, .rx_data, .tx_word, .clock_word, .rx_word,
    .rx_reset, .cal, .deskew_c, .deskew_g, .vref, .trim_even, .trim_odd, .clock_vref, .duty_high, .segments,
    .reg_write, .reg_read, .reg_addr, .reg_wdata, .reg_rdata, .busy, .done);

  // count TX cycles
  logic [31:0] cycle = 0;
  always @(posedge clk_tx) cycle <= cycle + 1;

  // start the RX clock once the forwarded clock has run for 8 cycles
  logic [3:0] running = 0;
  always @(posedge clk_tx) begin
    if (clock_word != 8'h55) begin
      running <= 0;
      rx_run <= 0;
    end else if (running != 4'd8) begin
      running <= running + 1;
    end else begin
      rx_run <= 1;
    end
  end

  // keep the TX words of every pin in a ring, copied out newest first only when asked
  logic [PINS*8-1:0] ring [HISTORY];
  logic [HISTORY*PINS*8-1:0] history = '0;
  integer entry;
  initial for (entry = 0; entry < HISTORY; entry = entry + 1) ring[entry] = '0;
  always @(posedge clk_tx) ring[cycle % HISTORY] <= tx_word;

  // analog settings as one vector, for one read per request
  logic [CODES-1:0] codes;
  assign codes = {segments, clock_vref, rx_run, cal, trim_odd, trim_even, vref, deskew_g, deskew_c};

  // RX words come from a buffer that the testbench fills a load at a time
  logic [LANES*8-1:0] buffer [DEPTH];
  logic [LOAD*LANES*8-1:0] load = '0;
  logic [31:0] load_base = 0;
  logic load_toggle = 0;
  logic load_seen = 0;
  logic [31:0] loaded_until = 0;
  integer slot;
  initial for (slot = 0; slot < DEPTH; slot = slot + 1) buffer[slot] = '0;
  always @(posedge clk_tx) begin
    if (load_toggle != load_seen) begin
      for (slot = 0; slot < LOAD; slot = slot + 1)
        buffer[(load_base + slot) % DEPTH] <= load[slot*LANES*8 +: LANES*8];
      loaded_until <= load_base + LOAD;
      load_seen <= load_toggle;
    end
  end
  assign rx_word = buffer[cycle % DEPTH];

  // pass the model's detector bit on once it has settled
  // The testbench writes the bit for the codes of each load, and it reaches duty_high only
  // DUTY_SETTLE TX cycles (64 ns) after clock_vref or the forwarded clock last changed.
  logic duty_answer = 0;
  logic [6:0] duty_codes = '0;
  logic [31:0] duty_settled = 0;
  always @(posedge clk_tx) begin
    if ({rx_run, clock_vref} != duty_codes) begin
      duty_codes <= {rx_run, clock_vref};
      duty_settled <= cycle + DUTY_SETTLE;
    end else if (cycle == duty_settled) begin
      duty_high <= duty_answer;
    end
  end

  // ask for a new load on any change of the settings and before the buffer runs dry
  // Changes are counted as they happen, so no cycle compares the whole vector.
  logic [31:0] changes = 0;
  logic [31:0] changes_seen = 0;
  logic request = 0;
  always @(codes) changes = changes + 1;
  always @(posedge clk_tx) begin
    changes_seen <= changes;
    if (changes != changes_seen || (rx_run && cycle + 8 == loaded_until)) begin
      for (entry = 0; entry < HISTORY; entry = entry + 1)
        history[entry*PINS*8 +: PINS*8] <= ring[(cycle + HISTORY - 1 - entry) % HISTORY];
      request <= ~request;
    end
  end
endmodule
