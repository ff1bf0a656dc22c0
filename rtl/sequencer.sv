// Fuse memory sequencer

module sequencer (
    input  logic        CLK,
    input  logic        RST_N,
    input  logic        RD,
    input  logic        TM_EN,
    input  logic        PGM,
    input  logic [4:0]  A,
    input  logic        DIN,
    output logic        BLPRE,
    output logic        STRONG_N,
    output logic        WEAK_N,
    output logic        RWL_EN,
    output logic        SAEN,
    output logic        COMP_EN,
    output logic        DCLR,
    output logic        SL_PD,
    output logic        SL_PGM,
    output logic [23:0] PGM_COL,
    output logic [23:0] PD
);

  localparam int Columns = 24;

  // One-hot state, idle when no bit is set
  logic read_strong, read_sense;
  logic read_weak, read_settle, verify_sense;
  logic compare_first, compare_second, compare_hold, read_wait;
  logic pgm_release, pgm_switch, pgm_column, pgm_column_off, pgm_unswitch;

  logic        rd_last, pgm_last, pgm_rise_last;
  logic        wait_read, wait_verify, verify_first;
  logic [4:0]  address;
  logic        data;
  logic        read_return;
  logic        read_clear_n;
  logic        idle;

  // Keep every input within two gates of a flip-flop, because it is set up only
  // 1 ns before the clock. The terms below come from flip-flops alone and are kept
  // as nets, and synthesis maps them apart from the input logic.
  (* keep *) logic ready, ready_rise, idle_pending, read_window, verify_window;
  (* keep *) logic pending_strong, pending_weak, hold_active, hold_strong, hold_weak;
  (* keep *) logic keep_read, keep_verify, wait_stay, compare_stay, sense_any;
  (* keep *) logic pgm_hold, sl_pgm_step, pgm_active, stay_busy, busy_on_read, busy_on_pgm;
  (* keep *) logic [Columns-1:0] column_select;

  assign ready          = idle && !(wait_read || wait_verify);
  assign ready_rise     = ready && !pgm_last;
  assign idle_pending   = idle && (wait_read || wait_verify);
  assign pending_weak   = idle && wait_verify && (verify_first || !wait_read);
  assign pending_strong = idle && wait_read && !pending_weak;
  assign keep_read      = wait_read && !pending_strong;
  assign keep_verify    = wait_verify && !pending_weak;
  assign read_window    = !ready && !rd_last && !pending_strong;
  assign verify_window  = !ready && !rd_last && !pending_weak;
  assign hold_active    = idle_pending || read_strong || read_weak || read_settle;
  assign hold_strong    = pending_strong || read_strong;
  assign hold_weak      = pending_weak || read_weak || read_settle;
  assign wait_stay      = read_sense || read_wait;
  assign compare_stay   = verify_sense || compare_first || compare_second;
  assign sense_any      = read_sense || verify_sense;
  assign pgm_hold       = pgm_switch || pgm_column || pgm_column_off;
  assign sl_pgm_step    = pgm_release || pgm_switch;
  assign pgm_active     = pgm_switch || pgm_column;
  assign stay_busy      = hold_active || compare_stay || pgm_hold;
  assign busy_on_read   = idle || compare_hold || wait_stay;
  assign busy_on_pgm    = pgm_release || ready_rise;

  // Decode the registered address and data, never the pins. The select is kept
  // apart from the last gate, so each column's enable is one AND of a settled select
  // and the pgm_column flip-flop. The address and data load only at an edge that
  // follows a sample of PGM low, the last being the edge that samples PGM rising.
  // pgm_column is low across every such edge: it rises two clocks after that last
  // load and falls at the edge that samples PGM low, one clock before the next one.
  // So no enable can glitch while SL is at VPGM.
  always_comb begin
    for (int column = 0; column < Columns; column++)
      column_select[column] = data && (address == 5'(column));
  end
  assign PGM_COL = column_select & {Columns{pgm_column}};

  // Next state
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      read_strong    <= 1'b0;
      read_sense     <= 1'b0;
      read_weak      <= 1'b0;
      read_settle    <= 1'b0;
      verify_sense   <= 1'b0;
      compare_first  <= 1'b0;
      compare_second <= 1'b0;
      compare_hold   <= 1'b0;
      read_wait      <= 1'b0;
      pgm_release    <= 1'b0;
      pgm_switch     <= 1'b0;
      pgm_column     <= 1'b0;
      pgm_column_off <= 1'b0;
      pgm_unswitch   <= 1'b0;
    end else begin
      read_strong    <= (ready && RD && !TM_EN) || pending_strong;
      read_sense     <= read_strong;
      read_weak      <= (ready && RD && TM_EN) || pending_weak;
      read_settle    <= read_weak;
      verify_sense   <= read_settle;
      compare_first  <= verify_sense;
      compare_second <= compare_first;
      compare_hold   <= compare_second || (compare_hold && RD && TM_EN);
      read_wait      <= RD && (wait_stay || (compare_hold && !TM_EN));
      pgm_release    <= ready_rise && PGM && !RD;
      pgm_switch     <= pgm_release && PGM;
      pgm_column     <= pgm_active && PGM;
      pgm_column_off <= pgm_column && !PGM;
      pgm_unswitch   <= (pgm_switch && !PGM) || pgm_column_off;
    end
  end

  // Register idle instead of decoding it from the state, because the OR of 14 state
  // bits is too slow at the slow corner. It is set exactly when no state bit will be.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) idle <= 1'b1;
    else        idle <= !(stay_busy || (RD && busy_on_read) || (PGM && busy_on_pgm));
  end

  // Sample the inputs at every edge
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      rd_last       <= 1'b0;
      pgm_last      <= 1'b1;
      pgm_rise_last <= 1'b0;
    end else begin
      rd_last       <= RD;
      pgm_last      <= PGM;
      pgm_rise_last <= PGM && !pgm_last;
    end
  end

  // Latch a request that cannot start yet: one read and one verify can wait, and run
  // in the order they were made. A request of a kind already waiting joins it. A request
  // at the edge where a waiting one starts waits too, unless it is of the same kind.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      wait_read    <= 1'b0;
      wait_verify  <= 1'b0;
      verify_first <= 1'b0;
    end else begin
      wait_read    <= keep_read || (RD && !TM_EN && read_window);
      wait_verify  <= keep_verify || (RD && TM_EN && verify_window);
      verify_first <= keep_verify && (!keep_read || verify_first);
    end
  end

  // Register A and DIN at the edge that samples PGM rising, then hold them while
  // PGM stays high and one clock after, until the column is off
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      address <= 5'd0;
      data    <= 1'b0;
    end else if (!pgm_last) begin
      address <= A;
      data    <= DIN;
    end
  end

  // Write PD from the registered address and data
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      PD <= '0;
    end else if (pgm_rise_last) begin
      for (int column = 0; column < Columns; column++)
        if (address == 5'(column)) PD[column] <= data;
    end
  end

  // Program and compare outputs
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      SL_PD   <= 1'b1;
      SL_PGM  <= 1'b0;
      COMP_EN <= 1'b0;
    end else begin
      SL_PD   <= !((PGM && ((ready_rise && !RD) || pgm_release)) || pgm_hold);
      SL_PGM  <= (sl_pgm_step && PGM) || pgm_column;
      COMP_EN <= compare_stay || (compare_hold && RD && TM_EN);
    end
  end

  // End the read phase at the falling edge after SAEN
  always_ff @(negedge CLK or negedge RST_N) begin
    if (!RST_N) read_return <= 1'b0;
    else        read_return <= sense_any;
  end

  // The read outputs step at rising edges and return together at that falling
  // edge through their asynchronous set or reset, so each stays a flip-flop output.
  assign read_clear_n = RST_N && !read_return;

  always_ff @(posedge CLK or negedge read_clear_n) begin
    if (!read_clear_n) begin
      BLPRE    <= 1'b1;
      STRONG_N <= 1'b1;
      WEAK_N   <= 1'b1;
      RWL_EN   <= 1'b0;
    end else begin
      BLPRE    <= !((idle && RD) || hold_active);
      STRONG_N <= !((ready && RD && !TM_EN) || hold_strong);
      WEAK_N   <= !((ready && RD && TM_EN) || hold_weak);
      RWL_EN   <= (idle && RD) || hold_active;
    end
  end

  // Hold SAEN for a whole clock. The comparators hold their inputs, so they may
  // resolve after the bitlines collapse, and at ss a small input needs most of it.
  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) SAEN <= 1'b0;
    else        SAEN <= read_strong || read_settle;
  end

  // Clear DOUT while reset is asserted
  assign DCLR = !RST_N;

endmodule
