// Register block of the slice on an APB-style port in the clk_word domain.
module regs
  import crux_pkg::*;
#(
  parameter logic [8:0] RingMin = 9'd32
) (
  input  logic        clk_i,
  input  logic        rst_ni,       // external reset only
  input  logic        rst_ring_ni,  // also the watchdog restart, which loads the mid ring code

  // APB
  input  logic        psel_i,
  input  logic        penable_i,
  input  logic        pwrite_i,
  input  logic [7:0]  paddr_i,
  input  logic [31:0] pwdata_i,
  output logic [31:0] prdata_o,
  output logic        pready_o,
  output logic        pslverr_o,

  output cfg_t        cfg_o,
  output logic        restart_o,  // a write to a code, threshold or time-out register
  output logic        clear_o,    // a write to a count clears both counts
  input  status_t     status_i
);

  // ADDRESSES
  localparam logic [7:0] AddrCtrl     = 8'h00;
  localparam logic [7:0] AddrClock    = 8'h04;
  localparam logic [7:0] AddrPhase    = 8'h08;
  localparam logic [7:0] AddrThrEven  = 8'h0C;
  localparam logic [7:0] AddrThrOdd   = 8'h10;
  localparam logic [7:0] AddrTimeoutA = 8'h14;
  localparam logic [7:0] AddrTimeoutB = 8'h18;
  localparam logic [7:0] AddrTimeoutC = 8'h1C;
  localparam logic [7:0] AddrTiming   = 8'h20;
  localparam logic [7:0] AddrStatus   = 8'h40;
  localparam logic [7:0] AddrCodes    = 8'h44;
  localparam logic [7:0] AddrLiveEven = 8'h48;
  localparam logic [7:0] AddrLiveOdd  = 8'h4C;
  localparam logic [7:0] AddrRefCount = 8'h50;
  localparam logic [7:0] AddrSymbols  = 8'h54;
  localparam logic [7:0] AddrErrors   = 8'h58;

  // RESET VALUES
  // inj, pw and pdtrim are the bench defaults (benches/defaults.py); edge_e and edge_o are the
  // lane's starting pair.
  function automatic cfg_t cfg_reset();
    cfg_t cfg;
    cfg.seq_en         = 1'b1;
    cfg.offset_en      = 1'b1;
    cfg.table_en       = 1'b1;
    cfg.ring_track_en  = 1'b1;
    cfg.thr_track_en   = 1'b0;
    cfg.check_en       = 1'b1;
    cfg.ring           = RingMid;
    cfg.inj            = 4'd12;
    cfg.pw             = 3'd3;
    cfg.pdtrim         = 4'd8;
    cfg.sel            = 3'd0;
    cfg.fine           = 3'd0;
    cfg.edge_e         = 1'b0;
    cfg.edge_o         = 1'b1;
    cfg.odd_first      = 1'b0;
    cfg.phase_k        = 8'd8;
    cfg.fine_last      = 3'd6;
    // outer thresholds clear of the noise on a dead input before TRAIN, so that no window of it
    // counts as active
    cfg.thr            = {8'hE0, 8'h00, 8'h20, 8'hE0, 8'h00, 8'h20};
    cfg.range          = 4'b0000;
    cfg.freq_timeout   = 16'd512;
    cfg.offset_timeout = 16'd256;
    cfg.lock_timeout   = 16'd64;
    cfg.phase_timeout  = 16'd64;
    cfg.train_timeout  = 16'd256;
    cfg.walk_limit     = 10'd512;
    cfg.range_offset   = 6'd42;
    cfg.settle_words   = 8'd12;
    cfg.observe_words  = 8'd4;
    cfg.dwell_words    = 8'd8;
    cfg.relock_words   = 8'd16;
    return cfg;
  endfunction

  cfg_t       cfg_q, cfg_d;
  logic [8:0] ring_q;
  logic write, config_write, restart_write, count_write, mapped;

  // CTRL and TIMING act live, so only the codes, thresholds and time-outs restart the sequencer.
  // The sequencer never writes a register, so no restart can loop.
  assign write         = psel_i && penable_i && pwrite_i;
  assign config_write  = write && paddr_i <= AddrTiming && paddr_i[1:0] == 2'b00;
  assign restart_write = config_write && paddr_i != AddrCtrl && paddr_i != AddrTiming;
  assign count_write   = write && (paddr_i == AddrSymbols || paddr_i == AddrErrors);

  // ring codes below RingMin would stop the ring, so a write is clamped
  function automatic logic [8:0] clamp_ring(logic [8:0] code);
    return (code < RingMin) ? RingMin : code;
  endfunction

  // WRITE
  always_comb begin
    cfg_d      = cfg_q;
    cfg_d.ring = ring_q;
    if (config_write) begin
      unique case (paddr_i)
        AddrCtrl: begin
          cfg_d.seq_en        = pwdata_i[0];
          cfg_d.offset_en     = pwdata_i[1];
          cfg_d.table_en      = pwdata_i[2];
          cfg_d.ring_track_en = pwdata_i[3];
          cfg_d.thr_track_en  = pwdata_i[4];
          cfg_d.check_en      = pwdata_i[5];
        end
        AddrClock: begin
          cfg_d.ring   = clamp_ring(pwdata_i[8:0]);
          cfg_d.inj    = pwdata_i[15:12];
          cfg_d.pw     = pwdata_i[18:16];
          cfg_d.pdtrim = pwdata_i[23:20];
        end
        AddrPhase: begin
          cfg_d.sel       = pwdata_i[2:0];
          cfg_d.fine      = pwdata_i[6:4];
          cfg_d.edge_e    = pwdata_i[8];
          cfg_d.edge_o    = pwdata_i[9];
          cfg_d.odd_first = pwdata_i[10];
          cfg_d.phase_k   = pwdata_i[23:16];
          cfg_d.fine_last = pwdata_i[26:24];
        end
        AddrThrEven: begin
          cfg_d.thr[0]   = pwdata_i[7:0];
          cfg_d.thr[1]   = pwdata_i[15:8];
          cfg_d.thr[2]   = pwdata_i[23:16];
          cfg_d.range[0] = pwdata_i[24];
          cfg_d.range[1] = pwdata_i[25];
        end
        AddrThrOdd: begin
          cfg_d.thr[3]   = pwdata_i[7:0];
          cfg_d.thr[4]   = pwdata_i[15:8];
          cfg_d.thr[5]   = pwdata_i[23:16];
          cfg_d.range[2] = pwdata_i[24];
          cfg_d.range[3] = pwdata_i[25];
        end
        AddrTimeoutA: begin
          cfg_d.freq_timeout   = pwdata_i[15:0];
          cfg_d.offset_timeout = pwdata_i[31:16];
        end
        AddrTimeoutB: begin
          cfg_d.lock_timeout  = pwdata_i[15:0];
          cfg_d.phase_timeout = pwdata_i[31:16];
        end
        AddrTimeoutC: begin
          cfg_d.train_timeout = pwdata_i[15:0];
          cfg_d.walk_limit    = pwdata_i[25:16];
          cfg_d.range_offset  = pwdata_i[31:26];
        end
        AddrTiming: begin
          cfg_d.settle_words  = pwdata_i[7:0];
          cfg_d.observe_words = pwdata_i[15:8];
          cfg_d.dwell_words   = pwdata_i[23:16];
          cfg_d.relock_words  = pwdata_i[31:24];
        end
        default: ;
      endcase
    end
  end

  always_ff @(posedge clk_i or negedge rst_ring_ni) begin
    if (!rst_ring_ni) begin
      ring_q <= RingMid;
    end else begin
      ring_q <= cfg_d.ring;
    end
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      cfg_q     <= cfg_reset();
      restart_o <= 1'b0;
      clear_o   <= 1'b0;
    end else begin
      cfg_q     <= cfg_d;
      restart_o <= restart_write;
      clear_o   <= count_write;
    end
  end

  // READ
  always_comb begin
    prdata_o = '0;
    mapped   = 1'b1;
    unique case (paddr_i)
      AddrCtrl:     prdata_o[5:0] = {cfg_q.check_en, cfg_q.thr_track_en, cfg_q.ring_track_en, cfg_q.table_en,
                                     cfg_q.offset_en, cfg_q.seq_en};
      AddrClock:    prdata_o = {8'd0, cfg_q.pdtrim, 1'b0, cfg_q.pw, cfg_q.inj, 3'd0, ring_q};
      AddrPhase:    prdata_o = {5'd0, cfg_q.fine_last, cfg_q.phase_k, 5'd0, cfg_q.odd_first, cfg_q.edge_o,
                                cfg_q.edge_e, 1'b0, cfg_q.fine, 1'b0, cfg_q.sel};
      AddrThrEven:  prdata_o = {6'd0, cfg_q.range[1:0], cfg_q.thr[2], cfg_q.thr[1], cfg_q.thr[0]};
      AddrThrOdd:   prdata_o = {6'd0, cfg_q.range[3:2], cfg_q.thr[5], cfg_q.thr[4], cfg_q.thr[3]};
      AddrTimeoutA: prdata_o = {cfg_q.offset_timeout, cfg_q.freq_timeout};
      AddrTimeoutB: prdata_o = {cfg_q.phase_timeout, cfg_q.lock_timeout};
      AddrTimeoutC: prdata_o = {cfg_q.range_offset, cfg_q.walk_limit, cfg_q.train_timeout};
      AddrTiming:   prdata_o = {cfg_q.relock_words, cfg_q.dwell_words, cfg_q.observe_words,
                                cfg_q.settle_words};
      AddrStatus:   prdata_o = {17'd0, status_i.watchdog_fires, status_i.trained, status_i.offset_done, status_i.watchdog,
                                status_i.pdtrim_rail, status_i.locked, status_i.fail, 1'b0,
                                status_i.state};
      AddrCodes:    prdata_o = {5'd0, status_i.odd_first, status_i.edge_o, status_i.edge_e, 1'b0,
                                status_i.fine, 1'b0, status_i.sel, status_i.pdtrim, 3'd0,
                                status_i.ring};
      AddrLiveEven: prdata_o = {8'd0, status_i.thr[2], status_i.thr[1], status_i.thr[0]};
      AddrLiveOdd:  prdata_o = {8'd0, status_i.thr[5], status_i.thr[4], status_i.thr[3]};
      AddrRefCount: prdata_o = {16'd0, status_i.ref_count};
      AddrSymbols:  prdata_o = status_i.symbols;
      AddrErrors:   prdata_o = status_i.errors;
      default:      mapped   = 1'b0;
    endcase
  end

  assign pready_o  = 1'b1;
  assign pslverr_o = psel_i && penable_i && !mapped;
  always_comb begin
    cfg_o      = cfg_q;
    cfg_o.ring = ring_q;
  end

endmodule
