// ============================================================================
// kbs_cal_registers.sv  Register block, 8-bit port on the reference clock
// ============================================================================

module kbs_cal_registers #(
  parameter logic [9:0] TARGET_RESET  = 10'd160,
  parameter logic [7:0] LOCKCFG_RESET = 8'h31     // 32 cycles, 4 to lock, 1 to unlock
) (
  input  logic       clk,
  input  logic       rst_n,

  // port
  input  logic [2:0] address,
  input  logic [7:0] write_data,
  input  logic       write,
  output logic [7:0] read_data,

  // status
  input  logic       lock,
  input  logic       cal_busy,
  input  logic       cal_fail,
  input  logic       pump_fail,
  input  logic [7:0] measured,
  input  logic [2:0] band_used,
  input  logic [5:0] trim_used,

  // controls
  output logic       start,
  output logic       n_write,
  output logic       clear_fail,
  output logic       manual,
  output logic [1:0] msel,
  output logic [2:0] band,
  output logic [5:0] trim,
  output logic [9:0] target,
  output logic [1:0] window_code,
  output logic [2:0] lock_windows,
  output logic [2:0] unlock_windows
);

  localparam logic [2:0] CTRL     = 3'd0;
  localparam logic [2:0] STATUS   = 3'd1;
  localparam logic [2:0] BAND     = 3'd2;
  localparam logic [2:0] TRIM     = 3'd3;
  localparam logic [2:0] TARGET_L = 3'd4;
  localparam logic [2:0] LOCKCFG  = 3'd5;
  localparam logic [2:0] TARGET_H = 3'd6;
  localparam logic [2:0] MEASURED = 3'd7;

  // TARGET holds T, the count difference D = C_up - C_dn that the pump trim
  // aims at, over 512 reference cycles a direction forced from lock at the
  // trim code. MEASURED reads back half the D of the last measurement, held
  // at 255, and takes no write. STATUS bit 4 tells that cal_fail comes from
  // the pump measurement.

  logic write_error;

  // A write that names an unused address, a reserved bit, msel 11, a band
  // or trim code out of range or a zero window count is dropped whole and
  // flags write_error, so no field ever holds a code the search cannot use.
  logic accepted;
  always_comb begin
    case (address)
      CTRL:     accepted = (write_data[7:5] == 3'b000) && (write_data[2:1] != 2'b11);
      BAND:     accepted = (write_data[7:3] == 5'b00000);
      TRIM:     accepted = (write_data[7:6] == 2'b00) && (write_data[5:0] != 6'd0);
      TARGET_L: accepted = 1'b1;
      LOCKCFG:  accepted = (write_data[4:2] != 3'd0) && (write_data[7:5] != 3'd0);
      TARGET_H: accepted = (write_data[7:2] == 6'b000000);
      default:  accepted = 1'b0;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      start          <= 1'b0;
      n_write        <= 1'b0;
      clear_fail     <= 1'b0;
      manual         <= 1'b0;
      msel           <= 2'b01;
      band           <= 3'd0;
      trim           <= 6'd16;
      target         <= TARGET_RESET;
      window_code    <= LOCKCFG_RESET[1:0];
      lock_windows   <= LOCKCFG_RESET[4:2];
      unlock_windows <= LOCKCFG_RESET[7:5];
      write_error    <= 1'b0;
    end else begin
      start      <= 1'b0;
      n_write    <= 1'b0;
      clear_fail <= 1'b0;

      if (write && !accepted)
        write_error <= 1'b1;

      if (write && accepted) begin
        case (address)
          CTRL: begin
            start      <= write_data[0];
            n_write    <= (write_data[2:1] != msel);
            msel       <= write_data[2:1];
            manual     <= write_data[3];
            clear_fail <= write_data[4];
            if (write_data[4])
              write_error <= 1'b0;
          end
          BAND:     band          <= write_data[2:0];
          TRIM:     trim          <= write_data[5:0];
          TARGET_L: target[7:0]   <= write_data;
          LOCKCFG: begin
            window_code    <= write_data[1:0];
            lock_windows   <= write_data[4:2];
            unlock_windows <= write_data[7:5];
          end
          TARGET_H: target[9:8]   <= write_data[1:0];
          default: ;
        endcase
      end
    end
  end

  // read port
  always_comb begin
    case (address)
      CTRL:     read_data = {4'b0000, manual, msel, 1'b0};
      STATUS:   read_data = {3'b000, pump_fail, write_error, cal_fail, cal_busy, lock};
      BAND:     read_data = {5'b00000, band_used};
      TRIM:     read_data = {2'b00, trim_used};
      TARGET_L: read_data = target[7:0];
      LOCKCFG:  read_data = {unlock_windows, lock_windows, window_code};
      TARGET_H: read_data = {6'b000000, target[9:8]};
      MEASURED: read_data = measured;
      default:  read_data = 8'h00;
    endcase
  end

endmodule
