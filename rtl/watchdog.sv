// Watchdog on ref_clk that restarts the word clock domain when clk_word stops.
module watchdog #(
  parameter int unsigned TimeoutCycles = 1024,
  parameter int unsigned RestartCycles = 16
) (
  input  logic clk_word_i,
  input  logic rst_word_ni,
  input  logic ref_clk_i,
  input  logic rst_ref_ni,
  input  logic run_i,        // sequencer in RUN, on clk_word
  output logic restart_o,
  output logic fired_o,
  output logic [1:0] fires_o,  // Gray, restarts since the last RUN, held at 2
  output logic give_up_o
);

  localparam int unsigned TimerWidth = $clog2(TimeoutCycles);
  localparam int unsigned HoldWidth  = $clog2(RestartCycles);

  // HEARTBEAT
  logic [2:0] beat_q, beat_d, beat_gray_q;

  assign beat_d = beat_q + 3'd1;

  always_ff @(posedge clk_word_i or negedge rst_word_ni) begin
    if (!rst_word_ni) begin
      beat_q      <= '0;
      beat_gray_q <= '0;
    end else begin
      beat_q      <= beat_d;
      beat_gray_q <= beat_d ^ (beat_d >> 1);
    end
  end

  // REFERENCE SIDE
  // The flag and the count live on ref_clk, which the word-domain restart leaves alone. The count
  // runs 00, 01, 11 so that it crosses to clk_word one bit at a time.
  logic [2:0]            beat_sync, seen_q;
  logic                  run_sync;
  logic [1:0]            fires_q;
  logic [TimerWidth-1:0] timer_q;
  logic [HoldWidth-1:0]  hold_q;
  logic                  restart_q, fired_q;

  sync_2ff #(.Width(3)) u_beat_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_ni),
    .d_i    (beat_gray_q),
    .q_o    (beat_sync)
  );

  sync_2ff u_run_sync (
    .clk_i  (ref_clk_i),
    .rst_ni (rst_ref_ni),
    .d_i    (run_i),
    .q_o    (run_sync)
  );

  always_ff @(posedge ref_clk_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      fires_q <= 2'b00;
    end else if (restart_q && hold_q == '0) begin
      fires_q <= {fires_q[0], 1'b1};
    end else if (run_sync && !restart_q && fires_q != 2'b11) begin
      fires_q <= 2'b00;
    end
  end

  always_ff @(posedge ref_clk_i or negedge rst_ref_ni) begin
    if (!rst_ref_ni) begin
      seen_q    <= '0;
      timer_q   <= '0;
      hold_q    <= '0;
      restart_q <= 1'b0;
      fired_q   <= 1'b0;
    end else if (restart_q) begin
      hold_q <= hold_q + 1'b1;
      if (hold_q == HoldWidth'(RestartCycles - 1)) begin
        restart_q <= 1'b0;
        timer_q   <= '0;
      end
    end else if (beat_sync != seen_q) begin
      seen_q  <= beat_sync;
      timer_q <= '0;
    end else if (timer_q == TimerWidth'(TimeoutCycles - 1)) begin
      restart_q <= 1'b1;
      fired_q   <= 1'b1;
      hold_q    <= '0;
    end else begin
      timer_q <= timer_q + 1'b1;
    end
  end

  assign restart_o = restart_q;
  assign fired_o   = fired_q;
  assign fires_o   = fires_q;
  assign give_up_o = fires_q == 2'b11;

endmodule
