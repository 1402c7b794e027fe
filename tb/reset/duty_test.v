// Duty-cycle walk test

`timescale 1ps / 1ps

module duty_test;

  localparam PINS    = 16;
  localparam CONTROL = 9'h100;
  localparam VREF    = 9'h101;
  localparam TIMEOUT = 9'h102;
  localparam PHASE   = 9'h108;

  reg                   clk_tx;
  reg                   clk_tx_word;
  reg                   rst_n;
  reg                   reg_write;
  reg                   reg_read;
  reg  [8:0]            reg_addr;
  reg  [15:0]           reg_wdata;
  reg                   duty_high;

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

  // detector: its high phase is the longer below target, and it settles settle word cycles after a step
  reg  [6:0]            target;
  integer               settle;
  integer               since;
  reg  [5:0]            seen;
  integer               changes;
  reg  [5:0]            stopped;
  reg                   calibrating;
  integer               released;
  integer               failures;

  haglane_logic #(.PINS(PINS)) dut (
    .clk_tx      (clk_tx),
    .clk_tx_word (clk_tx_word),
    .rst_n       (rst_n),
    .clk_rx      (1'b0),
    .clk_rx_word (1'b0),
    .tx_data     ({PINS*16{1'b0}}),
    .rx_data     (rx_data),
    .tx_word     (tx_word),
    .clock_word  (clock_word),
    .rx_word     ({(PINS+1)*8{1'b0}}),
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

  // answer from the detector, low while the forwarded clock is held
  always @(posedge clk_tx_word) begin
    if (clock_word != 8'h55) begin
      duty_high <= 1'b0;
      since     <= 0;
    end else if (clock_vref != seen) begin
      seen  <= clock_vref;
      since <= 0;
    end else if (since == settle) begin
      duty_high <= {1'b0, clock_vref} < target;
    end else begin
      since <= since + 1;
    end
  end

  // count clock_vref steps, and those taken with the dividers out of reset before calibration
  always @(clock_vref) begin
    changes = changes + 1;
    if (!rx_reset && !calibrating) released = released + 1;
  end
  always @(posedge cal) begin
    stopped     = clock_vref;
    calibrating = 1'b1;
  end

  task write_register;
    input [8:0]  address;
    input [15:0] value;
    begin
      @(negedge clk_tx_word);
      reg_addr  = address;
      reg_wdata = value;
      reg_write = 1'b1;
      @(negedge clk_tx_word);
      reg_write = 1'b0;
    end
  endtask

  task read_register;
    input  [8:0]  address;
    output [15:0] value;
    begin
      @(negedge clk_tx_word);
      reg_addr = address;
      reg_read = 1'b1;
      @(negedge clk_tx_word);
      reg_read = 1'b0;
      value    = reg_rdata;
    end
  endtask

  // one training from a clock_vref code against one detector, up to the calibration's time-out
  task walk;
    input [5:0]    start;
    input [6:0]    crossing;
    input integer  delay;
    input          force_codes;
    input [5:0]    expected;
    input          expected_limit;
    reg   [15:0]   phase;
    begin
      target  = crossing;
      settle  = delay;
      stopped = start;
      write_register(VREF, {10'd0, start});
      write_register(TIMEOUT, 16'd64);
      changes     = 0;
      released    = 0;
      calibrating = 1'b0;
      write_register(CONTROL, {4'd0, force_codes, 8'hFF, 2'd0, 1'b1});
      @(posedge done);
      read_register(PHASE, phase);
      $display("walk from %0d, detector crossing at %0d, settling in %0d cycles%0s: stopped at %0d after %0d steps, duty limit %0d",
               start, crossing, delay, force_codes ? ", force codes" : "", stopped, changes, phase[7]);
      if (stopped != expected) begin
        $display("  expected clock_vref %0d", expected);
        failures = failures + 1;
      end
      if (phase[7] != expected_limit) begin
        $display("  expected duty limit %0d", expected_limit);
        failures = failures + 1;
      end
      if (released != 0) begin
        $display("  %0d clock_vref steps with the dividers out of reset", released);
        failures = failures + 1;
      end
      if (force_codes && changes != 0) begin
        $display("  clock_vref moved under force codes");
        failures = failures + 1;
      end
    end
  endtask

  initial begin
    failures  = 0;
    changes   = 0;
    released  = 0;
    calibrating = 1'b0;
    seen      = 6'd0;
    since     = 0;
    duty_high = 1'b0;
    target    = 7'd0;
    settle    = 64;
    reg_write = 1'b0;
    reg_read  = 1'b0;
    reg_addr  = 9'd0;
    reg_wdata = 16'd0;

    #1 rst_n = 1'b0;
    repeat (16) @(posedge clk_tx);
    @(negedge clk_tx_word) rst_n = 1'b1;
    repeat (16) @(posedge clk_tx);

    // cross upward, downward and after one step
    walk(6'd24, 7'd30, 64, 1'b0, 6'd30, 1'b0);
    walk(6'd24, 7'd17, 64, 1'b0, 6'd16, 1'b0);
    walk(6'd24, 7'd25, 64, 1'b0, 6'd25, 1'b0);

    // This detector answers two cycles after settle, and the synchroniser needs two more within
    // the dwell, so 93 is the slowest that the walk follows and 94 stops a code late.
    walk(6'd24, 7'd30, 93, 1'b0, 6'd30, 1'b0);
    walk(6'd24, 7'd30, 94, 1'b0, 6'd31, 1'b0);

    // stop at the step bound and at each rail
    walk(6'd24, 7'd60, 64, 1'b0, 6'd48, 1'b1);
    walk(6'd50, 7'd64, 64, 1'b0, 6'd63, 1'b1);
    walk(6'd5, 7'd0, 64, 1'b0, 6'd0, 1'b1);

    // force codes leaves clock_vref alone
    walk(6'd24, 7'd30, 64, 1'b1, 6'd24, 1'b0);

    $display("duty_failures = %0d", failures);
    if (failures > 0) $fatal(1, "duty-cycle walk test failed");
    $finish;
  end

endmodule
