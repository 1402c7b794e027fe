// RX unit of one pin

module haglane_rx_unit #(
  parameter int          PIN       = 0,
  parameter bit          REFERENCE = 1'b0,
  parameter logic [15:0] MARKER    = 16'hDC7A
) (
  input  logic        clk_rx,
  input  logic        clk_rx_word,
  input  logic        rst_fast_n,
  input  logic        rst_word_n,
  input  logic [7:0]  rx_byte,
  input  logic [2:0]  mode,
  input  logic [6:0]  common_state,
  input  logic [3:0]  shift,
  input  logic        window_clear,
  input  logic        window_count,
  input  logic        window_first,
  input  logic        convert,
  input  logic [6:0]  converted_phase,
  output logic [6:0]  seeded_state,
  output logic [15:0] rx_data,
  output logic [15:0] count_even,
  output logic [15:0] count_odd,
  output logic [6:0]  aux,
  output logic        flag
);

  localparam logic [2:0] ONES          = 3'd0;
  localparam logic [2:0] SEED          = 3'd1;
  localparam logic [2:0] PHASE         = 3'd2;
  localparam logic [2:0] MARKER_SEARCH = 3'd4;

  // list every state advanced by a number of bits
  function automatic logic [128*7-1:0] advance_table(input int steps);
    logic [128*7-1:0] states;
    logic [6:0]       probe;
    for (int state = 0; state < 128; state++) begin
      probe = 7'(state);
      for (int n = 0; n < steps; n++) probe = {probe[1] ^ probe[0], probe[6:1]};
      states[state*7 +: 7] = probe;
    end
    return states;
  endfunction

  logic [7:0]  newest;
  logic [7:0]  older;
  logic [15:0] current;
  logic [15:0] previous;

  // gather bytes, first one low
  always_ff @(posedge clk_rx or negedge rst_fast_n) begin
    if (!rst_fast_n) begin
      newest <= 8'h00;
      older  <= 8'h00;
    end else begin
      newest <= rx_byte;
      older  <= newest;
    end
  end

  // The counting is written inside the clocked blocks with local variables, which are set before
  // the reset branch so synthesis sees no state in them. Icarus then adds up each word once
  // instead of rippling every input change through a chain of adders.
  if (REFERENCE) begin : reference

    always_ff @(posedge clk_rx_word or negedge rst_word_n) begin
      logic        polarity;
      logic [15:0] counted;
      logic [3:0]  add_even;
      logic [3:0]  add_odd;
      logic [16:0] total_even;
      logic [16:0] total_odd;

      // count ones or clock errors, polarity from the first bit
      polarity   = window_first ? current[0] : aux[0];
      counted    = (mode == ONES) ? current : current ^ {8{~polarity, polarity}};
      add_even   = window_count ? 4'(counted[0]) + 4'(counted[2]) + 4'(counted[4]) + 4'(counted[6])
                                + 4'(counted[8]) + 4'(counted[10]) + 4'(counted[12]) + 4'(counted[14])
                                : 4'd0;
      add_odd    = window_count ? 4'(counted[1]) + 4'(counted[3]) + 4'(counted[5]) + 4'(counted[7])
                                + 4'(counted[9]) + 4'(counted[11]) + 4'(counted[13]) + 4'(counted[15])
                                : 4'd0;
      total_even = {1'b0, count_even} + {13'd0, add_even};
      total_odd  = {1'b0, count_odd} + {13'd0, add_odd};

      if (!rst_word_n) begin
        current    <= 16'h0000;
        previous   <= 16'h0000;
        count_even <= 16'h0000;
        count_odd  <= 16'h0000;
        aux        <= 7'd0;
        flag       <= 1'b0;
      end else begin
        current  <= {newest, older};
        previous <= current;

        // accumulate, saturating at 16 bits
        if (window_clear) begin
          count_even <= 16'h0000;
          count_odd  <= 16'h0000;
          aux        <= 7'd0;
          flag       <= 1'b0;
        end else if (window_count) begin
          count_even <= total_even[16] ? 16'hFFFF : total_even[15:0];
          count_odd  <= total_odd[16] ? 16'hFFFF : total_odd[15:0];
          if (window_first && mode != ONES) begin
            aux  <= {6'd0, current[0]};
            flag <= 1'b0;
          end
        end
      end
    end

    assign rx_data      = 16'h0000;
    assign seeded_state = 7'h40;

    // The reference has no user path.
    logic unused;
    assign unused = ^{previous, shift, common_state, convert, converted_phase};

  end else begin : data

    logic [6:0]  phase_state;
    logic [6:0]  checked_state;
    logic [15:0] expected_word;
    logic [6:0]  expected_next;
    logic [15:0] seed_word;
    logic [6:0]  seed_next;
    logic [31:0] pair;
    logic        seed_first;
    logic        count_bits;
    logic        count_marks;
    logic        hit;
    logic [3:0]  hit_shift;

    // The table is linear in the state, so synthesis reduces it to a few gates.
    localparam logic [128*7-1:0] OFFSET_STATES = advance_table((11 * PIN) % 127);

    // advance the common state 11 bits a pin
    assign phase_state = OFFSET_STATES[common_state*7 +: 7];

    assign checked_state = (mode == SEED) ? seeded_state : phase_state;

    haglane_prbs_word expand (
      .state      (checked_state),
      .word       (expected_word),
      .next_state (expected_next)
    );

    haglane_prbs_word seed_expand (
      .state      (current[6:0]),
      .word       (seed_word),
      .next_state (seed_next)
    );

    assign pair = {current, previous};

    // decode the window
    assign seed_first  = window_count && window_first && mode == SEED;
    assign count_bits  = window_count && (mode == ONES || mode == PHASE || (mode == SEED && !window_first));
    assign count_marks = window_count && mode == MARKER_SEARCH;

    // search every shift for the marker, lowest first
    always_comb begin
      hit       = 1'b0;
      hit_shift = 4'd0;
      if (count_marks) begin
        for (int s = 15; s >= 0; s--) begin
          if (pair[s +: 16] == MARKER) begin
            hit       = 1'b1;
            hit_shift = 4'(s);
          end
        end
      end
    end

    always_ff @(posedge clk_rx_word or negedge rst_word_n) begin
      logic        same_shift;
      logic [15:0] counted;
      logic [3:0]  add_even;
      logic [3:0]  add_odd;
      logic [16:0] total_even;
      logic [16:0] total_odd;

      // count ones, errors or matches at even and at odd positions
      same_shift = !flag || hit_shift == aux[3:0];
      counted    = (mode == ONES) ? current : current ^ expected_word;
      add_even   = count_bits ? 4'(counted[0]) + 4'(counted[2]) + 4'(counted[4]) + 4'(counted[6])
                              + 4'(counted[8]) + 4'(counted[10]) + 4'(counted[12]) + 4'(counted[14])
                              : {3'd0, hit && same_shift};
      add_odd    = count_bits ? 4'(counted[1]) + 4'(counted[3]) + 4'(counted[5]) + 4'(counted[7])
                              + 4'(counted[9]) + 4'(counted[11]) + 4'(counted[13]) + 4'(counted[15])
                              : {3'd0, hit && !same_shift};
      total_even = {1'b0, count_even} + {13'd0, add_even};
      total_odd  = {1'b0, count_odd} + {13'd0, add_odd};

      if (!rst_word_n) begin
        current      <= 16'h0000;
        previous     <= 16'h0000;
        rx_data      <= 16'h0000;
        seeded_state <= 7'h40;
        count_even   <= 16'h0000;
        count_odd    <= 16'h0000;
        aux          <= 7'd0;
        flag         <= 1'b0;
      end else begin
        current  <= {newest, older};
        previous <= current;

        // shift the user path
        rx_data <= 16'(pair >> shift);

        // seed, then run a word a cycle
        seeded_state <= seed_first ? seed_next : expected_next;

        // accumulate, saturating at 16 bits
        if (window_clear) begin
          count_even <= 16'h0000;
          count_odd  <= 16'h0000;
          aux        <= 7'd0;
          flag       <= 1'b0;
        end else begin
          count_even <= total_even[16] ? 16'hFFFF : total_even[15:0];
          count_odd  <= total_odd[16] ? 16'hFFFF : total_odd[15:0];

          // capture phase, polarity or shift
          if (convert) begin
            aux <= converted_phase;
          end else if (seed_first) begin
            aux  <= 7'd0;
            flag <= current[6:0] != 7'd0;
          end else if (hit && !flag) begin
            aux  <= {3'd0, hit_shift};
            flag <= 1'b1;
          end
        end
      end
    end

    logic unused;
    assign unused = ^seed_word;

  end

endmodule
