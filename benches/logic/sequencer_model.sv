// Sequencer reference model

module sequencer_model (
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

  typedef enum {Idle, Read, Verify, Waiting, Program} mode_t;

  mode_t      mode;
  int         phase;
  int         steps;
  bit         undoing;
  bit         wait_read, wait_verify, verify_first;
  logic       rd_before, pgm_before;
  bit         pd_due;
  logic [4:0] pd_address, column_address;
  logic       pd_data, column_data;

  // Counters for the bench
  bit ready;
  int reads, verifies, programs;
  int requests_latched, requests_dropped;
  string drop_case;

  assign DCLR = !RST_N;

  task automatic clear();
    mode = Idle;
    phase = 0;
    steps = 0;
    undoing = 0;
    wait_read = 0;
    wait_verify = 0;
    verify_first = 0;
    rd_before = 0;
    pgm_before = 1;
    pd_due = 0;
    PD = '0;
    release_read();
    SAEN = 0;
    COMP_EN = 0;
    SL_PD = 1;
    SL_PGM = 0;
    PGM_COL = '0;
    ready = 1;
  endtask

  task automatic release_read();
    BLPRE = 1;
    STRONG_N = 1;
    WEAK_N = 1;
    RWL_EN = 0;
  endtask

  task automatic start_read(input bit verify);
    phase = 0;
    BLPRE = 0;
    RWL_EN = 1;
    if (verify) begin
      mode = Verify;
      WEAK_N = 0;
      verifies++;
    end else begin
      mode = Read;
      STRONG_N = 0;
      reads++;
    end
  endtask

  // Hold one read and one verify request, in the order they came; a request of a kind
  // already waiting joins it
  task automatic latch_request(input bit verify);
    requests_latched++;
    if (verify && !wait_verify) begin
      wait_verify = 1;
      verify_first = !wait_read;
    end else if (!verify && !wait_read) begin
      wait_read = 1;
      verify_first = wait_verify;
    end
  endtask

  task automatic show_program();
    SL_PD = steps == 0;
    SL_PGM = steps >= 2;
    PGM_COL = '0;
    if (steps == 3 && column_data && column_address < 24) PGM_COL[column_address] = 1;
  endtask

  task automatic rising_edge();
    bit rd_rise, pgm_rise, verify;
    rd_rise  = RD && !rd_before;
    pgm_rise = PGM && !pgm_before;

    // Write PD one clock after each sampled PGM rise
    if (pd_due && pd_address < 24) PD[pd_address] = pd_data;
    pd_due = 0;
    if (pgm_rise) begin
      pd_due = 1;
      pd_address = A;
      pd_data = DIN;
      column_address = A;
      column_data = DIN;
    end

    // SAEN is high for one whole clock
    SAEN = 0;

    // Latch an RD raised while busy
    if (mode != Idle && rd_rise) latch_request(TM_EN);

    case (mode)
      Idle: begin
        if (wait_read || wait_verify) begin
          verify = wait_verify && (verify_first || !wait_read);
          if (verify) wait_verify = 0;
          else wait_read = 0;
          if (rd_rise && TM_EN != verify) latch_request(TM_EN);
          start_read(verify);
        end else if (RD) begin
          start_read(TM_EN);
        end else if (pgm_rise) begin
          mode = Program;
          steps = 1;
          undoing = 0;
          programs++;
          show_program();
        end
      end

      Read: begin
        phase++;
        if (phase == 1) SAEN = 1;
        else if (RD) mode = Waiting;
        else mode = Idle;
      end

      Verify: begin
        phase++;
        if (phase == 2) SAEN = 1;
        if (phase == 3) COMP_EN = 1;
        if (phase >= 6 && !(RD && TM_EN)) begin
          COMP_EN = 0;
          if (RD) mode = Waiting;
          else mode = Idle;
        end
      end

      Waiting: if (!RD) mode = Idle;

      Program: begin
        if (!PGM) undoing = 1;
        if (undoing) steps--;
        else if (steps < 3) steps++;
        show_program();
        if (steps == 0) mode = Idle;
      end
    endcase

    rd_before = RD;
    pgm_before = PGM;
    ready = mode == Idle && !wait_read && !wait_verify;
  endtask

  // Return the read outputs at the falling edge after SAEN
  task automatic falling_edge();
    if ((mode == Read && phase == 1) || (mode == Verify && phase == 2)) release_read();
  endtask

  always @(posedge CLK or negedge RST_N)
    if (!RST_N) clear();
    else rising_edge();

  always @(negedge CLK)
    if (RST_N) falling_edge();

endmodule
