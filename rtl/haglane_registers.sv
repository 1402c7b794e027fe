// Host registers

module haglane_registers #(
  parameter int PINS = 16
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   reg_write,
  input  logic                   reg_read,
  input  logic [8:0]             reg_addr,
  input  logic [15:0]            reg_wdata,
  output logic [15:0]            reg_rdata,
  input  logic [(PINS+1)*6-1:0]  deskew,
  input  logic [(PINS+1)*6-1:0]  vref,
  input  logic [(PINS+1)*6-1:0]  trim_even,
  input  logic [(PINS+1)*6-1:0]  trim_odd,
  input  logic [(PINS+1)*4-1:0]  shift,
  input  logic [(PINS+1)*5-1:0]  status,
  input  logic [(PINS+1)*16-1:0] errors_even,
  input  logic [(PINS+1)*16-1:0] errors_odd,
  input  logic                   pattern_write,
  input  logic [1:0]             pattern_value,
  input  logic                   clock_vref_write,
  input  logic [5:0]             clock_vref_value,
  input  logic [15:0]            result,
  input  logic [15:0]            phase,
  input  logic [31:0]            cycles,
  output logic [PINS:0]          pin_write,
  output logic                   start,
  output logic [1:0]             pattern,
  output logic [7:0]             segments,
  output logic                   force_codes,
  output logic [5:0]             clock_vref,
  output logic [15:0]            timeout,
  output logic [7:0]             window,
  output logic [7:0]             scan_words,
  output logic [15:0]            check_words,
  output logic [3:0]             settle_words,
  output logic [7:0]             flush_words
);

  localparam logic [7:0] CONTROL      = 8'h00;
  localparam logic [7:0] CLOCK_VREF   = 8'h01;
  localparam logic [7:0] TIMEOUT      = 8'h02;
  localparam logic [7:0] WINDOW       = 8'h03;
  localparam logic [7:0] SCAN_WORDS   = 8'h04;
  localparam logic [7:0] CHECK_WORDS  = 8'h05;
  localparam logic [7:0] SETTLE_WORDS = 8'h06;
  localparam logic [7:0] RESULT       = 8'h07;
  localparam logic [7:0] PHASE        = 8'h08;
  localparam logic [7:0] CYCLES_LOW   = 8'h09;
  localparam logic [7:0] CYCLES_HIGH  = 8'h0A;
  localparam logic [7:0] FLUSH_WORDS  = 8'h0B;

  logic       global_write;
  logic       pin_access;
  logic [4:0] pin;
  logic [2:0] index;
  logic [4:0] read_pin;

  assign global_write = reg_write && reg_addr[8];
  assign pin_access   = reg_write && !reg_addr[8];
  assign pin          = reg_addr[7:3];
  assign index        = reg_addr[2:0];

  // decode pin writes
  for (genvar p = 0; p <= PINS; p++) begin : decode
    assign pin_write[p] = pin_access && pin == 5'(p);
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start        <= 1'b0;
      pattern      <= 2'd0;
      segments     <= 8'hFF;
      force_codes  <= 1'b0;
      clock_vref   <= 6'd24;
      timeout      <= 16'd2048;
      window       <= 8'd164;
      scan_words   <= 8'd8;
      check_words  <= 16'd256;
      settle_words <= 4'd4;
      flush_words  <= 8'd32;
    end else begin
      start <= global_write && reg_addr[7:0] == CONTROL && reg_wdata[0];

      // take the sequencer updates
      if (pattern_write) pattern <= pattern_value;
      if (clock_vref_write) clock_vref <= clock_vref_value;

      // let host writes win
      if (global_write) begin
        case (reg_addr[7:0])
          CONTROL: begin
            pattern     <= reg_wdata[2:1];
            segments    <= reg_wdata[10:3];
            force_codes <= reg_wdata[11];
          end
          CLOCK_VREF:   clock_vref   <= reg_wdata[5:0];
          TIMEOUT:      timeout      <= reg_wdata;
          WINDOW:       window       <= reg_wdata[7:0];
          SCAN_WORDS:   scan_words   <= reg_wdata[7:0];
          CHECK_WORDS:  check_words  <= reg_wdata;
          SETTLE_WORDS: settle_words <= reg_wdata[3:0];
          FLUSH_WORDS:  flush_words  <= reg_wdata[7:0];
          default:      ;
        endcase
      end
    end
  end

  // register read data
  assign read_pin = (pin > 5'(PINS)) ? 5'd0 : pin;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      reg_rdata <= 16'h0000;
    end else if (reg_read) begin
      reg_rdata <= 16'h0000;
      if (reg_addr[8]) begin
        case (reg_addr[7:0])
          CONTROL:      reg_rdata <= {4'd0, force_codes, segments, pattern, start};
          CLOCK_VREF:   reg_rdata <= {10'd0, clock_vref};
          TIMEOUT:      reg_rdata <= timeout;
          WINDOW:       reg_rdata <= {8'd0, window};
          SCAN_WORDS:   reg_rdata <= {8'd0, scan_words};
          CHECK_WORDS:  reg_rdata <= check_words;
          SETTLE_WORDS: reg_rdata <= {12'd0, settle_words};
          RESULT:       reg_rdata <= result;
          PHASE:        reg_rdata <= phase;
          CYCLES_LOW:   reg_rdata <= cycles[15:0];
          CYCLES_HIGH:  reg_rdata <= cycles[31:16];
          FLUSH_WORDS:  reg_rdata <= {8'd0, flush_words};
          default:      reg_rdata <= 16'h0000;
        endcase
      end else if (pin <= 5'(PINS)) begin
        case (index)
          3'd0:    reg_rdata <= {10'd0, deskew[read_pin*6 +: 6]};
          3'd1:    reg_rdata <= {10'd0, vref[read_pin*6 +: 6]};
          3'd2:    reg_rdata <= {10'd0, trim_even[read_pin*6 +: 6]};
          3'd3:    reg_rdata <= {10'd0, trim_odd[read_pin*6 +: 6]};
          3'd4:    reg_rdata <= {12'd0, shift[read_pin*4 +: 4]};
          3'd5:    reg_rdata <= {11'd0, status[read_pin*5 +: 5]};
          3'd6:    reg_rdata <= errors_even[read_pin*16 +: 16];
          default: reg_rdata <= errors_odd[read_pin*16 +: 16];
        endcase
      end
    end
  end

endmodule
