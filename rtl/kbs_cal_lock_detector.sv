// ============================================================================
// kbs_cal_lock_detector.sv  Lock detector with counting windows
// ============================================================================

module kbs_cal_lock_detector #(
  parameter int COUNT_WIDTH = 14
) (
  input  logic                   clk,
  input  logic                   rst_n,
  input  logic                   enable,
  input  logic [COUNT_WIDTH-1:0] count,
  input  logic [1:0]             window_code,   // 16, 32, 64, 128 cycles
  input  logic [2:0]             lock_windows,
  input  logic [2:0]             unlock_windows,
  output logic                   lock,
  output logic                   unlock_event
);

  logic [COUNT_WIDTH-1:0] window_start;
  logic [7:0]             cycles;
  logic                   started;
  logic [2:0]             run;             // exact windows out of lock, bad ones in lock

  // run restarts from 0 at every change of lock
  wire [7:0]             window_length = 8'd16 << window_code;
  wire [COUNT_WIDTH-1:0] counted       = count - window_start;
  wire                   exact         = (counted == COUNT_WIDTH'(window_length));

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      window_start <= '0;
      cycles       <= '0;
      started      <= 1'b0;
      run          <= '0;
      lock         <= 1'b0;
      unlock_event <= 1'b0;
    end else begin
      unlock_event <= 1'b0;

      if (!enable) begin
        cycles  <= '0;
        started <= 1'b0;
        run     <= '0;
        lock    <= 1'b0;

      end else if (!started) begin
        window_start <= count;
        cycles       <= 8'd1;
        started      <= 1'b1;

      // windows back to back, sharing their boundary sample
      end else if (cycles == window_length) begin
        window_start <= count;
        cycles       <= 8'd1;

        if (!lock) begin
          if (!exact)
            run <= '0;
          else if (run + 3'd1 >= lock_windows) begin
            run  <= '0;
            lock <= 1'b1;
          end else
            run <= run + 3'd1;

        end else begin
          if (exact)
            run <= '0;
          else if (run + 3'd1 >= unlock_windows) begin
            run          <= '0;
            lock         <= 1'b0;
            unlock_event <= 1'b1;
          end else
            run <= run + 3'd1;
        end

      end else begin
        cycles <= cycles + 8'd1;
      end
    end
  end

endmodule
