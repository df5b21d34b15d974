// ============================================================================
// kbs_cal_search.sv  Gain table, band choice, confirm, trim and re-search
// ============================================================================

module kbs_cal_search #(
  parameter int COUNT_WIDTH    = 14,
  parameter int SETTLE_CYCLES  = 16,
  parameter int TABLE_CYCLES   = 2048,
  parameter int CONFIRM_WAIT   = 8,
  parameter int CONFIRM_CYCLES = 128,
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
  input  logic [9:0]             target,

  // lock detector
  input  logic                   lock,
  input  logic                   unlock_event,

  // analog controls
  output logic [2:0]             band,
  output logic [5:0]             trim,
  output logic [1:0]             msel,
  output logic                   vsel,
  output logic                   closed,

  output logic                   cal_busy,
  output logic                   cal_fail
);

  // Usable control range of the predicted lock voltage, vref +- 0.17 V, in
  // steps of the table's 60 mV vref-to-vhigh span: 17/6 steps either way.
  localparam int WINDOW_NUM = 17;
  localparam int WINDOW_DEN = 6;
  localparam int PRODUCT    = 2 * COUNT_WIDTH;
  localparam int FRACTION   = 12;                  // ratio bits below the point

  typedef enum logic [3:0] {
    WAIT, TABLE_SETTLE, TABLE_COUNT, CHOOSE, CONFIRM_SETTLE, CONFIRM_COUNT,
    SCALE_RATIO, SCALE_TABLE, TRIM, CLOSE, TRACK, FAIL, HALT, MANUAL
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
  logic [13:0]            held;

  logic                   found;
  logic [2:0]             best_band;
  logic [COUNT_WIDTH-1:0] best_distance;
  logic [COUNT_WIDTH-1:0] best_difference;
  logic [2:0]             chosen_band;
  logic [5:0]             chosen_trim;

  logic                   trim_start;
  logic                   trim_done;
  logic [5:0]             trim_code;

  logic                   rescaled;
  logic                   ratio_done;
  logic [FRACTION:0]      drift_ratio;

  // ------------------------------------------------------------------------
  // Divide ratio and band arithmetic
  // ------------------------------------------------------------------------

  wire [4:0]             ratio        = 5'd14 + {2'b00, msel_target, 1'b0};
  wire [COUNT_WIDTH-1:0] target_count = COUNT_WIDTH'(ratio) << 7;   // 2048 N / 16
  wire [COUNT_WIDTH-1:0] counted      = count - window_start;

  wire [2:0]             candidate      = cycles[2:0];
  wire [COUNT_WIDTH-1:0] cand_ref       = count_ref[candidate];
  wire [COUNT_WIDTH-1:0] cand_high      = count_high[candidate];
  wire                   cand_rises     = cand_high > cand_ref;
  wire [COUNT_WIDTH-1:0] cand_difference = cand_high - cand_ref;
  wire [COUNT_WIDTH-1:0] cand_distance  = (target_count >= cand_ref) ?
                                          target_count - cand_ref :
                                          cand_ref - target_count;
  wire                   cand_usable    = cand_rises &&
      (PRODUCT'(cand_distance) * WINDOW_DEN <= PRODUCT'(cand_difference) * WINDOW_NUM);

  // The two products of the band choice also rescale the table, a band a
  // cycle, so the rescale adds no multiplier.
  wire                   scaling        = (state == SCALE_TABLE);
  wire [COUNT_WIDTH-1:0] drift_factor   = COUNT_WIDTH'(drift_ratio);
  wire [PRODUCT-1:0]     product_left   =
      PRODUCT'(scaling ? cand_ref : cand_distance) *
      PRODUCT'(scaling ? drift_factor : best_difference);
  wire [PRODUCT-1:0]     product_right  =
      PRODUCT'(scaling ? cand_high : best_distance) *
      PRODUCT'(scaling ? drift_factor : cand_difference);

  // nearer vref: distance / difference below the best one's
  wire                   cand_nearer    = !found || product_left < product_right;

  // confirm: the 128-cycle count at the target N against C_ref / N
  wire [COUNT_WIDTH+4:0] confirm_scaled = (COUNT_WIDTH+5)'(counted) * ratio;
  wire [COUNT_WIDTH+4:0] confirm_ref    = (COUNT_WIDTH+5)'(count_ref[chosen_band]);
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
    .reference (count_ref[chosen_band]),
    .done      (ratio_done),
    .ratio     (drift_ratio)
  );

  // count times ratio, rounded half up and held at full scale
  function automatic logic [COUNT_WIDTH-1:0] scaled_count(input logic [PRODUCT-1:0] product);
    logic [PRODUCT-FRACTION:0] rounded;
    rounded = (PRODUCT-FRACTION+1)'((product >> (FRACTION - 1)) + 1'b1) >> 1;
    return (rounded >> COUNT_WIDTH) != '0 ? '1 : rounded[COUNT_WIDTH-1:0];
  endfunction

  // one write port into each half of the table
  wire [COUNT_WIDTH-1:0] table_ref  = scaling ? scaled_count(product_left)  : counted;
  wire [COUNT_WIDTH-1:0] table_high = scaling ? scaled_count(product_right) : counted;
  wire [2:0]             table_band = scaling ? candidate : entry[3:1];

  kbs_cal_trim #(.COUNT_WIDTH(COUNT_WIDTH)) u_trim (
    .clk          (clk),
    .rst_n        (rst_n),
    .start        (trim_start),
    .target       (target),
    .divide_ratio (ratio),
    .difference   (count_high[chosen_band] - count_ref[chosen_band]),
    .done         (trim_done),
    .trim         (trim_code)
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
      held            <= '0;
      found           <= 1'b0;
      best_band       <= '0;
      best_distance   <= '0;
      best_difference <= '0;
      chosen_band     <= '0;
      chosen_trim     <= 6'd1;
      trim_start      <= 1'b0;
      rescaled        <= 1'b0;
      for (int b = 0; b < 8; b++) begin
        count_ref[b]  <= '0;
        count_high[b] <= '0;
      end
    end else begin
      trim_start <= 1'b0;
      cycles     <= cycles + 1'b1;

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
                found       <= 1'b0;
                rescaled    <= 1'b0;
                state       <= CHOOSE;
              end else begin
                state <= TABLE_SETTLE;
              end
            end
          end

          // one band a cycle
          CHOOSE: begin
            if (cand_usable && cand_nearer) begin
              found           <= 1'b1;
              best_band       <= candidate;
              best_distance   <= cand_distance;
              best_difference <= cand_difference;
            end
            if (candidate == 3'd7) begin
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
              if (confirm_ok) begin
                trim_start <= 1'b1;
                state      <= TRIM;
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
            count_ref[table_band]  <= table_ref;
            count_high[table_band] <= table_high;
            if (candidate == 3'd7) begin
              cycles <= '0;
              found  <= 1'b0;
              state  <= CHOOSE;
            end
          end

          TRIM: begin
            if (trim_done) begin
              chosen_trim <= trim_code;
              state       <= CLOSE;
            end
          end

          CLOSE: begin
            cycles      <= '0;
            held        <= '0;
            locked_once <= 1'b0;
            state       <= TRACK;
          end

          // A loss of lock, or no lock within CLOSE_TIMEOUT, is a failed try
          // and recounts the table, because a drifted ring makes the old
          // table pick the same wrong band again.
          TRACK: begin
            if (lock)
              locked_once <= 1'b1;
            if (lock && held != 14'(HOLD_CYCLES))
              held <= held + 1'b1;
            if (held == 14'(HOLD_CYCLES - 1))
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
            if (clear_fail)
              state <= HALT;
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

  wire in_table = (state == TABLE_SETTLE) || (state == TABLE_COUNT);

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      band     <= '0;
      trim     <= 6'd1;
      msel     <= 2'b01;
      vsel     <= 1'b0;
      closed   <= 1'b0;
      cal_busy <= 1'b1;
      cal_fail <= 1'b0;
    end else begin
      band     <= (state == MANUAL) ? manual_band :
                  in_table          ? entry[3:1]  : chosen_band;
      trim     <= (state == MANUAL) ? manual_trim : chosen_trim;
      msel     <= in_table ? 2'b01 : msel_target;
      vsel     <= in_table && entry[0];
      closed   <= (state == TRACK) || (state == MANUAL);
      cal_busy <= !((state == FAIL) || (state == HALT) || (state == MANUAL) ||
                    (state == TRACK && locked_once));
      cal_fail <= (state == FAIL);
    end
  end

endmodule
