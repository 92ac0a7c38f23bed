// =============================================================================
// orplex_ctrl.sv  Orplex start-up, band search, lock and registers
// =============================================================================
`timescale 1ps / 1ps

`include "orplex_icp_table.svh"

module orplex_ctrl (
  input  logic       clk_ref,
  input  logic       rst_n,
  input  logic       fb,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic       en,
  output logic       hold,
  output logic [2:0] band,
  output logic [2:0] icp,
  output logic [2:0] p,
  output logic       lock
);

  // ---------------------------------------------------------------------------
  // constants
  // ---------------------------------------------------------------------------
  localparam logic [7:0] BIAS_CYCLES    = 8'd110;
  localparam logic [7:0] SETTLE_CYCLES  = 8'd8;
  localparam logic [7:0] WINDOW_CYCLES  = 8'd32;
  localparam logic [7:0] SEARCH_TARGET  = 8'd32;
  localparam logic [7:0] PAIR_SWITCH    = 8'd41;
  localparam logic [7:0] PAIR_END       = 8'd75;
  localparam logic [7:0] PAIR_TARGET    = 8'd67;
  localparam logic [9:0] ACQUIRE_TARGET = 10'd128;
  localparam logic [7:0] LOCK_CYCLES    = 8'd255;
  localparam logic [7:0] NEAR_CYCLES    = 8'd64;
  localparam logic [4:0] ACQUIRE_LIMIT  = 5'd16;
  localparam logic [4:0] FAIL_WINDOWS   = 5'd16;
  localparam logic [1:0] BAND_MOVES     = 2'd2;
  localparam logic [2:0] BIAS_BAND      = 3'd4;

  localparam logic [3:0] ADDR_CTRL   = 4'h0;
  localparam logic [3:0] ADDR_NDIV   = 4'h1;
  localparam logic [3:0] ADDR_STATUS = 4'h2;
  localparam logic [3:0] ADDR_BAND   = 4'h3;
  localparam logic [3:0] ADDR_INDEX  = 4'h4;
  localparam logic [3:0] ADDR_DATA   = 4'h5;
  localparam logic [3:0] ADDR_COUNT  = 4'h6;

  typedef enum logic [2:0] {
    OFF     = 3'd0,
    BIAS    = 3'd1,
    SEARCH  = 3'd2,
    ACQUIRE = 3'd3,
    LOCKED  = 3'd4,
    FAIL    = 3'd5,
    LOST    = 3'd6
  } state_t;

  // ---------------------------------------------------------------------------
  // reset release on each clock
  // ---------------------------------------------------------------------------
  logic [1:0] reset_sync;
  logic       reset_n;

  always_ff @(posedge clk_ref or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  logic [1:0] fb_reset_sync;
  logic       fb_reset_n;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) fb_reset_sync <= 2'b00;
    else        fb_reset_sync <= {fb_reset_sync[0], 1'b1};

  assign fb_reset_n = fb_reset_sync[1];

  // ---------------------------------------------------------------------------
  // fb edge counter, Gray coded across the clock boundary
  // ---------------------------------------------------------------------------
  logic [7:0] fb_binary;
  logic [7:0] fb_binary_next;
  logic [7:0] fb_gray;

  assign fb_binary_next = fb_binary + 8'd1;

  always_ff @(posedge fb or negedge fb_reset_n)
    if (!fb_reset_n) begin
      fb_binary <= 8'd0;
      fb_gray   <= 8'd0;
    end else begin
      fb_binary <= fb_binary_next;
      fb_gray   <= fb_binary_next ^ (fb_binary_next >> 1);
    end

  // Only fb_gray crosses into clk_ref, one bit changing per fb edge, so a sample caught
  // mid-change reads either the old or the new count. The first flop samples on the falling
  // edge, half a period from the fb edge of a locked loop, so the count in lock is exact and a
  // single slipped cycle shows.
  logic [7:0] gray_meta;
  logic [7:0] gray_sync;
  logic [7:0] fb_count;
  logic [7:0] fb_count_last;
  logic [7:0] fb_delta;

  always_ff @(negedge clk_ref or negedge reset_n)
    if (!reset_n) gray_meta <= 8'd0;
    else          gray_meta <= fb_gray;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      gray_sync     <= 8'd0;
      fb_count_last <= 8'd0;
    end else begin
      gray_sync     <= gray_meta;
      fb_count_last <= fb_count;
    end

  always_comb
    for (int i = 0; i < 8; i++) fb_count[i] = ^(gray_sync >> i);

  assign fb_delta = fb_count - fb_count_last;

  // ---------------------------------------------------------------------------
  // registers
  // ---------------------------------------------------------------------------
  logic       ctrl_en;
  logic       auto_relock;
  logic       manual_en;
  logic [2:0] manual_band;
  logic [2:0] ndiv;
  logic       lol;
  logic       cal_fail;
  logic [5:0] table_index;
  logic [2:0] icp_table [8][5];
  logic       restart;

  state_t     state;
  logic [2:0] p_latched;
  logic [7:0] window_count;
  logic [7:0] last_count;
  logic       set_lol;
  logic       set_cal_fail;

  wire write_ctrl  = we && addr == ADDR_CTRL;
  wire write_ndiv  = we && addr == ADDR_NDIV;
  wire index_valid = table_index[2:0] <= 3'd4;

  // Only a change of N or of the manual band restarts the sequence, so a repeated write is
  // harmless. CTRL bit 7 asks for a restart outright and reads as zero.
  assign restart = (write_ndiv && wdata[2:0] != ndiv)
                || (write_ctrl && wdata[7])
                || (write_ctrl && (wdata[2] != manual_en || (wdata[2] && wdata[6:4] != manual_band)));

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      ctrl_en     <= 1'b1;
      auto_relock <= 1'b1;
      manual_en   <= 1'b0;
      manual_band <= 3'd0;
      ndiv        <= 3'd4;
      table_index <= 6'd0;
      lol         <= 1'b0;
      cal_fail    <= 1'b0;
      for (int b = 0; b < 8; b++)
        for (int c = 0; c < 5; c++)
          icp_table[b][c] <= icp_reset_value(3'(b), 3'(c));
    end else begin
      if (write_ctrl) begin
        ctrl_en     <= wdata[0];
        auto_relock <= wdata[1];
        manual_en   <= wdata[2];
        manual_band <= wdata[6:4];
      end
      if (write_ndiv)                 ndiv        <= wdata[2:0];
      if (we && addr == ADDR_INDEX)   table_index <= wdata[5:0];
      if (we && addr == ADDR_DATA && index_valid)
        icp_table[table_index[5:3]][table_index[2:0]] <= wdata[2:0];

      // status flags clear on a written one, and a new event wins
      if (set_lol)                                   lol <= 1'b1;
      else if (we && addr == ADDR_STATUS && wdata[1]) lol <= 1'b0;
      if (set_cal_fail)                                   cal_fail <= 1'b1;
      else if (we && addr == ADDR_STATUS && wdata[2]) cal_fail <= 1'b0;
    end

  // read port
  wire unsupported = ndiv > 3'd4;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) rdata <= 8'd0;
    else
      case (addr)
        ADDR_CTRL:   rdata <= {1'b0, manual_band, 1'b0, manual_en, auto_relock, ctrl_en};
        ADDR_NDIV:   rdata <= {5'd0, ndiv};
        ADDR_STATUS: rdata <= {1'b0, state, unsupported, cal_fail, lol, lock};
        ADDR_BAND:   rdata <= {1'b0, icp, 1'b0, band};
        ADDR_INDEX:  rdata <= {2'd0, table_index};
        ADDR_DATA:   rdata <= index_valid ? {5'd0, icp_table[table_index[5:3]][table_index[2:0]]} : 8'd0;
        ADDR_COUNT:  rdata <= last_count;
        default:     rdata <= 8'd0;
      endcase

  // pump code of the band in use, N = 13 to 15 from the N = 12 column
  wire [2:0] column = p_latched > 3'd4 ? 3'd4 : p_latched;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) icp <= 3'd4;
    else          icp <= icp_table[band][column];

  // ---------------------------------------------------------------------------
  // sequencer
  // ---------------------------------------------------------------------------
  logic [7:0] timer;
  logic [4:0] windows;
  logic [1:0] step;
  logic [2:0] held_band;
  logic       final_measure;
  logic       lower_first;
  logic [2:0] first_delta;
  logic [7:0] history [3];
  logic [1:0] span_sign [4];
  logic [1:0] moves;
  logic [7:0] steady;
  logic       record_valid;
  logic [2:0] record_band;
  logic       record_low;

  // search arithmetic on the count that closes this cycle
  wire [8:0] count_sum   = {1'b0, window_count} + {1'b0, fb_delta};
  wire [7:0] count_now   = count_sum[8] ? 8'hFF : count_sum[7:0];
  wire       keep_trial  = count_now <= SEARCH_TARGET;
  wire       window_end  = timer == SETTLE_CYCLES + WINDOW_CYCLES - 8'd1;
  wire       pair_switch = timer == PAIR_SWITCH;
  wire       pair_end    = timer == PAIR_END;

  // The count runs a cycle and a half behind the band, from the negative-edge sample. The pair
  // window therefore leaves out the first cycle of the third step's count, so that in either
  // order the lower band fills 34.5 of its 67 counted cycles and the upper band 32.5.
  wire [7:0] pair_now   = count_now - {5'd0, first_delta};
  wire       take_upper = pair_now <= PAIR_TARGET;

  // acquisition span of four windows
  wire [9:0] span      = {2'd0, history[0]} + {2'd0, history[1]} + {2'd0, history[2]} + {2'd0, count_now};
  wire       span_low  = span < ACQUIRE_TARGET - 10'd1;
  wire       span_high = span > ACQUIRE_TARGET + 10'd1;

  // fb count against the reference, one a cycle in lock
  wire slip     = fb_delta != 8'd1;
  wire slip_low = fb_delta == 8'd0;

  // band moves in ACQUIRE, only ever toward the frequency error
  wire window_last = timer == WINDOW_CYCLES - 8'd1;
  wire can_move    = !manual_en && moves != BAND_MOVES;
  wire span_move   = window_last && windows >= 5'd7 && can_move && (span_low || span_high)
                  && span_sign[3] == {span_high, span_low} && (span_low ? band != 3'd7 : band != 3'd0);
  wire near_slip   = slip && steady >= NEAR_CYCLES;
  wire near_repeat = near_slip && record_valid && record_band == band && record_low == slip_low;
  wire near_move   = !span_move && near_repeat && can_move && (slip_low ? band != 3'd7 : band != 3'd0);
  wire move_up     = span_move ? span_low : slip_low;

  always_ff @(posedge clk_ref or negedge reset_n)
    if (!reset_n) begin
      state         <= OFF;
      en            <= 1'b0;
      hold          <= 1'b1;
      band          <= BIAS_BAND;
      p_latched     <= 3'd4;
      lock          <= 1'b0;
      timer         <= 8'd0;
      windows       <= 5'd0;
      step          <= 2'd0;
      window_count  <= 8'd0;
      last_count    <= 8'd0;
      held_band     <= 3'd0;
      final_measure <= 1'b0;
      lower_first   <= 1'b0;
      first_delta   <= 3'd0;
      for (int i = 0; i < 3; i++) history[i] <= 8'd0;
      for (int i = 0; i < 4; i++) span_sign[i] <= 2'd0;
      moves         <= 2'd0;
      steady        <= 8'd0;
      record_valid  <= 1'b0;
      record_band   <= 3'd0;
      record_low    <= 1'b0;
      set_lol       <= 1'b0;
      set_cal_fail  <= 1'b0;
    end else begin
      set_lol      <= 1'b0;
      set_cal_fail <= 1'b0;
      timer        <= timer + 8'd1;
      steady       <= 8'd0;

      if (!ctrl_en) begin
        state <= OFF;
        en    <= 1'b0;
        hold  <= 1'b1;
        lock  <= 1'b0;

      end else if (restart || state == OFF) begin
        state        <= BIAS;
        en           <= 1'b1;
        hold         <= 1'b1;
        lock         <= 1'b0;
        band         <= BIAS_BAND;
        timer        <= 8'd0;
        record_valid <= 1'b0;

      end else
        case (state)
          BIAS: begin
            record_valid <= 1'b0;
            if (timer == BIAS_CYCLES - 8'd1) begin
              p_latched    <= ndiv;
              timer        <= 8'd0;
              window_count <= 8'd0;
              moves        <= 2'd0;
              if (manual_en) begin
                state   <= ACQUIRE;
                hold    <= 1'b0;
                band    <= manual_band;
                windows <= 5'd0;
              end else begin
                state         <= SEARCH;
                step          <= 2'd0;
                band          <= 3'd4;
                held_band     <= 3'd0;
                final_measure <= 1'b0;
              end
            end
          end

          // Three binary steps, each settling for 8 cycles and counting fb for 32 with vctrl held
          // at vmid. The third window runs on as the pair window, which counts the band and its
          // upper neighbour without a break, so the pair is judged on one count and one
          // quantisation step instead of two.
          SEARCH: begin
            window_count <= timer < SETTLE_CYCLES ? 8'd0 : count_now;
            if (timer == SETTLE_CYCLES)
              first_delta <= fb_delta > 8'd7 ? 3'd7 : fb_delta[2:0];
            if (!final_measure) begin
              if (window_end) begin
                last_count <= count_now;
                if (step != 2'd2) begin
                  timer        <= 8'd0;
                  window_count <= 8'd0;
                  step         <= step + 2'd1;
                  if (keep_trial) held_band <= band;
                  band <= (keep_trial ? band : held_band) | (3'd4 >> (step + 2'd1));
                end else if (keep_trial && band == 3'd7) begin
                  state        <= ACQUIRE;
                  hold         <= 1'b0;
                  timer        <= 8'd0;
                  window_count <= 8'd0;
                  windows      <= 5'd0;
                end else begin
                  final_measure <= 1'b1;
                  lower_first   <= keep_trial;
                  if (keep_trial) held_band <= band;
                  else            band      <= held_band;
                end
              end
            end else begin
              if (lower_first && pair_switch)
                band <= held_band + 3'd1;

              // the upper band wins a tie
              if (pair_end) begin
                state        <= ACQUIRE;
                hold         <= 1'b0;
                timer        <= 8'd0;
                window_count <= 8'd0;
                windows      <= 5'd0;
                last_count   <= pair_now;
                band         <= take_upper ? held_band + 3'd1 : held_band;
              end
            end
          end

          // Lock needs 256 cycles in a row of exactly one fb count. A loop pinned 0.5% short
          // still adds one count a cycle for about 200 cycles between slips, so a shorter run can
          // pass it. A span off in the same direction as the span four windows before moves the
          // band that way, and a span on target never moves it. A slip after 64 or more clean
          // cycles is recorded as LOCKED records a slip, and a second one in the same band and
          // direction moves the band that way, so a pinned loop leaves its band without ever
          // setting lock.
          ACQUIRE: begin
            window_count <= count_now;
            steady       <= slip ? 8'd0 : steady + 8'd1;
            if (!slip && steady == LOCK_CYCLES) begin
              state <= LOCKED;
              lock  <= 1'b1;
            end else begin
              if (window_last) begin
                timer        <= 8'd0;
                window_count <= 8'd0;
                last_count   <= count_now;
                history[0]   <= count_now;
                history[1]   <= history[0];
                history[2]   <= history[1];
                windows      <= windows + 5'd1;
                span_sign[0] <= windows >= 5'd3 ? {span_high, span_low} : 2'd0;
                span_sign[1] <= span_sign[0];
                span_sign[2] <= span_sign[1];
                span_sign[3] <= span_sign[2];
                if (windows == ACQUIRE_LIMIT - 5'd1 && !span_move && !near_move) begin
                  state        <= FAIL;
                  hold         <= 1'b1;
                  windows      <= 5'd0;
                  set_cal_fail <= 1'b1;
                end
              end

              if (span_move || near_move) begin
                band         <= move_up ? band + 3'd1 : band - 3'd1;
                steady       <= 8'd0;
                record_valid <= 1'b0;
                moves        <= moves + 2'd1;
                windows      <= 5'd0;
                for (int i = 0; i < 4; i++) span_sign[i] <= 2'd0;
              end else if (near_slip && !near_repeat) begin
                record_valid <= 1'b1;
                record_band  <= band;
                record_low   <= slip_low;
              end
            end
          end

          // Any cycle without exactly one fb count is a slip, since the count is sampled clear of
          // the fb edge. The record of the last slip keeps a loop that is pinned just off
          // frequency from relocking in the same band for ever.
          LOCKED:
            if (slip) begin
              lock         <= 1'b0;
              set_lol      <= 1'b1;
              timer        <= 8'd0;
              window_count <= 8'd0;
              windows      <= 5'd0;
              for (int i = 0; i < 4; i++) span_sign[i] <= 2'd0;
              if (!auto_relock)
                state <= LOST;
              else if (record_valid && record_band == band && record_low == slip_low) begin
                record_valid <= 1'b0;
                if (!manual_en && slip_low && band != 3'd7) begin
                  state <= ACQUIRE;
                  band  <= band + 3'd1;
                end else if (!manual_en && !slip_low && band != 3'd0) begin
                  state <= ACQUIRE;
                  band  <= band - 3'd1;
                end else begin
                  state <= BIAS;
                  hold  <= 1'b1;
                  band  <= BIAS_BAND;
                end
              end else begin
                state        <= ACQUIRE;
                record_valid <= 1'b1;
                record_band  <= band;
                record_low   <= slip_low;
              end
            end

          LOST:
            if (auto_relock) begin
              state        <= ACQUIRE;
              timer        <= 8'd0;
              window_count <= 8'd0;
              windows      <= 5'd0;
            end

          FAIL:
            if (timer == WINDOW_CYCLES - 8'd1) begin
              timer   <= 8'd0;
              windows <= windows + 5'd1;
              if (windows == FAIL_WINDOWS - 5'd1) begin
                state <= BIAS;
                band  <= BIAS_BAND;
              end
            end

          default: state <= OFF;
        endcase
    end

  assign p = p_latched;

endmodule
