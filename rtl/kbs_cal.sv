// ============================================================================
// kbs_cal.sv  Calibration logic of the receive clock
// ============================================================================

module kbs_cal (
  input  logic       clk,          // reference, 250 MHz
  input  logic       rst_n,
  input  logic       div_clk,

  input  logic [2:0] reg_address,
  input  logic [7:0] reg_write_data,
  input  logic       reg_write,
  output logic [7:0] reg_read_data,

  output logic       bias_en,
  output logic       lf_en,
  output logic       preset,
  output logic       vsel,
  output logic       pfd_en,
  output logic       cp_en,
  output logic       ref_en,
  output logic       fb_en,
  output logic [2:0] band,
  output logic [5:0] trim,
  output logic [1:0] msel,
  output logic       lock,
  output logic       cal_busy,
  output logic       cal_fail
);

  localparam int COUNT_WIDTH = 14;

  logic                   rst_sync_n;
  logic [COUNT_WIDTH-1:0] gray;
  logic [COUNT_WIDTH-1:0] count;
  logic                   ready;
  logic                   closed;
  logic                   tracking;
  logic                   unlock_event;

  logic                   start;
  logic                   n_write;
  logic                   clear_fail;
  logic                   manual;
  logic [1:0]             msel_target;
  logic [2:0]             manual_band;
  logic [5:0]             manual_trim;
  logic [9:0]             target;
  logic                   pump_fail;
  logic [7:0]             measured;
  logic [1:0]             window_code;
  logic [2:0]             lock_windows;
  logic [2:0]             unlock_windows;

  kbs_cal_reset_sync u_reset_sync (
    .clk        (clk),
    .rst_n      (rst_n),
    .rst_sync_n (rst_sync_n)
  );

  // divider count
  kbs_cal_gray_counter #(.WIDTH(COUNT_WIDTH)) u_counter (
    .div_clk (div_clk),
    .rst_n   (rst_n),
    .gray    (gray)
  );

  kbs_cal_count_sync #(.WIDTH(COUNT_WIDTH)) u_count_sync (
    .clk   (clk),
    .rst_n (rst_sync_n),
    .gray  (gray),
    .count (count)
  );

  // start-up
  kbs_cal_sequencer u_sequencer (
    .clk     (clk),
    .rst_n   (rst_sync_n),
    .bias_en (bias_en),
    .lf_en   (lf_en),
    .ready   (ready)
  );

  // search and trim
  kbs_cal_search #(.COUNT_WIDTH(COUNT_WIDTH)) u_search (
    .clk          (clk),
    .rst_n        (rst_sync_n),
    .ready        (ready),
    .count        (count),
    .start        (start),
    .n_write      (n_write),
    .clear_fail   (clear_fail),
    .manual       (manual),
    .msel_target  (msel_target),
    .manual_band  (manual_band),
    .manual_trim  (manual_trim),
    .target       (target),
    .lock         (lock),
    .unlock_event (unlock_event),
    .band         (band),
    .trim         (trim),
    .msel         (msel),
    .vsel         (vsel),
    .closed       (closed),
    .tracking     (tracking),
    .pfd_en       (pfd_en),
    .cp_en        (cp_en),
    .ref_en       (ref_en),
    .fb_en        (fb_en),
    .cal_busy     (cal_busy),
    .cal_fail     (cal_fail),
    .pump_fail    (pump_fail),
    .measured     (measured)
  );

  // lock detector
  kbs_cal_lock_detector #(.COUNT_WIDTH(COUNT_WIDTH)) u_lock_detector (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .enable         (tracking),
    .count          (count),
    .window_code    (window_code),
    .lock_windows   (lock_windows),
    .unlock_windows (unlock_windows),
    .lock           (lock),
    .unlock_event   (unlock_event)
  );

  // registers
  kbs_cal_registers u_registers (
    .clk            (clk),
    .rst_n          (rst_sync_n),
    .address        (reg_address),
    .write_data     (reg_write_data),
    .write          (reg_write),
    .read_data      (reg_read_data),
    .lock           (lock),
    .cal_busy       (cal_busy),
    .cal_fail       (cal_fail),
    .pump_fail      (pump_fail),
    .measured       (measured),
    .band_used      (band),
    .trim_used      (trim),
    .start          (start),
    .n_write        (n_write),
    .clear_fail     (clear_fail),
    .manual         (manual),
    .msel           (msel_target),
    .band           (manual_band),
    .trim           (manual_trim),
    .target         (target),
    .window_code    (window_code),
    .lock_windows   (lock_windows),
    .unlock_windows (unlock_windows)
  );

  // The loop is also closed while the search measures the pump gain from
  // lock, but the lock detector runs only once the search tracks.
  assign preset = !closed;

endmodule
