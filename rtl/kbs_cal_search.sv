// ============================================================================
// kbs_cal_search.sv  Gain table, band choice, pump gain, trim, re-search
// ============================================================================

module kbs_cal_search #(
  parameter int COUNT_WIDTH    = 14,
  parameter int SETTLE_CYCLES  = 16,
  parameter int TABLE_CYCLES   = 2048,
  parameter int CONFIRM_WAIT   = 8,
  parameter int CONFIRM_CYCLES = 128,
  parameter int MEASURE_WAIT   = 16,
  parameter int MEASURE_CYCLES = 512,
  parameter int CLOSE_TIMEOUT  = 2048,
  parameter int HOLD_CYCLES    = 8192,
  parameter int MAX_TRIES      = 3
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   ready,
  input  logic [COUNT_WIDTH-1:0] count,

  // register block
  input  logic                   start,
  input  logic                   n_write,
  input  logic                   clear_fail,
  input  logic                   manual,
  input  logic [1:0]             msel_target,
  input  logic [2:0]             manual_band,
  input  logic [5:0]             manual_trim,
  input  logic [9:0]             target,        // T, aim of the pump measurement

  // lock detector
  input  logic                   lock,
  input  logic                   unlock_event,

  // analog controls
  output logic [2:0]             band,
  output logic [5:0]             trim,
  output logic [1:0]             msel,
  output logic                   vsel,
  output logic                   closed,
  output logic                   pfd_en,
  output logic                   cp_en,
  output logic                   ref_en,
  output logic                   fb_en,

  output logic                   cal_busy,
  output logic                   cal_fail,
  output logic                   pump_fail,
  output logic [7:0]             measured       // D of the last measurement, held at 255
);

  // Usable control range of the predicted lock voltage, vref +- 0.17 V, in
  // steps of the table's 60 mV vref-to-vhigh span: 17/6 steps either way.
  localparam int WINDOW_NUM = 17;
  localparam int WINDOW_DEN = 6;
  localparam int PRODUCT    = 2 * COUNT_WIDTH;
  localparam int FRACTION   = 12;                  // ratio bits below the point
  localparam int GAIN_POINT = 3;                   // gain bits below the point
  localparam int NUM_WIDTH  = 23;
  localparam int DEN_WIDTH  = COUNT_WIDTH + GAIN_POINT;
  localparam int HELD_WIDTH = COUNT_WIDTH + 11 + 10;      // window_start, above, below

  // one measurement a trim bit, the first at code 32
  localparam int MEASURE_CODE = 32;

  typedef enum logic [4:0] {
    WAIT, TABLE_SETTLE, TABLE_COUNT, CHOOSE, CONFIRM_SETTLE, CONFIRM_COUNT,
    SCALE_RATIO, SCALE_TABLE, MEASURE_SETTLE, MEASURE_COUNT, MEASURE_ROUND,
    GAIN_DIVIDE, TRIM, CLOSE, TRACK, FAIL, HALT, MANUAL
  } state_t;

  state_t                 state;
  logic [12:0]            cycles;
  logic [3:0]             entry;            // table entry: band, then vsel
  logic                   table_valid;
  logic [COUNT_WIDTH-1:0] count_ref  [8];
  logic [COUNT_WIDTH-1:0] count_high [8];
  logic [COUNT_WIDTH-1:0] window_start;
  logic [1:0]             tries;
  logic                   locked_once;

  logic                   found;
  logic [2:0]             best_band;
  logic [2:0]             chosen_band;
  logic [5:0]             chosen_trim;

  logic                   divide_start;
  logic                   divide_done;
  logic [COUNT_WIDTH-1:0] quotient;
  logic                   divide_overflow;

  logic                   gain_valid;       // gain below holds a measurement
  logic [COUNT_WIDTH-1:0] gain;             // K_m, the measured trim constant
  logic [5:0]             kept_code;        // bits whose D stayed at or below T
  logic                   forcing_dn;
  logic [9:0]             below;            // D of the last code kept, T at most
  logic [10:0]            above;            // D of the last code dropped, held at 2047

  logic                   rescaled;
  logic                   ratio_done;
  logic [FRACTION:0]      drift_ratio;

  // ------------------------------------------------------------------------
  // Divide ratio and band arithmetic
  // ------------------------------------------------------------------------

  wire [4:0]             ratio        = 5'd14 + {2'b00, msel_target, 1'b0};
  wire [COUNT_WIDTH-1:0] target_count = COUNT_WIDTH'(ratio) << 7;   // 2048 N / 16
  wire [COUNT_WIDTH-1:0] counted      = count - window_start;

  // The choice reads the best band so far through the chosen band's port,
  // since the table holds still while it runs.
  wire [2:0]             read_band      = (state == CHOOSE) ? best_band : chosen_band;
  wire [COUNT_WIDTH-1:0] band_ref       = count_ref[read_band];
  wire [COUNT_WIDTH-1:0] band_difference = count_high[read_band] - band_ref;
  wire [COUNT_WIDTH-1:0] best_distance  = (target_count >= band_ref) ?
                                          target_count - band_ref :
                                          band_ref - target_count;

  // the band choice and the rescale take two cycles a band
  wire [2:0]             candidate      = cycles[3:1];
  wire                   second_half    = cycles[0];
  wire [COUNT_WIDTH-1:0] cand_ref       = count_ref[candidate];
  wire [COUNT_WIDTH-1:0] cand_high      = count_high[candidate];
  wire                   cand_rises     = cand_high > cand_ref;
  wire [COUNT_WIDTH-1:0] cand_difference = cand_high - cand_ref;
  wire [COUNT_WIDTH-1:0] cand_distance  = (target_count >= cand_ref) ?
                                          target_count - cand_ref :
                                          cand_ref - target_count;
  wire                   cand_usable    = cand_rises &&
      (PRODUCT'(cand_distance) * WINDOW_DEN <= PRODUCT'(cand_difference) * WINDOW_NUM);

  // One product serves the band choice, the rescale and the trim
  // arithmetic. The choice and the rescale hold its first half and compare
  // or write on the second cycle. The held product sits in window_start,
  // above and below, which neither of them uses.
  wire                   scaling        = (state == SCALE_TABLE);
  wire [COUNT_WIDTH-1:0] drift_factor   = COUNT_WIDTH'(drift_ratio);
  logic [COUNT_WIDTH-1:0] factor_left;
  logic [COUNT_WIDTH-1:0] factor_right;
  always_comb begin
    case (state)
      SCALE_TABLE: begin
        factor_left  = second_half ? cand_high : cand_ref;
        factor_right = drift_factor;
      end
      GAIN_DIVIDE: begin
        factor_left  = COUNT_WIDTH'(chosen_trim) << GAIN_POINT;
        factor_right = band_difference;
      end
      TRIM: begin
        factor_left  = gain;
        factor_right = COUNT_WIDTH'(ratio);
      end
      default: begin
        factor_left  = second_half ? best_distance : cand_distance;
        factor_right = second_half ? cand_difference : band_difference;
      end
    endcase
  end
  wire [PRODUCT-1:0]     product        = PRODUCT'(factor_left) * PRODUCT'(factor_right);
  wire                   holding        = (state == CHOOSE) || (state == SCALE_TABLE);
  wire [PRODUCT-1:0]     held_product   = PRODUCT'({window_start, above, below});

  // nearer vref: distance / difference below the best one's
  wire                   cand_nearer    = !found || held_product < product;

  // confirm: the 128-cycle count at the target N against C_ref / N
  wire [COUNT_WIDTH+4:0] confirm_scaled = (COUNT_WIDTH+5)'(counted) * ratio;
  wire [COUNT_WIDTH+4:0] confirm_ref    = (COUNT_WIDTH+5)'(band_ref);
  wire [COUNT_WIDTH+4:0] confirm_error  = (confirm_scaled >= confirm_ref) ?
                                          confirm_scaled - confirm_ref :
                                          confirm_ref - confirm_scaled;
  wire                   confirm_ok     = confirm_error <= (COUNT_WIDTH+5)'(2 * ratio);

  // A confirm off by less than 1/16 of the table is taken as drift of the
  // supply or temperature and rescales the table, once a search. A larger
  // error would also leave the bands' gains in doubt, so it recounts.
  wire                   rescale_ok     = !rescaled &&
                                          confirm_error < (confirm_ref >> 4);

  // ------------------------------------------------------------------------
  // Drift rescale
  // ------------------------------------------------------------------------

  // The divider takes the confirm count on the cycle that judged it, since
  // the count moves on.
  wire ratio_start = (state == CONFIRM_COUNT) && (cycles == 13'(CONFIRM_CYCLES - 1)) &&
                     !confirm_ok && rescale_ok;

  kbs_cal_ratio #(.COUNT_WIDTH(COUNT_WIDTH), .FRACTION(FRACTION)) u_ratio (
    .clk       (clk),
    .rst_n     (rst_n),
    .start     (ratio_start),
    .measured  (confirm_scaled[COUNT_WIDTH:0]),
    .reference (band_ref),
    .done      (ratio_done),
    .ratio     (drift_ratio)
  );

  // count times ratio, rounded half up and held at full scale
  function automatic logic [COUNT_WIDTH-1:0] scaled_count(input logic [PRODUCT-1:0] value);
    logic [PRODUCT-FRACTION:0] rounded;
    rounded = (PRODUCT-FRACTION+1)'((value >> (FRACTION - 1)) + 1'b1) >> 1;
    return (rounded >> COUNT_WIDTH) != '0 ? '1 : rounded[COUNT_WIDTH-1:0];
  endfunction

  // one write port into each half of the table
  wire [COUNT_WIDTH-1:0] table_ref  = scaling ? scaled_count(held_product) : counted;
  wire [COUNT_WIDTH-1:0] table_high = scaling ? scaled_count(product)      : counted;
  wire [2:0]             table_band = scaling ? candidate : entry[3:1];

  // ------------------------------------------------------------------------
  // Pump gain and trim
  // ------------------------------------------------------------------------

  // A measurement runs only without a valid gain, so gain keeps C_up.
  wire [COUNT_WIDTH-1:0] count_up  = gain;

  // the code under test is the one bit of the trim that is not yet kept
  wire [5:0]             trial_bit = chosen_trim ^ kept_code;

  // D = C_up - C_dn, counted with the pump forced up, then down, under preset
  wire [COUNT_WIDTH:0]   pump_difference = {1'b0, count_up} - {1'b0, counted};
  wire                   pump_dead       = pump_difference[COUNT_WIDTH] ||
                                           pump_difference == '0;

  // K_m = round(8 c dC / N) after the measurement,
  // trim = round(K_m N / (8 dC)) on a re-search
  // The divider reads the denominator on every step. N, the chosen band and
  // the table hold still in GAIN_DIVIDE and TRIM, because a write of msel
  // or a mode change leaves either state before it changes them.
  wire [NUM_WIDTH-1:0] numerator   = NUM_WIDTH'(product);
  wire [DEN_WIDTH-1:0] denominator = (state == GAIN_DIVIDE) ? DEN_WIDTH'(ratio) :
                                     DEN_WIDTH'(band_difference) << GAIN_POINT;

  kbs_cal_trim #(.NUM_WIDTH(NUM_WIDTH), .DEN_WIDTH(DEN_WIDTH), .QUOTIENT(COUNT_WIDTH)) u_trim (
    .clk         (clk),
    .rst_n       (rst_n),
    .start       (divide_start),
    .numerator   (numerator),
    .denominator (denominator),
    .done        (divide_done),
    .quotient    (quotient),
    .overflow    (divide_overflow)
  );

  // The code is found bit by bit, a bit kept where D stays at or below T,
  // because D flattens at large codes as the forced vctrl nears the ends of
  // the ring's curve, and a code scaled by T / D then settles too slowly.
  wire                   keep       = pump_difference[COUNT_WIDTH-1:0] <= COUNT_WIDTH'(target);
  wire [5:0]             next_code  = keep ? chosen_trim : chosen_trim & ~trial_bit;

  // Round up where T lies nearer D(c + 1) than D(c). Holding D(c + 1) at
  // 2047 leaves the answer as it is, because 2 T - D(c) is at most 2045.
  wire [COUNT_WIDTH+1:0] twice_target = (COUNT_WIDTH+2)'(target) << 1;
  wire                   round_up     = twice_target > (COUNT_WIDTH+2)'(below) + (COUNT_WIDTH+2)'(above);

  // too weak where 63 T / D(63) is above 63.5
  wire [COUNT_WIDTH+7:0] target_126   = ((COUNT_WIDTH+8)'(target) << 7) - ((COUNT_WIDTH+8)'(target) << 1);
  wire [COUNT_WIDTH+7:0] below_127    = ((COUNT_WIDTH+8)'(below) << 7) - (COUNT_WIDTH+8)'(below);
  wire                   too_weak     = target_126 > below_127;

  // ------------------------------------------------------------------------
  // Sequence
  // ------------------------------------------------------------------------

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state           <= WAIT;
      cycles          <= '0;
      entry           <= '0;
      table_valid     <= 1'b0;
      window_start    <= '0;
      tries           <= '0;
      locked_once     <= 1'b0;
      found           <= 1'b0;
      best_band       <= '0;
      chosen_band     <= '0;
      chosen_trim     <= 6'd1;
      divide_start    <= 1'b0;
      rescaled        <= 1'b0;
      gain_valid      <= 1'b0;
      gain            <= '0;
      kept_code       <= '0;
      forcing_dn      <= 1'b0;
      measured        <= '0;
      pump_fail       <= 1'b0;
      below           <= '0;
      above           <= '0;
      for (int b = 0; b < 8; b++) begin
        count_ref[b]  <= '0;
        count_high[b] <= '0;
      end
    end else begin
      divide_start <= 1'b0;
      cycles       <= cycles + 1'b1;
      if (holding)
        {window_start, above, below} <= HELD_WIDTH'(product);

      // mode changes first
      if (ready && manual && state != MANUAL) begin
        state <= MANUAL;

      end else if (ready && !manual && state == MANUAL) begin
        cycles <= '0;
        if (table_valid)
          state <= CHOOSE;
        else
          state <= TABLE_SETTLE;
        entry    <= '0;
        found    <= 1'b0;
        tries    <= '0;
        rescaled <= 1'b0;

      end else if (ready && start && state != MANUAL) begin
        cycles      <= '0;
        entry       <= '0;
        tries       <= '0;
        table_valid <= 1'b0;
        gain_valid  <= 1'b0;
        pump_fail   <= 1'b0;
        state       <= TABLE_SETTLE;

      end else if (n_write && table_valid && state != MANUAL) begin
        cycles   <= '0;
        found    <= 1'b0;
        tries    <= '0;
        rescaled <= 1'b0;
        state    <= CHOOSE;

      end else begin
        case (state)

          WAIT: begin
            cycles <= '0;
            entry  <= '0;
            if (ready)
              state <= TABLE_SETTLE;
          end

          // gain table at N = 16, vref then vhigh in every band
          TABLE_SETTLE: begin
            if (cycles == 13'(SETTLE_CYCLES - 1)) begin
              window_start <= count;
              cycles       <= '0;
              state        <= TABLE_COUNT;
            end
          end

          TABLE_COUNT: begin
            if (cycles == 13'(TABLE_CYCLES - 1)) begin
              if (entry[0])
                count_high[table_band] <= table_high;
              else
                count_ref[table_band]  <= table_ref;
              cycles <= '0;
              entry  <= entry + 1'b1;
              if (entry == 4'd15) begin
                table_valid <= 1'b1;
                gain_valid  <= 1'b0;
                found       <= 1'b0;
                rescaled    <= 1'b0;
                state       <= CHOOSE;
              end else begin
                state <= TABLE_SETTLE;
              end
            end
          end

          CHOOSE: begin
            if (second_half && cand_usable && cand_nearer) begin
              found     <= 1'b1;
              best_band <= candidate;
            end
            if (second_half && candidate == 3'd7) begin
              cycles <= '0;
              if (found || cand_usable) begin
                chosen_band <= (cand_usable && cand_nearer) ? candidate : best_band;
                state       <= CONFIRM_SETTLE;

              // A rescaled table is good to about 1%, too coarse to rule out
              // every band, so it is recounted before the search gives up.
              end else if (rescaled) begin
                tries       <= tries + 1'b1;
                entry       <= '0;
                table_valid <= 1'b0;
                if (tries + 2'd1 >= 2'(MAX_TRIES))
                  state <= FAIL;
                else
                  state <= TABLE_SETTLE;
              end else begin
                state <= FAIL;
              end
            end
          end

          CONFIRM_SETTLE: begin
            if (cycles == 13'(CONFIRM_WAIT - 1)) begin
              window_start <= count;
              cycles       <= '0;
              state        <= CONFIRM_COUNT;
            end
          end

          CONFIRM_COUNT: begin
            if (cycles == 13'(CONFIRM_CYCLES - 1)) begin
              cycles <= '0;
              if (confirm_ok && gain_valid) begin
                divide_start <= 1'b1;
                state        <= TRIM;
              end else if (confirm_ok) begin
                chosen_trim <= 6'(MEASURE_CODE);
                kept_code   <= '0;
                forcing_dn  <= 1'b0;
                state       <= MEASURE_SETTLE;
              end else if (rescale_ok) begin
                rescaled <= 1'b1;
                state    <= SCALE_RATIO;
              end else begin
                tries       <= tries + 1'b1;
                entry       <= '0;
                table_valid <= 1'b0;
                if (tries + 2'd1 >= 2'(MAX_TRIES))
                  state <= FAIL;
                else
                  state <= TABLE_SETTLE;
              end
            end
          end

          // M / C of the chosen band, then every band times that ratio
          SCALE_RATIO: begin
            cycles <= '0;
            if (ratio_done)
              state <= SCALE_TABLE;
          end

          SCALE_TABLE: begin
            if (second_half) begin
              count_ref[table_band]  <= table_ref;
              count_high[table_band] <= table_high;
            end
            if (second_half && candidate == 3'd7) begin
              cycles <= '0;
              found  <= 1'b0;
              state  <= CHOOSE;
            end
          end

          // pump forced up, then down, at the measuring code
          MEASURE_SETTLE: begin
            if (cycles == 13'(MEASURE_WAIT - 1)) begin
              window_start <= count;
              cycles       <= '0;
              state        <= MEASURE_COUNT;
            end
          end

          MEASURE_COUNT: begin
            if (cycles == 13'(MEASURE_CYCLES - 1)) begin
              cycles     <= '0;
              forcing_dn <= !forcing_dn;
              if (!forcing_dn) begin
                gain  <= counted;
                state <= MEASURE_SETTLE;
              end else if (pump_dead) begin
                pump_fail <= 1'b1;
                state     <= FAIL;
              end else begin
                measured <= (pump_difference > 255) ? 8'hff : pump_difference[7:0];
                if (keep)
                  below <= pump_difference[9:0];
                else
                  above <= (pump_difference > 2047) ? 11'd2047 : pump_difference[10:0];
                kept_code <= next_code;
                if (trial_bit[0]) begin
                  state <= MEASURE_ROUND;
                end else begin
                  chosen_trim <= next_code | (trial_bit >> 1);
                  state       <= MEASURE_SETTLE;
                end
              end
            end
          end

          // Code 0 means D(1) above T and is held at 1. At 63, D(63) was
          // never compared with a larger code, so it is scaled instead.
          MEASURE_ROUND: begin
            if (kept_code == 6'd63 && too_weak) begin
              pump_fail <= 1'b1;
              state     <= FAIL;
            end else begin
              chosen_trim  <= kept_code == 6'd0  ? 6'd1  :
                              kept_code == 6'd63 ? 6'd63 : kept_code + 6'(round_up);
              divide_start <= 1'b1;
              state        <= GAIN_DIVIDE;
            end
          end

          // K_m for the re-search, the measured code scaled to the table
          GAIN_DIVIDE: begin
            if (divide_done) begin
              gain       <= quotient;
              gain_valid <= 1'b1;
              state      <= CLOSE;
            end
          end

          TRIM: begin
            if (divide_done) begin
              chosen_trim <= (divide_overflow || quotient > 63) ? 6'd63 :
                             quotient == '0                    ? 6'd1  : quotient[5:0];
              state       <= CLOSE;
            end
          end

          CLOSE: begin
            cycles      <= '0;
            locked_once <= 1'b0;
            state       <= TRACK;
          end

          // A loss of lock, or no lock within CLOSE_TIMEOUT, is a failed try
          // and recounts the table, because a drifted ring makes the old
          // table pick the same wrong band again. From the first lock on,
          // cycles counts the cycles in lock and stops at HOLD_CYCLES - 1,
          // where tries has been cleared.
          TRACK: begin
            if (lock)
              locked_once <= 1'b1;
            if (!locked_once)
              cycles <= lock ? 13'd1 : cycles + 1'b1;
            else if (!lock || cycles == 13'(HOLD_CYCLES - 1))
              cycles <= cycles;
            if (locked_once && cycles == 13'(HOLD_CYCLES - 1))
              tries <= '0;

            if (unlock_event || (!locked_once && !lock &&
                                 cycles == 13'(CLOSE_TIMEOUT - 1))) begin
              cycles      <= '0;
              entry       <= '0;
              table_valid <= 1'b0;
              tries       <= tries + 1'b1;
              if (tries + 2'd1 >= 2'(MAX_TRIES))
                state <= FAIL;
              else
                state <= TABLE_SETTLE;
            end
          end

          FAIL: begin
            if (clear_fail) begin
              pump_fail <= 1'b0;
              state     <= HALT;
            end
          end

          HALT: ;

          MANUAL: ;

          default: state <= WAIT;
        endcase
      end
    end
  end

  // ------------------------------------------------------------------------
  // Registered controls, all from the state so that preset and the PFD
  // enable change on the same edge
  // ------------------------------------------------------------------------

  wire in_table   = (state == TABLE_SETTLE) || (state == TABLE_COUNT);
  wire forcing    = (state == MEASURE_SETTLE) || (state == MEASURE_COUNT);
  wire loop_close = (state == TRACK) || (state == MANUAL);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= '0;
      trim     <= 6'd1;
      msel     <= 2'b01;
      vsel     <= 1'b0;
      closed   <= 1'b0;
      pfd_en   <= 1'b0;
      cp_en    <= 1'b0;
      ref_en   <= 1'b1;
      fb_en    <= 1'b1;
      cal_busy <= 1'b1;
      cal_fail <= 1'b0;
    end else begin
      band     <= (state == MANUAL) ? manual_band :
                  in_table          ? entry[3:1]  : chosen_band;
      trim     <= (state == MANUAL) ? manual_trim : chosen_trim;
      msel     <= in_table ? 2'b01 : msel_target;
      vsel     <= in_table && entry[0];
      closed   <= loop_close;
      pfd_en   <= loop_close || forcing;
      cp_en    <= loop_close || forcing;
      ref_en   <= !(forcing && forcing_dn);
      fb_en    <= !(forcing && !forcing_dn);
      cal_busy <= !((state == FAIL) || (state == HALT) || (state == MANUAL) ||
                    (state == TRACK && locked_once));
      cal_fail <= (state == FAIL);
    end
  end

endmodule
