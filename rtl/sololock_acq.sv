// ===========================================================================
// sololock_acq.sv : frequency acquisition, VCO band and preset code
// ===========================================================================
// From en in acq mode the logic holds the phase loop open, chooses the band
// whose frequency at mid code lies nearest the reference, then searches the
// preset code, and releases the loop with the output within E of the
// reference. A window counts both edges of fb8 against ref8; over L ref8
// cycles its error H = fb8 edges - 2 L lies within (2 e L - 2, 2 e L + 2)
// for a relative frequency error e: one edge from the two ends' samples,
// one from the DAC's settling left after each wait. A window therefore
// decides a sign at |H| >= 2, and proves |e| < E once (|H| + 2) / 2 L <= E.

module sololock_acq #(
  // 1 / E, E being half the phase loop's pull-in: 0.5% until it is measured
  parameter int unsigned ERROR_INVERSE = 200,
  // DAC time constant into the filter times ln 2: the wait that halves a
  // step's residue, in ref8 cycles (8 ns). Set for the first DAC's 0.39 us;
  // the buffered DAC measures 0.18-0.26 us into the filter (dac_check), so
  // each wait is about half as long again as it needs to be
  parameter int unsigned TAU_LN2       = 34
) (
  input  wire        ref8,     // reference / 8, 125 MHz
  input  wire        fb8,      // clk0 / 8, up to 225 MHz
  input  wire        refp,     // reference present, asynchronous
  input  wire        en,       // macro enable, asynchronous
  input  wire        acq_en,   // acquisition mode, taken as en rises
  input  wire        rst_n,    // asynchronous, active low
  input  wire  [1:0] band_pin, // the macro's band pins, passed through in pin mode
  output logic [1:0] band,
  output logic [6:0] code,     // DAC: 0 -> 0.55 V, 127 -> 1.05 V
  output logic       hold,     // keeps the phase loop open
  output logic       done,
  output logic       acq       // mode taken at en, for the selectors
);

  // -------------------------------------------------------------------------
  // window lengths and waits, in ref8 cycles
  // -------------------------------------------------------------------------
  // DAC from either end of its range to mid code within one step (4.2 tau)
  localparam int unsigned FIRST_WAIT    = 6 * TAU_LN2;
  // band plates recharged, count pipeline refilled
  localparam int unsigned BAND_WAIT     = 8;
  // band at mid code: bands lie 8-12% apart, a window reads to 3%
  localparam int unsigned BAND_WINDOW   = 32;
  // two synchroniser flops, the conversion and the step's register behind
  // the count
  localparam int unsigned PIPE_WAIT     = 5;
  // reference-present samples in a row before a window starts
  localparam int unsigned ARM_SAMPLES   = 2;
  // A search step of 2^k codes (at most 0.8% of frequency each) leaves
  // 0.25 * 2^k counts of settling in a window; waiting tau ln(2^(k-1))
  // leaves half a count (one edge), so bit k waits PIPE_WAIT + (k - 1) TAU_LN2.
  // Edges of evidence for a sign:
  localparam int unsigned DECIDE        = 2;
  // a window with H = 0 at 1 / E cycles or |H| = 1 at 1.5 / E proves |e| < E;
  // no window of the search outlasts the second
  localparam int unsigned ACCEPT_EQUAL  = ERROR_INVERSE;
  localparam int unsigned ACCEPT_NEAR   = (3 * ERROR_INVERSE + 1) / 2;
  // The last two codes share one window, alternating each segment, with no
  // sample between them: H over both is 2 e_mid L within 1.5 edges (samples,
  // the first switch), e_mid the error at the mid-point, so its sign names the
  // nearer code; a tie leaves both within half a step plus 0.75 / L, inside
  // E for a step up to 0.8% with 768 cycles. A segment of about tau keeps the
  // DAC's ripple at a quarter step.
  localparam int unsigned SEGMENT_BITS  = 5;
  localparam int unsigned SEGMENTS      = 24;
  // the last search step (one code) settled to a tenth of a count
  localparam int unsigned PAIR_WAIT     = 3 * TAU_LN2 / 2;
  // the chosen code, after the pair's alternation, settles to 0.14 of a step
  localparam int unsigned FINAL_WAIT    = 3 * TAU_LN2;

  // fb8 over ref8 is below 2 (1.67 GHz against 0.9 GHz), so at most three
  // counts of each edge pass between samples: four bits cross, and wrap
  // harmlessly
  localparam int unsigned GRAY_W   = 4;
  // the longest window, the pair's, holds fewer than 2^10 cycles and at
  // most four times as many edges
  localparam int unsigned LENGTH_W = 10;
  localparam int unsigned COUNT_W  = 12;
  localparam int unsigned WAIT_W   = 8;

  localparam logic [6:0] MID_CODE = 7'd64;

  // -------------------------------------------------------------------------
  // mode, taken as en rises
  // -------------------------------------------------------------------------
  // en clocks this one flop, so the selectors and hold change with en itself,
  // before the qualifier can release the loop (five reference edges); a
  // change of acq_en while en is high waits for the next en.
  logic mode;

  always_ff @(posedge en or negedge rst_n)
    if (!rst_n)
      mode <= 1'b0;
    else
      mode <= acq_en;

  assign acq  = mode;
  assign hold = mode & ~done;

  // -------------------------------------------------------------------------
  // feedback count in the fb8 domain, Gray-coded
  // -------------------------------------------------------------------------
  logic clear_n;
  assign clear_n = rst_n & en;

  logic [1:0] fb_reset;

  always_ff @(posedge fb8 or negedge clear_n)
    if (!clear_n)
      fb_reset <= '0;
    else
      fb_reset <= {fb_reset[0], 1'b1};

  logic [GRAY_W-1:0] rise_count, rise_next, rise_gray;
  logic [GRAY_W-1:0] fall_count, fall_next, fall_gray;

  assign rise_next = rise_count + 1'b1;
  assign fall_next = fall_count + 1'b1;

  // each Gray register changes one bit per edge
  always_ff @(posedge fb8 or negedge fb_reset[1])
    if (!fb_reset[1]) begin
      rise_count <= '0;
      rise_gray  <= '0;
    end else begin
      rise_count <= rise_next;
      rise_gray  <= rise_next ^ (rise_next >> 1);
    end

  // falling edges halve the count's error; fb8 is a divider's 50% output
  always_ff @(negedge fb8 or negedge fb_reset[1])
    if (!fb_reset[1]) begin
      fall_count <= '0;
      fall_gray  <= '0;
    end else begin
      fall_count <= fall_next;
      fall_gray  <= fall_next ^ (fall_next >> 1);
    end

  // -------------------------------------------------------------------------
  // ref8 domain reset: asynchronous on, synchronous off
  // -------------------------------------------------------------------------
  logic [1:0] reset_sync;

  always_ff @(posedge ref8 or negedge clear_n)
    if (!clear_n)
      reset_sync <= '0;
    else
      reset_sync <= {reset_sync[0], 1'b1};

  logic ref_rst_n;
  assign ref_rst_n = reset_sync[1];

  // -------------------------------------------------------------------------
  // reference present
  // -------------------------------------------------------------------------
  // A lost reference also stops ref8, so its flag clears these flops without
  // a clock: the first ref8 edges after it returns read it low.
  logic present_clear_n;
  logic [1:0] present_sync;

  assign present_clear_n = clear_n & refp;

  always_ff @(posedge ref8 or negedge present_clear_n)
    if (!present_clear_n)
      present_sync <= '0;
    else
      present_sync <= {present_sync[0], 1'b1};

  logic present;
  assign present = present_sync[1];

  // -------------------------------------------------------------------------
  // counts across: two flops each, Gray to binary, edges since the last ref8
  // -------------------------------------------------------------------------
  logic [GRAY_W-1:0] rise_meta, rise_sync, rise_seen, rise_binary;
  logic [GRAY_W-1:0] fall_meta, fall_sync, fall_seen, fall_binary;
  logic [GRAY_W:0]   fb_step, fb_step_q;
  logic [1:0] mode_sync;

  // each binary bit is the parity of the Gray bits at and above it
  function automatic logic [GRAY_W-1:0] binary_of(input logic [GRAY_W-1:0] gray);
    logic [GRAY_W-1:0] value;
    value = gray;
    for (int shift = 1; shift < GRAY_W; shift++)
      value = value ^ (gray >> shift);
    return value;
  endfunction

  assign rise_binary = binary_of(rise_sync);
  assign fall_binary = binary_of(fall_sync);
  assign fb_step = (GRAY_W+1)'(GRAY_W'(rise_binary - rise_seen)) + (GRAY_W+1)'(GRAY_W'(fall_binary - fall_seen));

  always_ff @(posedge ref8 or negedge ref_rst_n)
    if (!ref_rst_n) begin
      rise_meta <= '0;
      rise_sync <= '0;
      rise_seen <= '0;
      fall_meta <= '0;
      fall_sync <= '0;
      fall_seen <= '0;
      fb_step_q <= '0;
      mode_sync <= '0;
    end else begin
      rise_meta <= rise_gray;
      rise_sync <= rise_meta;
      rise_seen <= rise_binary;
      fall_meta <= fall_gray;
      fall_sync <= fall_meta;
      fall_seen <= fall_binary;
      // registered, so that no conversion and window sum share a cycle;
      // a window's steps are one edge older than its ref8 cycles
      fb_step_q <= fb_step;
      mode_sync <= {mode_sync[0], mode};
    end

  // -------------------------------------------------------------------------
  // window: length in ref8 cycles, fb8 edges, and their difference
  // -------------------------------------------------------------------------
  typedef enum logic [2:0] {IDLE, SETTLE, ARM, COUNT, FINISH, DONE} state_t;
  typedef enum logic [1:0] {BANDS, SEARCH, PAIR} stage_t;

  state_t state;
  stage_t stage;
  logic [LENGTH_W-1:0] length;
  logic [WAIT_W-1:0]   remaining;
  logic [$clog2(ARM_SAMPLES+1)-1:0] armed;

  // H = edges - 2 L, kept as it counts (each counted cycle adds the
  // cycle's edges less two), and -H beside it, so that |H| is a choice
  // between two registers and no sum, negation and comparison share one
  // ref8 cycle
  logic signed [COUNT_W:0] difference, negative, increment;
  logic [COUNT_W-1:0] magnitude;
  logic faster, slower, proven;

  assign increment = $signed({1'b0, COUNT_W'(fb_step_q)}) - $signed((COUNT_W+1)'(2));
  assign magnitude = difference < 0 ? COUNT_W'(negative) : COUNT_W'(difference);
  assign faster     = difference >= $signed((COUNT_W+1)'(DECIDE));
  assign slower     = difference <= -$signed((COUNT_W+1)'(DECIDE));
  assign proven     = (magnitude == 0 && length >= LENGTH_W'(ACCEPT_EQUAL))
                   || (magnitude == 1 && length >= LENGTH_W'(ACCEPT_NEAR));

  // search state
  logic [1:0] search_band;
  logic [2:0] bit_index;
  logic [1:0] best_band;
  logic [COUNT_W-1:0] best_error;
  logic [6:0] lower;                         // the pair's lower code
  logic [$clog2(SEGMENTS)-1:0] segment;      // segments of the pair completed

  // The pair's window is made of segment pairs; one in which the reference
  // fell is counted again from the last pair's end, kept here.
  logic [LENGTH_W-1:0] kept_length;
  logic signed [COUNT_W:0] kept_difference;
  logic resume;

  logic segment_end, pair_checked, pair_last;
  assign segment_end  = length != 0 && length[SEGMENT_BITS-1:0] == '0;
  assign pair_checked = segment[0];          // an even number complete
  assign pair_last    = segment == ($bits(segment))'(SEGMENTS - 1);

  // waits before each bit's window, from the step that led to it
  function automatic logic [WAIT_W-1:0] settle_for(input logic [2:0] index);
    return index <= 3'd1 ? WAIT_W'(PIPE_WAIT) : WAIT_W'(PIPE_WAIT + (index - 1) * TAU_LN2);
  endfunction

  // a window counts while the reference stays present
  logic counting;
  assign counting = state == COUNT && present;

  // strobes for the bench: a window starts, a window's result is taken
  logic window_start, decision;
  assign window_start = state == ARM && present && armed == ($bits(armed))'(ARM_SAMPLES - 1);
  assign decision = counting && (
                      (stage == BANDS  && length == LENGTH_W'(BAND_WINDOW))
                   || (stage == SEARCH && (faster || slower || proven))
                   || (stage == PAIR   && segment_end && pair_checked && (faster || slower || pair_last)));

  // -------------------------------------------------------------------------
  // sequence
  // -------------------------------------------------------------------------
  always_ff @(posedge ref8 or negedge ref_rst_n)
    if (!ref_rst_n) begin
      state       <= IDLE;
      stage       <= BANDS;
      search_band        <= 2'd0;
      code        <= MID_CODE;
      done        <= 1'b0;
      remaining   <= '0;
      armed       <= '0;
      length      <= '0;
      difference  <= '0;
      negative    <= '0;
      bit_index   <= 3'd6;
      best_band   <= 2'd0;
      best_error  <= '0;
      lower       <= '0;
      segment     <= '0;
      kept_length <= '0;
      kept_difference <= '0;
      resume      <= 1'b0;
    end else begin
      case (state)
        // pin mode stays here: hold low, done low
        IDLE:
          if (mode_sync[1]) begin
            stage     <= BANDS;
            search_band      <= 2'd0;
            code      <= MID_CODE;
            remaining <= WAIT_W'(FIRST_WAIT);
            state     <= SETTLE;
          end

        SETTLE: begin
          armed <= '0;
          if (remaining == 0)
            state <= ARM;
          else
            remaining <= remaining - 1'b1;
        end

        // a window starts only after the reference was present for
        // ARM_SAMPLES ref8 edges in a row; the count up to that edge is
        // dropped
        ARM:
          if (!present)
            armed <= '0;
          else if (window_start) begin
            length <= resume ? kept_length : '0;
            difference <= resume ? kept_difference : '0;
            negative   <= resume ? -kept_difference : '0;
            resume <= 1'b0;
            state  <= COUNT;
          end else
            armed <= armed + 1'b1;

        COUNT:
          if (!counting) begin
            // the reference fell inside the window: count it again; the
            // pair from its last complete segment pair, at its lower code
            armed <= '0;
            if (stage == PAIR) begin
              code      <= lower;
              segment   <= ($bits(segment))'(kept_length >> SEGMENT_BITS);
              resume    <= 1'b1;
              remaining <= WAIT_W'(PAIR_WAIT);
              state     <= SETTLE;
            end else
              state <= ARM;
          end else begin
            length <= length + 1'b1;
            difference <= difference + increment;
            negative   <= negative - increment;
            case (stage)
              BANDS:
                if (length == LENGTH_W'(BAND_WINDOW)) begin
                  if (search_band == 2'd0 || magnitude < best_error) begin
                    best_band  <= search_band;
                    best_error <= magnitude;
                  end
                  if (search_band == 2'd3) begin
                    search_band      <= magnitude < best_error ? search_band : best_band;
                    stage     <= SEARCH;
                    bit_index <= 3'd6;
                  end else
                    search_band <= search_band + 1'b1;
                  remaining <= WAIT_W'(BAND_WAIT);
                  state     <= SETTLE;
                end

              SEARCH:
                if (proven) begin
                  remaining <= '0;
                  state     <= FINISH;
                end else if (faster || slower) begin
                  // keep the bit while the output is slow
                  code[bit_index] <= slower;
                  if (bit_index != 0) begin
                    code[bit_index - 1] <= 1'b1;
                    bit_index <= bit_index - 1'b1;
                    remaining <= settle_for(bit_index - 1'b1);
                    state     <= SETTLE;
                  end else if (slower && code == 7'd127) begin
                    // the band's fastest code is still slow
                    remaining <= '0;
                    state     <= FINISH;
                  end else begin
                    lower       <= {code[6:1], slower};
                    code        <= {code[6:1], slower};
                    stage       <= PAIR;
                    segment     <= '0;
                    kept_length <= '0;
                    kept_difference <= '0;
                    remaining   <= WAIT_W'(PAIR_WAIT);
                    state       <= SETTLE;
                  end
                end

              // segments alternate between the two codes, the lower first;
              // after each second one the sign may already be certain
              PAIR:
                if (segment_end) begin
                  if (pair_checked && (faster || slower || pair_last)) begin
                    // a tie keeps the upper code; the DAC leaves its
                    // ripple either way
                    if (faster)
                      code <= lower;
                    else
                      code <= lower + 1'b1;
                    remaining <= WAIT_W'(FINAL_WAIT);
                    state     <= FINISH;
                  end else begin
                    if (pair_checked) begin
                      kept_length <= length;
                      kept_difference <= difference;
                    end
                    code    <= code == lower ? lower + 1'b1 : lower;
                    segment <= segment + 1'b1;
                  end
                end

              default: ;
            endcase
          end

        // the chosen code settles, then the loop is released
        FINISH:
          if (remaining == 0) begin
            done  <= 1'b1;
            state <= DONE;
          end else
            remaining <= remaining - 1'b1;

        DONE: ;

        default: state <= IDLE;
      endcase
    end

  // the searched band in acq mode, the pins in pin mode
  assign band = acq ? search_band : band_pin;

endmodule
