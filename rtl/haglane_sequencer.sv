// Training sequencer

module haglane_sequencer #(
  parameter int PINS = 16
) (
  input  logic                  clk,
  input  logic                  rst_n,

  input  logic                  start,
  input  logic                  force_codes,
  input  logic [15:0]           timeout,
  input  logic [7:0]            window,
  input  logic [7:0]            scan_words,
  input  logic [15:0]           check_words,
  input  logic [7:0]            flush_words,
  input  logic [5:0]            clock_vref,
  input  logic                  duty_high,
  output logic                  pattern_write,
  output logic [1:0]            pattern_value,
  output logic                  clock_vref_write,
  output logic [5:0]            clock_vref_value,
  output logic [15:0]           result,
  output logic [15:0]           phase,
  output logic [31:0]           cycles,
  output logic                  busy,
  output logic                  done,

  output logic                  rx_reset,
  output logic                  cal,
  output logic                  clock_run,

  output logic                  request,
  input  logic                  acknowledge,
  output logic [2:0]            window_mode,
  output logic [15:0]           window_words,
  output logic [6:0]            common_phase,

  output logic [3:0]            step,
  output logic [3:0]            op,
  output logic                  clear,
  output logic                  result_valid,
  output logic                  finish,
  output logic [5:0]            point_deskew,
  output logic [5:0]            point_vref,
  output logic [5:0]            target_deskew,
  output logic [5:0]            target_vref,
  output logic                  walk,
  output logic [1:0]            deskew_select,
  output logic [1:0]            vref_select,
  output logic [1:0]            reference_select,
  output logic [7:0]            lock_limit,
  input  logic                  arrived,

  input  logic                  trims_finished,
  input  logic [PINS:0]         cal_crossed,
  input  logic [PINS:0]         cal_failed,
  input  logic                  reference_found,
  input  logic [5:0]            zero_skew,
  input  logic [6:0]            codes_per_ui,
  input  logic [PINS-1:0]       aligned,
  input  logic [PINS*7-1:0]     vote_phases,
  input  logic [PINS-1:0]       boxed,
  input  logic [PINS*8-1:0]     differences,
  input  logic [PINS-1:0]       difference_valid,
  input  logic [PINS-1:0]       locked,
  input  logic [PINS-1:0]       marker_found,
  input  logic [PINS:0]         flagged,
  input  logic [PINS:0]         trained,
  output logic                  status_clear,
  output logic [(PINS+1)*5-1:0] status_set
);

  // window modes
  localparam logic [2:0] ONES   = 3'd0;
  localparam logic [2:0] SEED   = 3'd1;
  localparam logic [2:0] PHASE  = 3'd2;
  localparam logic [2:0] CLOCK  = 3'd3;
  localparam logic [2:0] MARKER = 3'd4;

  // result consumers
  localparam logic [3:0] OP_NONE       = 4'd0;
  localparam logic [3:0] OP_CAL        = 4'd1;
  localparam logic [3:0] OP_REFERENCE  = 4'd2;
  localparam logic [3:0] OP_ALIGN      = 4'd3;
  localparam logic [3:0] OP_SCAN       = 4'd4;
  localparam logic [3:0] OP_ROW        = 4'd5;
  localparam logic [3:0] OP_COLUMN     = 4'd6;
  localparam logic [3:0] OP_CENTRE_ROW = 4'd7;
  localparam logic [3:0] OP_MARKER     = 4'd8;
  localparam logic [3:0] OP_CHECK      = 4'd9;

  // code targets
  localparam logic [1:0] HOLD  = 2'd0;
  localparam logic [1:0] POINT = 2'd1;
  localparam logic [1:0] OWN   = 2'd2;
  localparam logic [1:0] FINAL = 2'd3;

  // patterns
  localparam logic [1:0] PRBS7 = 2'd0;
  localparam logic [1:0] MARKS = 2'd1;
  localparam logic [1:0] DATA  = 2'd2;

  // The duty-cycle detector settles within 64 word cycles of a clock_vref step, the clock_vref
  // ladder within about 10 more, and its bit then takes two cycles through the synchroniser.
  localparam logic [6:0] DUTY_DWELL = 7'd96;

  // From the reset code 24 the walk reaches the lower rail, and at least 2.2 ps of duty-cycle
  // error a code at every corner covers the receiver's whole reach of about 45 ps.
  localparam logic [4:0] DUTY_STEPS = 5'd24;

  // status bits
  localparam int CAL_DONE = 0;
  localparam int CAL_FAIL = 1;
  localparam int ALIGNED  = 2;
  localparam int TRAINED  = 3;
  localparam int FLAGGED  = 4;

  typedef enum logic [1:0] {
    AXIS_DESKEW,
    AXIS_VREF,
    AXIS_SERPENTINE
  } axis_t;

  typedef enum logic [5:0] {
    IDLE,
    DELAY,
    WALK,
    WINDOW,
    WINDOW_WAIT,
    SWEEP_MOVE,
    SWEEP_WAIT,
    SWEEP_END,
    HOLD_CLOCK,
    RESET_RX,
    RELEASE_RX,
    RUN_CLOCK,
    DUTY_START,
    DUTY_FIRST,
    DUTY_STEP,
    DUTY_CHECK,
    DUTY_END,
    CAL_START,
    CAL_WINDOW,
    CAL_NEXT,
    REFERENCE_START,
    REFERENCE_SWEEP,
    REFERENCE_DONE,
    ALIGN_START,
    VOTE,
    VOTE_WAIT,
    SCAN_START,
    SCAN_SWEEP,
    SCAN_DONE,
    CLOCK_START,
    CLOCK_FIRST,
    CLOCK_STEP,
    CLOCK_SWEEP,
    CLOCK_MEASURE,
    CLOCK_DECIDE,
    CLOCK_PARK,
    CENTRE_START,
    CENTRE_COLUMN,
    CENTRE_MIDDLE,
    CENTRE_ROW,
    CENTRE_LOCK,
    CENTRE_PARK,
    MARKER_START,
    MARKER_WINDOW,
    MARKER_DONE,
    CHECK_START,
    CHECK_WINDOW,
    CHECK_DONE,
    FAIL
  } state_t;

  state_t            state;
  state_t            after;
  axis_t             axis;
  logic              sweep_up;
  logic [6:0]        delay_left;
  logic [15:0]       timer;
  logic              error;
  logic              duty_limit;
  logic [30:0]       word_cycles;
  logic              window_done;
  logic              row_end;
  logic              last_point;
  logic              advance;
  logic              next_row;
  logic              timed_out;
  logic              clock_step;
  logic              clock_park;
  logic              cal_update;
  logic              vote_update;
  logic              scan_update;
  logic              lock_update;
  logic              marker_update;
  logic              fail_update;

  logic              vote_start;
  logic              vote_busy;
  logic              vote_found;
  logic [6:0]        vote_common;

  logic              median_start;
  logic              median_busy;
  logic [4:0]        median_count;
  logic signed [8:0] median_sum;
  logic [8:0]        median_size;
  logic [8:0]        last_size;
  logic signed [8:0] last_sum;
  logic [8:0]        best_size;
  logic [5:0]        best_code;
  logic              clock_up;
  logic [4:0]        clock_steps;
  logic              reversed;
  logic              improved;

  haglane_phase_vote #(.PINS(PINS)) vote (
    .clk    (clk),
    .rst_n  (rst_n),
    .start  (vote_start),
    .phases (vote_phases),
    .valid  (aligned),
    .busy   (vote_busy),
    .found  (vote_found),
    .common (vote_common)
  );

  haglane_median #(.PINS(PINS)) median (
    .clk        (clk),
    .rst_n      (rst_n),
    .start      (median_start),
    .values     (differences),
    .valid      (difference_valid),
    .busy       (median_busy),
    .count      (median_count),
    .middle_sum (median_sum)
  );

  assign window_done = acknowledge == request;
  assign timed_out   = timer >= timeout;
  assign row_end     = sweep_up ? point_deskew == 6'd63 : point_deskew == 6'd0;

  assign last_point = (axis == AXIS_DESKEW) ? row_end
                    : (axis == AXIS_VREF) ? point_vref == 6'd63 : row_end && point_vref == 6'd63;

  // The next point is set in the cycle that takes the result, so the codes step at once.
  assign advance       = state == SWEEP_WAIT && window_done && !last_point;
  assign next_row      = axis == AXIS_VREF || (axis == AXIS_SERPENTINE && row_end);
  assign target_vref   = (advance && next_row) ? point_vref + 6'd1 : point_vref;
  assign target_deskew = (advance && !next_row) ? (sweep_up ? point_deskew + 6'd1 : point_deskew - 6'd1)
                       : point_deskew;

  assign median_size = median_sum[8] ? 9'(-median_sum) : 9'(median_sum);
  assign last_size   = last_sum[8] ? 9'(-last_sum) : 9'(last_sum);

  // convert the lock window to half codes
  assign lock_limit = 8'(({7'd0, window} * {8'd0, codes_per_ui}) >> 7);

  assign result = {3'd0, codes_per_ui, zero_skew};
  assign phase  = {step, duty_high, busy, done, error, duty_limit, common_phase};
  assign cycles = {word_cycles, 1'b0};

  // decode strobes
  assign result_valid = (state == WINDOW_WAIT || state == SWEEP_WAIT) && window_done;
  assign finish       = state == SWEEP_END;
  assign walk         = state == WALK || state == SWEEP_MOVE || advance;
  assign vote_start   = state == VOTE;
  assign median_start = state == CLOCK_START || state == CLOCK_MEASURE;
  assign status_clear = state == IDLE && start;

  // switch the pattern
  assign pattern_write = state == HOLD_CLOCK || state == MARKER_DONE || state == FAIL
                      || state == MARKER_START || state == CHECK_DONE;
  assign pattern_value = (state == MARKER_START) ? MARKS : (state == CHECK_DONE) ? DATA : PRBS7;

  // step clock_vref
  assign clock_step = ((state == CLOCK_STEP && clock_steps != 5'd16)
                    || (state == DUTY_STEP && clock_steps != DUTY_STEPS))
                   && !force_codes && !(clock_up && clock_vref == 6'd63) && !(!clock_up && clock_vref == 6'd0);
  assign clock_park = state == CLOCK_PARK && !force_codes && clock_vref != best_code;

  assign clock_vref_write = clock_step || clock_park;
  assign clock_vref_value = clock_step ? (clock_up ? clock_vref + 6'd1 : clock_vref - 6'd1)
                          : clock_park ? ((best_code > clock_vref) ? clock_vref + 6'd1 : clock_vref - 6'd1)
                          : clock_vref;

  // decode the status updates
  assign cal_update    = state == CAL_NEXT && trims_finished;
  assign vote_update   = state == VOTE_WAIT && !vote_busy;
  assign scan_update   = state == SCAN_DONE;
  assign lock_update   = state == CENTRE_LOCK;
  assign marker_update = state == MARKER_DONE;
  assign fail_update   = state == FAIL;

  // set status bits
  for (genvar pin = 0; pin <= PINS; pin++) begin : status_bits
    assign status_set[pin*5 + CAL_DONE] = cal_update && cal_crossed[pin];
    assign status_set[pin*5 + CAL_FAIL] = cal_update && cal_failed[pin];

    if (pin < PINS) begin : data
      assign status_set[pin*5 + ALIGNED] = vote_update && aligned[pin];
      assign status_set[pin*5 + TRAINED] = lock_update && !flagged[pin] && locked[pin];
      assign status_set[pin*5 + FLAGGED] = (vote_update && !aligned[pin])
                                        || (scan_update && !flagged[pin] && !boxed[pin])
                                        || (lock_update && !flagged[pin] && !locked[pin])
                                        || (marker_update && !flagged[pin] && !marker_found[pin])
                                        || (fail_update && !trained[pin]);
    end else begin : reference
      assign status_set[pin*5 + ALIGNED] = 1'b0;
      assign status_set[pin*5 + TRAINED] = state == REFERENCE_DONE && reference_found;
      assign status_set[pin*5 + FLAGGED] = fail_update && !trained[pin];

      // The sequencer never reads the reference flag.
      logic unused;
      assign unused = flagged[pin];
    end
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state            <= IDLE;
      after            <= IDLE;
      axis             <= AXIS_DESKEW;
      sweep_up         <= 1'b1;
      delay_left       <= 7'd0;
      timer            <= 16'd0;
      error            <= 1'b0;
      duty_limit       <= 1'b0;
      word_cycles      <= 31'd0;
      busy             <= 1'b0;
      done             <= 1'b0;
      rx_reset         <= 1'b1;
      cal              <= 1'b0;
      clock_run        <= 1'b0;
      request          <= 1'b0;
      window_mode      <= ONES;
      window_words     <= 16'd0;
      common_phase     <= 7'd0;
      step             <= 4'd0;
      op               <= OP_NONE;
      point_deskew     <= 6'd0;
      point_vref       <= 6'd0;
      deskew_select    <= HOLD;
      vref_select      <= HOLD;
      reference_select <= HOLD;
      last_sum         <= 9'sd0;
      best_size        <= 9'd0;
      best_code        <= 6'd0;
      clock_up         <= 1'b1;
      clock_steps      <= 5'd0;
      reversed         <= 1'b0;
      improved         <= 1'b0;
      clear            <= 1'b0;
    end else begin
      // clear after setting op
      clear <= state == CAL_START || state == REFERENCE_START || state == ALIGN_START
            || state == SCAN_START || state == CLOCK_SWEEP || state == CENTRE_COLUMN
            || state == CENTRE_ROW;

      if (busy && word_cycles != '1) word_cycles <= word_cycles + 31'd1;

      case (state)
        IDLE: begin
          if (start) begin
            busy        <= 1'b1;
            done        <= 1'b0;
            error       <= 1'b0;
            duty_limit  <= 1'b0;
            word_cycles <= 31'd0;
            step        <= 4'd1;
            state       <= HOLD_CLOCK;
          end
        end

        // wait, walk, window, sweep
        DELAY: begin
          if (delay_left == 7'd0) state <= after;
          else delay_left <= delay_left - 7'd1;
        end

        WALK: begin
          if (arrived) state <= after;
        end

        WINDOW: begin
          request <= !request;
          timer   <= 16'd0;
          state   <= WINDOW_WAIT;
        end

        WINDOW_WAIT: begin
          if (window_done) state <= after;
          else if (timed_out) state <= FAIL;
          else timer <= timer + 16'd1;
        end

        SWEEP_MOVE: begin
          if (arrived) begin
            request <= !request;
            timer   <= 16'd0;
            state   <= SWEEP_WAIT;
          end
        end

        SWEEP_WAIT: begin
          if (window_done) begin
            if (last_point) begin
              state <= SWEEP_END;
            end else begin
              point_deskew <= target_deskew;
              point_vref   <= target_vref;
              if (axis == AXIS_SERPENTINE && row_end) sweep_up <= !sweep_up;
              if (arrived) begin
                request <= !request;
                timer   <= 16'd0;
              end else begin
                state <= SWEEP_MOVE;
              end
            end
          end else if (timed_out) begin
            state <= FAIL;
          end else begin
            timer <= timer + 16'd1;
          end
        end

        SWEEP_END: state <= after;

        // start up the RX side
        HOLD_CLOCK: begin
          clock_run        <= 1'b0;
          cal              <= 1'b0;
          op               <= OP_NONE;
          deskew_select    <= HOLD;
          vref_select      <= HOLD;
          reference_select <= HOLD;
          delay_left       <= 7'd16;
          after            <= RESET_RX;
          state            <= DELAY;
        end

        RESET_RX: begin
          rx_reset   <= 1'b1;
          request    <= 1'b0;
          delay_left <= 7'd16;
          after      <= DUTY_START;
          state      <= DELAY;
          if (force_codes) after <= RELEASE_RX;
        end

        // centre clock_vref on the duty-cycle detector
        // The clock runs while every divider is still held in reset, because a receiver sample's
        // duty-cycle error at the reset code can stop the deskewed clocks and cost them counts.
        DUTY_START: begin
          clock_run  <= 1'b1;
          delay_left <= DUTY_DWELL;
          after      <= DUTY_FIRST;
          state      <= DELAY;
        end

        // The first reading sets the direction, and the walk stops at the first reading against it.
        DUTY_FIRST: begin
          clock_up    <= duty_high;
          clock_steps <= 5'd0;
          state       <= DUTY_STEP;
        end

        DUTY_STEP: begin
          if (clock_vref_write) begin
            clock_steps <= clock_steps + 5'd1;
            delay_left  <= DUTY_DWELL;
            after       <= DUTY_CHECK;
            state       <= DELAY;
          end else begin
            duty_limit <= 1'b1;
            state      <= DUTY_END;
          end
        end

        DUTY_CHECK: begin
          if (duty_high != clock_up) state <= DUTY_END;
          else state <= DUTY_STEP;
        end

        // hold the clock again before the dividers leave reset
        DUTY_END: begin
          clock_run  <= 1'b0;
          delay_left <= 7'd16;
          after      <= RELEASE_RX;
          state      <= DELAY;
        end

        RELEASE_RX: begin
          rx_reset   <= 1'b0;
          delay_left <= 7'd16;
          after      <= RUN_CLOCK;
          state      <= DELAY;
        end

        RUN_CLOCK: begin
          clock_run  <= 1'b1;
          delay_left <= 7'd64;
          after      <= CAL_START;
          state      <= DELAY;
          if (force_codes) after <= MARKER_START;
        end

        // calibrate offsets
        CAL_START: begin
          step  <= 4'd2;
          cal   <= 1'b1;
          op    <= OP_CAL;
          state <= CAL_WINDOW;
        end

        CAL_WINDOW: begin
          window_mode  <= ONES;
          window_words <= {8'd0, scan_words};
          after        <= CAL_NEXT;
          state        <= WINDOW;
        end

        CAL_NEXT: begin
          if (trims_finished) begin
            cal   <= 1'b0;
            state <= REFERENCE_START;
          end else begin
            state <= CAL_WINDOW;
          end
        end

        // find the zero-skew code
        REFERENCE_START: begin
          step             <= 4'd3;
          op               <= OP_REFERENCE;
          point_deskew     <= 6'd0;
          deskew_select    <= POINT;
          reference_select <= POINT;
          after            <= REFERENCE_SWEEP;
          state            <= WALK;
        end

        REFERENCE_SWEEP: begin
          deskew_select <= HOLD;
          window_mode   <= CLOCK;
          window_words  <= {8'd0, scan_words};
          axis          <= AXIS_DESKEW;
          sweep_up      <= 1'b1;
          after         <= REFERENCE_DONE;
          state         <= SWEEP_MOVE;
        end

        REFERENCE_DONE: begin
          if (!reference_found) begin
            state <= FAIL;
          end else begin
            reference_select <= OWN;
            after            <= ALIGN_START;
            state            <= WALK;
          end
        end

        // align and vote
        ALIGN_START: begin
          step             <= 4'd4;
          op               <= OP_ALIGN;
          reference_select <= HOLD;
          deskew_select    <= POINT;
          point_deskew     <= 6'd0;
          window_mode      <= SEED;
          axis             <= AXIS_DESKEW;
          sweep_up         <= 1'b1;
          after            <= VOTE;
          state            <= SWEEP_MOVE;
        end

        VOTE: state <= VOTE_WAIT;

        VOTE_WAIT: begin
          if (!vote_busy) begin
            common_phase <= vote_common;
            if (vote_found) state <= SCAN_START;
            else state <= FAIL;
          end
        end

        // scan the eyes
        SCAN_START: begin
          step          <= 4'd5;
          op            <= OP_SCAN;
          point_deskew  <= 6'd0;
          point_vref    <= 6'd0;
          deskew_select <= POINT;
          vref_select   <= POINT;
          window_mode   <= PHASE;
          after         <= SCAN_SWEEP;
          state         <= WALK;
        end

        SCAN_SWEEP: begin
          axis     <= AXIS_SERPENTINE;
          sweep_up <= 1'b1;
          after    <= SCAN_DONE;
          state    <= SWEEP_MOVE;
        end

        SCAN_DONE: state <= CLOCK_START;

        // centre the clock reference
        CLOCK_START: begin
          step  <= 4'd6;
          state <= CLOCK_FIRST;
        end

        CLOCK_FIRST: begin
          if (!median_busy) begin
            if (median_count == 5'd0 || median_sum == 9'sd0 || force_codes) begin
              state <= CENTRE_START;
            end else begin
              best_code   <= clock_vref;
              best_size   <= median_size;
              last_sum    <= median_sum;
              clock_up    <= 1'b1;
              clock_steps <= 5'd0;
              reversed    <= 1'b0;
              improved    <= 1'b0;
              state       <= CLOCK_STEP;
            end
          end
        end

        CLOCK_STEP: begin
          if (clock_vref_write) begin
            clock_steps   <= clock_steps + 5'd1;
            op            <= OP_ROW;
            deskew_select <= HOLD;
            vref_select   <= OWN;
            after         <= CLOCK_SWEEP;
            state         <= WALK;
          end else begin
            state <= CLOCK_PARK;
          end
        end

        CLOCK_SWEEP: begin
          deskew_select <= POINT;
          vref_select   <= HOLD;
          axis          <= AXIS_DESKEW;
          sweep_up      <= point_deskew == 6'd0;
          after         <= CLOCK_MEASURE;
          state         <= SWEEP_MOVE;
        end

        CLOCK_MEASURE: state <= CLOCK_DECIDE;

        CLOCK_DECIDE: begin
          if (!median_busy) begin
            last_sum <= median_sum;
            if (median_count != 5'd0 && median_size < best_size) begin
              best_code <= clock_vref;
              best_size <= median_size;
            end
            if (median_size < last_size) improved <= 1'b1;
            // A step can leave the median unchanged, so the direction is reversed once on the
            // first growth seen before any shrink, not only after the first step.
            if (median_count == 5'd0 || median_sum == 9'sd0 || median_sum[8] != last_sum[8]) begin
              state <= CLOCK_PARK;
            end else if (median_size > last_size) begin
              if (!improved && !reversed) begin
                clock_up <= !clock_up;
                reversed <= 1'b1;
                state    <= CLOCK_STEP;
              end else begin
                state <= CLOCK_PARK;
              end
            end else begin
              state <= CLOCK_STEP;
            end
          end
        end

        CLOCK_PARK: begin
          if (!clock_vref_write) state <= CENTRE_START;
        end

        // centre each pin
        CENTRE_START: begin
          step          <= 4'd7;
          deskew_select <= HOLD;
          vref_select   <= OWN;
          after         <= CENTRE_COLUMN;
          state         <= WALK;
        end

        CENTRE_COLUMN: begin
          op            <= OP_COLUMN;
          deskew_select <= POINT;
          vref_select   <= HOLD;
          window_mode   <= PHASE;
          axis          <= AXIS_DESKEW;
          sweep_up      <= point_deskew == 6'd0;
          after         <= CENTRE_MIDDLE;
          state         <= SWEEP_MOVE;
        end

        CENTRE_MIDDLE: begin
          deskew_select <= OWN;
          vref_select   <= POINT;
          point_vref    <= 6'd0;
          after         <= CENTRE_ROW;
          state         <= WALK;
        end

        CENTRE_ROW: begin
          op            <= OP_CENTRE_ROW;
          deskew_select <= HOLD;
          vref_select   <= POINT;
          axis          <= AXIS_VREF;
          after         <= CENTRE_LOCK;
          state         <= SWEEP_MOVE;
        end

        CENTRE_LOCK: state <= CENTRE_PARK;

        CENTRE_PARK: begin
          deskew_select <= FINAL;
          vref_select   <= FINAL;
          after         <= MARKER_START;
          state         <= WALK;
        end

        // The first marker window only flushes the pattern change through the channel and pipeline.
        MARKER_START: begin
          step          <= 4'd8;
          op            <= OP_NONE;
          deskew_select <= HOLD;
          vref_select   <= HOLD;
          window_mode   <= MARKER;
          window_words  <= {8'd0, flush_words};
          after         <= MARKER_WINDOW;
          state         <= WINDOW;
        end

        MARKER_WINDOW: begin
          op           <= OP_MARKER;
          window_words <= {8'd0, scan_words};
          after        <= MARKER_DONE;
          state <= WINDOW;
        end

        MARKER_DONE: state <= CHECK_START;

        // check the trained codes after a flush
        CHECK_START: begin
          step         <= 4'd9;
          op           <= OP_NONE;
          window_mode  <= force_codes ? SEED : PHASE;
          window_words <= {8'd0, flush_words};
          after        <= CHECK_WINDOW;
          state        <= WINDOW;
        end

        CHECK_WINDOW: begin
          op           <= OP_CHECK;
          window_words <= check_words;
          after        <= CHECK_DONE;
          state        <= WINDOW;
        end

        CHECK_DONE: begin
          op    <= OP_NONE;
          done  <= 1'b1;
          busy  <= 1'b0;
          state <= IDLE;
        end

        FAIL: begin
          error            <= 1'b1;
          cal              <= 1'b0;
          op               <= OP_NONE;
          deskew_select    <= HOLD;
          vref_select      <= HOLD;
          reference_select <= HOLD;
          done             <= 1'b1;
          busy             <= 1'b0;
          state            <= IDLE;
        end

        default: state <= IDLE;
      endcase
    end
  end

endmodule
