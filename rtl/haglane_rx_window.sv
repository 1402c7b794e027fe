// RX check window control

module haglane_rx_window #(
  parameter int PINS = 16
) (
  input  logic              clk,
  input  logic              rst_n,
  input  logic              request,
  input  logic [2:0]        mode,
  input  logic [3:0]        settle_words,
  input  logic [15:0]       words,
  input  logic [6:0]        common_phase,
  input  logic [PINS*7-1:0] seeded_states,
  output logic              acknowledge,
  output logic              clear,
  output logic              count,
  output logic              first,
  output logic [6:0]        common_state,
  output logic [PINS-1:0]   convert,
  output logic [6:0]        converted_phase
);

  localparam logic [2:0] SEED       = 3'd1;
  localparam int         INDEX_BITS = $clog2(PINS);

  typedef enum logic [2:0] {
    IDLE,
    SETTLE,
    COUNT,
    CONVERT,
    FINISH
  } state_t;

  state_t                state;
  logic                  request_synced;
  logic                  taken;
  logic [15:0]           left;
  logic                  pending_first;
  logic [6:0]            word_index;
  logic [6:0]            next_index;
  logic [6:0]            next_common_state;
  logic [INDEX_BITS-1:0] pin;
  logic [6:0]            seeded_index;
  logic [7:0]            phase_sum;
  logic [6:0]            phase_index;

  haglane_bit_sync request_sync (
    .clk   (clk),
    .rst_n (rst_n),
    .in    (request),
    .out   (request_synced)
  );

  assign clear = (state == IDLE) && (request_synced != taken);
  assign count = state == COUNT;
  assign first = count && pending_first;

  // track word index and common state
  assign next_index  = (word_index >= 7'd111) ? word_index - 7'd111 : word_index + 7'd16;
  assign phase_sum   = {1'b0, next_index} + {1'b0, common_phase};
  assign phase_index = (phase_sum >= 8'd127) ? 7'(phase_sum - 8'd127) : phase_sum[6:0];

  haglane_prbs_state common_antilog (
    .index (phase_index),
    .state (next_common_state)
  );

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      word_index   <= 7'd0;
      common_state <= 7'h40;
    end else begin
      word_index   <= next_index;
      common_state <= next_common_state;
    end
  end

  // convert seeded states, a pin a cycle
  haglane_prbs_index seeded_log (
    .state (seeded_states[pin*7 +: 7]),
    .index (seeded_index)
  );

  assign converted_phase = (seeded_index >= word_index) ? seeded_index - word_index
                         : 7'(8'd127 + {1'b0, seeded_index} - {1'b0, word_index});

  assign convert = (state == CONVERT) ? PINS'(1) << pin : '0;

  // settle, count, then acknowledge
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state         <= IDLE;
      taken         <= 1'b0;
      acknowledge   <= 1'b0;
      left          <= 16'd0;
      pending_first <= 1'b0;
      pin           <= '0;
    end else begin
      case (state)
        IDLE: begin
          if (clear) begin
            taken         <= request_synced;
            pending_first <= 1'b1;
            pin           <= '0;
            if (settle_words != 4'd0) begin
              left  <= {12'd0, settle_words};
              state <= SETTLE;
            end else if (words != 16'd0) begin
              left  <= words;
              state <= COUNT;
            end else begin
              state <= FINISH;
            end
          end
        end

        SETTLE: begin
          if (left == 16'd1) begin
            left <= words;
            if (words != 16'd0) state <= COUNT;
            else state <= FINISH;
          end else begin
            left <= left - 16'd1;
          end
        end

        COUNT: begin
          pending_first <= 1'b0;
          if (left != 16'd1) left <= left - 16'd1;
          else if (mode == SEED) state <= CONVERT;
          else state <= FINISH;
        end

        CONVERT: begin
          if (pin == INDEX_BITS'(PINS - 1)) state <= FINISH;
          else pin <= pin + 1'b1;
        end

        // Results have been stable for a cycle when the acknowledge toggles.
        default: begin
          acknowledge <= taken;
          state       <= IDLE;
        end
      endcase
    end
  end

endmodule
