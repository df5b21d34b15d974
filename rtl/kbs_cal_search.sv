// ============================================================================
// kbs_cal_search.sv  Gain table, band choice, pump gain, trim, re-search
// ============================================================================

module kbs_cal_search #(
  parameter int COUNT_WIDTH    = 14,
  parameter int SETTLE_CYCLES  = 16,
  parameter int TABLE_CYCLES   = 2048,
  parameter int CONFIRM_WAIT   = 8,
  parameter int CONFIRM_CYCLES = 128,
  parameter int PROBE_CYCLES   = 512,
  parameter int DITHER_CYCLES  = 10,
  parameter int FORCE_WAIT     = 6,
  parameter int FORCE_CYCLES   = 16,
  parameter int RELOCK_CYCLES  = 128,
  parameter int BURSTS         = 32,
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
  output logic                   tracking,
  output logic                   pfd_en,
  output logic                   cp_en,
  output logic                   ref_en,
  output logic                   fb_en,

  output logic                   cal_busy,
  output logic                   cal_fail,
  output logic                   pump_fail,
  output logic [7:0]             measured       // D / 2 of the last measurement, held at 255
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
  localparam int HELD_WIDTH = 2 * COUNT_WIDTH;           // window_start, sum_up

  // The loop locks at LOCK_CODE, and the pump is forced at MEASURE_CODE,
  // whose vctrl step of about 55 mV stays near the local slope of the band.
  // Its two legs share out the legs' own spread under offsets. Over BURSTS
  // bursts of 2 x FORCE_CYCLES a direction, D aims at 2 T MEASURE_CODE /
  // trim, twice the 512-cycle scale of T.
  localparam int LOCK_CODE    = 16;
  localparam int MEASURE_CODE = 12;

  typedef enum logic [4:0] {
    WAIT, TABLE_SETTLE, TABLE_COUNT, CHOOSE, CONFIRM_SETTLE, CONFIRM_COUNT,
    SCALE_RATIO, SCALE_TABLE, PROBE_LOCK, DITHER, FORCE_SETTLE, FORCE_COUNT, RELOCK,
    MEASURE_CHECK, MEASURE_DIVIDE, GAIN_DIVIDE, TRIM, CLOSE, TRACK, FAIL, HALT,
    MANUAL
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

  // One measurement for each N, the target N first. rate counts them, and
  // is 3 once K_m holds for all three.
  logic [1:0]             rate;
  logic [COUNT_WIDTH-1:0] gain [3];         // K_m, the measured trim constant of each N
  logic [COUNT_WIDTH-1:0] sum_up;
  logic [COUNT_WIDTH-1:0] sum_dn;
  logic [1:0]             window;           // up, dn, dn, up
  logic [4:0]             burst;

  logic                   rescaled;
  logic                   ratio_done;
  logic [FRACTION:0]      drift_ratio;

  // ------------------------------------------------------------------------
  // Divide ratio and band arithmetic
  // ------------------------------------------------------------------------

  wire                   gain_valid   = (rate == 2'd3);
  wire [1:0]             msel_other   = (rate == 2'd1) ? ((msel_target == 2'd0) ? 2'd1 : 2'd0) :
                                                        ((msel_target == 2'd2) ? 2'd1 : 2'd2);
  wire [1:0]             msel_now     = (gain_valid || rate == 2'd0) ? msel_target : msel_other;
  wire                   other_rate   = !gain_valid && rate != 2'd0;
  wire [4:0]             ratio        = 5'd14 + {2'b00, msel_now, 1'b0};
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
  // or write on the second cycle. The held product sits in window_start
  // and sum_up, which neither of them uses.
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
        factor_left  = gain[msel_target];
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
  wire [PRODUCT-1:0]     held_product   = PRODUCT'({window_start, sum_up});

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

  // D = sum of C_up - sum of C_dn, counted with the pump forced from lock
  wire [COUNT_WIDTH:0]   pump_difference = {1'b0, sum_up} - {1'b0, sum_dn};
  wire                   pump_dead       = pump_difference[COUNT_WIDTH] ||
                                           pump_difference == '0;
  wire                   window_dn       = window[0] ^ window[1];
  wire                   too_weak        = divide_overflow || quotient > 95;
  wire                   rate_lost       = other_rate &&
      ((state == CHOOSE && second_half && candidate == 3'd7 && !found && !cand_usable) ||
       (state == MEASURE_CHECK && pump_dead) ||
       (state == MEASURE_DIVIDE && divide_done && too_weak));

  // trim = round(2 T MEASURE_CODE / D) after the measurement,
  // K_m = round(8 c dC / N) of its band, and
  // trim = round(K_m N / (8 dC)) when the search ends with all three K_m.
  // The divider reads the denominator on every step. N, the chosen band,
  // the sums and the table hold still while it runs, because a write of
  // msel or a mode change leaves these states before it changes them.
  wire [NUM_WIDTH-1:0] numerator   = (state == MEASURE_DIVIDE) ?
                                     NUM_WIDTH'(target) * NUM_WIDTH'(2 * MEASURE_CODE) :
                                     NUM_WIDTH'(product);
  wire [DEN_WIDTH-1:0] denominator = (state == GAIN_DIVIDE)    ? DEN_WIDTH'(ratio) :
                                     (state == MEASURE_DIVIDE) ? DEN_WIDTH'(pump_difference) :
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
      rate            <= '0;
      sum_up          <= '0;
      sum_dn          <= '0;
      window          <= '0;
      burst           <= '0;
      measured        <= '0;
      pump_fail       <= 1'b0;
      for (int n = 0; n < 3; n++)
        gain[n] <= '0;
      for (int b = 0; b < 8; b++) begin
        count_ref[b]  <= '0;
        count_high[b] <= '0;
      end
    end else begin
      divide_start <= 1'b0;
      cycles       <= cycles + 1'b1;
      if (holding)
        {window_start, sum_up} <= HELD_WIDTH'(product);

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
        rate        <= '0;
        pump_fail   <= 1'b0;
        state       <= TABLE_SETTLE;

      end else if (n_write && table_valid && state != MANUAL) begin
        cycles   <= '0;
        found    <= 1'b0;
        tries    <= '0;
        rescaled <= 1'b0;
        if (!gain_valid)
          rate <= '0;
        state    <= CHOOSE;

      // A band missing, a dead pump or one too weak at another N than the
      // target gives that N the target's K_m, which the trim then scales by
      // the band's table.
      end else if (rate_lost) begin
        gain[msel_now] <= gain[msel_target];
        rate           <= rate + 1'b1;
        cycles         <= '0;
        found          <= 1'b0;
        state          <= CHOOSE;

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
                rate        <= '0;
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
                chosen_trim <= 6'(LOCK_CODE);
                sum_up      <= '0;
                sum_dn      <= '0;
                window      <= '0;
                burst       <= '0;
                state       <= PROBE_LOCK;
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

          // The loop locks at the chosen band, then each burst forces the
          // pump up, down, down and up from that lock and relocks. The
          // integrator's ramp then cancels in D, and so does the drift of
          // unequal up and dn currents, which the relock removes.
          PROBE_LOCK: begin
            if (cycles == 13'(PROBE_CYCLES - 1)) begin
              cycles <= '0;
              state  <= DITHER;
            end
          end

          // The loop relocks to the same divider phase before every burst,
          // so the counts of every burst would round alike and the rounding
          // would add up. With the pump off and vctrl held, the divider
          // runs burst[2:0] cycles at a modulus 2 away, which moves its phase
          // by 2 burst[2:0] / N of a cycle against the reference.
          DITHER: begin
            if (cycles == 13'(DITHER_CYCLES - 1)) begin
              cycles <= '0;
              state  <= FORCE_SETTLE;
            end
          end

          FORCE_SETTLE: begin
            if (cycles == 13'(FORCE_WAIT - 1)) begin
              window_start <= count;
              cycles       <= '0;
              state        <= FORCE_COUNT;
            end
          end

          FORCE_COUNT: begin
            if (cycles == 13'(FORCE_CYCLES - 1)) begin
              cycles <= '0;
              window <= window + 1'b1;
              if (window_dn)
                sum_dn <= sum_dn + counted;
              else
                sum_up <= sum_up + counted;
              if (window != 2'd3)
                state <= FORCE_SETTLE;
              else if (burst == 5'(BURSTS - 1))
                state <= MEASURE_CHECK;
              else
                state <= RELOCK;
            end
          end

          RELOCK: begin
            if (cycles == 13'(RELOCK_CYCLES - 1)) begin
              cycles <= '0;
              burst  <= burst + 1'b1;
              state  <= DITHER;
            end
          end

          MEASURE_CHECK: begin
            if (pump_dead) begin
              pump_fail <= 1'b1;
              state     <= FAIL;
            end else begin
              measured     <= (pump_difference > 511) ? 8'hff : pump_difference[8:1];
              divide_start <= 1'b1;
              state        <= MEASURE_DIVIDE;
            end
          end

          // A code from 64 to 95 is held at 63, the most the pump gives.
          // One of 96 or more, where code 63 would leave two thirds of the
          // aim or less, is a pump too weak. 0 is held at 1.
          MEASURE_DIVIDE: begin
            if (divide_done) begin
              if (too_weak) begin
                pump_fail <= 1'b1;
                state     <= FAIL;
              end else begin
                chosen_trim  <= quotient > 63   ? 6'd63 :
                                quotient == '0 ? 6'd1  : quotient[5:0];
                divide_start <= 1'b1;
                state        <= GAIN_DIVIDE;
              end
            end
          end

          // K_m of this N, then the next N or the target N
          GAIN_DIVIDE: begin
            if (divide_done) begin
              gain[msel_now] <= quotient;
              rate           <= rate + 1'b1;
              cycles         <= '0;
              found          <= 1'b0;
              state          <= CHOOSE;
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
  wire forcing    = (state == FORCE_SETTLE) || (state == FORCE_COUNT);
  wire holding_c1 = (state == DITHER);
  wire measuring  = forcing || holding_c1 || (state == PROBE_LOCK) || (state == RELOCK);
  wire in_track   = (state == TRACK) || (state == MANUAL);
  wire loop_close = in_track || measuring;
  wire pump_run   = loop_close && !holding_c1;

  // modulus of the dither: N - 2, or 16 at N = 14
  wire       dithering = holding_c1 && (cycles[2:0] < burst[2:0]) && (cycles[12:3] == '0);
  wire [1:0] msel_dither = (msel_now == 2'd0) ? 2'd1 : msel_now - 2'd1;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= '0;
      trim     <= 6'd1;
      msel     <= 2'b01;
      vsel     <= 1'b0;
      closed   <= 1'b0;
      tracking <= 1'b0;
      pfd_en   <= 1'b0;
      cp_en    <= 1'b0;
      ref_en   <= 1'b1;
      fb_en    <= 1'b1;
      cal_busy <= 1'b1;
      cal_fail <= 1'b0;
    end else begin
      band     <= (state == MANUAL) ? manual_band :
                  in_table          ? entry[3:1]  : chosen_band;
      trim     <= (state == MANUAL) ? manual_trim :
                  forcing           ? 6'(MEASURE_CODE) : chosen_trim;
      msel     <= in_table  ? 2'b01 :
                  dithering ? msel_dither : msel_now;
      vsel     <= in_table && entry[0];
      closed   <= loop_close;
      tracking <= in_track;
      pfd_en   <= pump_run;
      cp_en    <= pump_run;
      ref_en   <= !(forcing && window_dn);
      fb_en    <= !(forcing && !window_dn);
      cal_busy <= !((state == FAIL) || (state == HALT) || (state == MANUAL) ||
                    (state == TRACK && locked_once));
      cal_fail <= (state == FAIL);
    end
  end

endmodule
