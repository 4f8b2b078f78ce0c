// Types and register fields shared by the receiver slice's control logic.
package crux_pkg;

  // RING
  localparam logic [8:0] RingMid = 9'd256;

  // SEQUENCER
  typedef enum logic [2:0] {
    SeqReset,
    SeqFreq,
    SeqOffset,
    SeqLock,
    SeqPhase,
    SeqTrain,
    SeqRun,
    SeqFail
  } seq_state_e;

  typedef enum logic [3:0] {
    FailNone        = 4'd0,
    FailFreq        = 4'd1,   // FREQ time-out
    FailOffset      = 4'd2,   // OFFSET time-out or a walk that does not settle
    FailOffsetRail  = 4'd3,   // middle code at a DAC rail in OFFSET
    FailLock        = 4'd4,   // LOCK time-out
    FailPhase       = 4'd5,   // PHASE time-out
    FailPhaseWindow = 4'd6,   // no error-free phase code
    FailTrain       = 4'd7,   // TRAIN time-out
    FailTrainRail   = 4'd8,   // TRAIN_FAIL, a code at a DAC rail
    FailTrainWalk   = 4'd9,   // TRAIN_FAIL, a walk that does not settle
    FailWatchdog    = 4'd10,  // a second watchdog restart without RUN in between
    FailCheck       = 4'd11   // the full checker does not lock on the way into RUN
  } fail_e;

  typedef enum logic [2:0] {
    FllHold,
    FllLoad,
    FllFreq,
    FllDetune,
    FllLock,
    FllRun
  } fll_mode_e;

  typedef enum logic [1:0] {
    ThrHold,
    ThrOffset,
    ThrTrain,
    ThrTrack
  } thr_mode_e;

  // CONFIGURATION FROM THE REGISTERS
  typedef struct packed {
    logic            seq_en;
    logic            offset_en;
    logic            table_en;
    logic            ring_track_en;
    logic            thr_track_en;
    logic            check_en;      // a PRBS7 pattern is checked in RUN
    logic [8:0]      ring;
    logic [3:0]      inj;
    logic [2:0]      pw;
    logic [3:0]      pdtrim;
    logic [2:0]      sel;
    logic [2:0]      fine;
    logic            edge_e;
    logic            edge_o;
    logic            odd_first;
    logic [7:0]      phase_k;
    logic [2:0]      fine_last;    // last fine code of a sel step in PHASE's sweep
    logic [5:0][7:0] thr;          // eh, em, el, oh, om, ol
    logic [3:0]      range;        // eh, el, oh, ol
    logic [15:0]     freq_timeout; // time-outs in reference windows
    logic [15:0]     offset_timeout;
    logic [15:0]     lock_timeout;
    logic [15:0]     phase_timeout;
    logic [15:0]     train_timeout;
    logic [9:0]      walk_limit;   // threshold steps in one walk
    logic [5:0]      range_offset; // LSB that the range bit adds away from zero
    logic [7:0]      settle_words;
    logic [7:0]      observe_words;
    logic [7:0]      dwell_words;
    logic [7:0]      relock_words;
  } cfg_t;

  // STATUS TO THE REGISTERS
  typedef struct packed {
    seq_state_e      state;
    fail_e           fail;
    logic            locked;
    logic            pdtrim_rail;
    logic            watchdog;
    logic [1:0]      watchdog_fires; // Gray, 0, 1 or 2 restarts since the last RUN
    logic            offset_done;
    logic            trained;
    logic [8:0]      ring;
    logic [3:0]      pdtrim;
    logic [2:0]      sel;
    logic [2:0]      fine;
    logic            edge_e;
    logic            edge_o;
    logic            odd_first;
    logic [5:0][7:0] thr;
    logic [15:0]     ref_count;
    logic [31:0]     symbols;
    logic [31:0]     errors;
  } status_t;

endpackage
