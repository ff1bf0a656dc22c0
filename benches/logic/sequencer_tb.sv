// Sequencer bench against its reference model
`timescale 1ns / 1ps

module sequencer_tb;

  localparam int RandomCycles = 20000;
  localparam int BlockCycles = 1000;
  localparam int PrintLimit = 20;
  localparam int Seed = 20261224;

  logic       CLK = 0;
  logic       RST_N, RD, TM_EN, PGM, DIN;
  logic [4:0] A;

  logic        blpre, strong_n, weak_n, rwl_en, saen, comp_en, dclr, sl_pd, sl_pgm;
  logic [23:0] pgm_col, pd;
  logic        blpre_ref, strong_n_ref, weak_n_ref, rwl_en_ref, saen_ref, comp_en_ref;
  logic        dclr_ref, sl_pd_ref, sl_pgm_ref;
  logic [23:0] pgm_col_ref, pd_ref;

  int checks = 0;
  int failures = 0;
  int printed = 0;
  integer seed = Seed;

  sequencer dut (
      .CLK, .RST_N, .RD, .TM_EN, .PGM, .A, .DIN,
      .BLPRE(blpre), .STRONG_N(strong_n), .WEAK_N(weak_n), .RWL_EN(rwl_en), .SAEN(saen),
      .COMP_EN(comp_en), .DCLR(dclr), .SL_PD(sl_pd), .SL_PGM(sl_pgm), .PGM_COL(pgm_col), .PD(pd)
  );

  sequencer_model model (
      .CLK, .RST_N, .RD, .TM_EN, .PGM, .A, .DIN,
      .BLPRE(blpre_ref), .STRONG_N(strong_n_ref), .WEAK_N(weak_n_ref), .RWL_EN(rwl_en_ref),
      .SAEN(saen_ref), .COMP_EN(comp_en_ref), .DCLR(dclr_ref), .SL_PD(sl_pd_ref),
      .SL_PGM(sl_pgm_ref), .PGM_COL(pgm_col_ref), .PD(pd_ref)
  );

  // 200 MHz clock, rising at 2.5 ns and every 5 ns after
  always #2.5 CLK = !CLK;

  // Report a failed check
  task automatic fail(input string message);
    failures++;
    if (printed < PrintLimit) $display("FAIL %0.1f ns: %s", $realtime, message);
    else if (printed == PrintLimit) $display("further failures not printed");
    printed++;
  endtask

  task automatic check(input string name, input logic [23:0] got, input logic [23:0] expected);
    checks++;
    if (got !== expected) fail($sformatf("%s = %0h, expected %0h", name, got, expected));
  endtask

  task automatic compare();
    check("BLPRE", blpre, blpre_ref);
    check("STRONG_N", strong_n, strong_n_ref);
    check("WEAK_N", weak_n, weak_n_ref);
    check("RWL_EN", rwl_en, rwl_en_ref);
    check("SAEN", saen, saen_ref);
    check("COMP_EN", comp_en, comp_en_ref);
    check("DCLR", dclr, dclr_ref);
    check("SL_PD", sl_pd, sl_pd_ref);
    check("SL_PGM", sl_pgm, sl_pgm_ref);
    check("PGM_COL", pgm_col, pgm_col_ref);
    check("PD", pd, pd_ref);
  endtask

  // Compare after every clock edge and every reset change
  always @(posedge CLK) #1 if (RST_N !== 1'bx) compare();
  always @(negedge CLK) #1 if (RST_N !== 1'bx) compare();
  always @(RST_N) #0.5 if (RST_N !== 1'bx) compare();

  // Set the inputs that the next rising edge samples, 1 ns before it
  task automatic apply(input logic rd, tm, pgm, input logic [4:0] address = A,
                       input logic din = DIN);
    @(negedge CLK);
    #1.5;
    RD = rd;
    TM_EN = tm;
    PGM = pgm;
    A = address;
    DIN = din;
  endtask

  task automatic hold(input int edges);
    repeat (edges) apply(RD, TM_EN, PGM);
  endtask

  task automatic rest(input int edges = 12);
    apply(0, 0, 0);
    hold(edges - 1);
  endtask

  // Assert RST_N between edges
  task automatic reset_pulse(input int edges);
    @(posedge CLK);
    #2;
    RST_N = 0;
    repeat (edges) @(posedge CLK);
    #2;
    RST_N = 1;
  endtask

  task automatic read_pulse(input logic tm, input int edges);
    apply(1, tm, 0);
    hold(edges - 1);
    rest();
  endtask

  task automatic program_pulse(input logic [4:0] address, input logic din, input int edges);
    apply(0, 0, 1, address, din);
    hold(edges - 1);
    rest();
  endtask

  task automatic section(input string name);
    $display("%s", name);
  endtask

  // Power-on with every input unknown
  task automatic power_on();
    section("power-on with unknown inputs");
    {RD, TM_EN, PGM, A, DIN} = 'x;
    RST_N = 1'bx;
    #0.2 RST_N = 0;
    repeat (3) @(posedge CLK);
    apply(0, 0, 0, 5'd0, 0);
    #2 RST_N = 1;
    rest(4);
  endtask

  task automatic directed_reads();
    section("reads");
    read_pulse(0, 1);
    read_pulse(0, 2);
    read_pulse(0, 3);
    read_pulse(0, 7);
    apply(1, 0, 0);
    apply(0, 0, 0);
    apply(1, 0, 0);
    hold(4);
    rest();
    apply(1, 0, 0);
    apply(1, 1, 0);
    hold(3);
    rest();
    apply(1, 0, 0);
    apply(0, 0, 0);
    apply(0, 0, 0);
    apply(1, 0, 0);
    rest();
  endtask

  task automatic directed_verifies();
    section("verify reads");
    read_pulse(1, 1);
    read_pulse(1, 2);
    read_pulse(1, 6);
    read_pulse(1, 7);
    read_pulse(1, 12);
    apply(1, 1, 0);
    hold(7);
    apply(1, 0, 0);
    hold(3);
    rest();
    apply(1, 1, 0);
    apply(0, 1, 0);
    hold(8);
    rest();
    apply(1, 1, 0);
    apply(0, 0, 0);
    hold(4);
    apply(1, 1, 0);
    hold(4);
    rest(16);
  endtask

  task automatic directed_programs();
    section("programs");
    for (int address = 0; address < 32; address++) program_pulse(address, address % 3 != 1, 5);
    program_pulse(5'd7, 1, 1);
    program_pulse(5'd8, 1, 2);
    program_pulse(5'd9, 1, 3);
    program_pulse(5'd10, 0, 40);

    section("address and data changed while PGM is high");
    apply(0, 0, 1, 5'd11, 1);
    apply(0, 0, 1, 5'd12, 0);
    apply(0, 0, 1, 5'd13, 1);
    apply(0, 0, 1, 5'd14, 0);
    apply(0, 0, 0, 5'd15, 1);
    apply(0, 0, 0, 5'd16, 0);
    rest();

    section("PGM dropped for one edge");
    apply(0, 0, 1, 5'd17, 1);
    hold(4);
    apply(0, 0, 0);
    apply(0, 0, 1, 5'd18, 1);
    hold(6);
    rest();

    section("addresses 24 to 31");
    for (int address = 24; address < 32; address++) program_pulse(address, 1, 4);
    program_pulse(5'd23, 1, 4);
    program_pulse(5'd31, 0, 4);
  endtask

  task automatic refused_requests();
    section("PGM rising during a read");
    for (int start = 0; start < 8; start++) begin
      apply(1, 0, 0);
      hold(2);
      repeat (start) apply(0, 0, 0);
      apply(0, 0, 1, 5'(start + 2), 1);
      hold(5);
      rest();
    end

    section("PGM rising during a verify");
    for (int start = 0; start < 9; start++) begin
      apply(1, 1, 0);
      repeat (start) apply(0, 0, 0);
      apply(0, 0, 1, 5'(start + 3), 1);
      hold(6);
      rest();
    end

    section("PGM rising during a held read");
    apply(1, 0, 0);
    hold(3);
    apply(1, 0, 1, 5'd4, 1);
    hold(3);
    apply(0, 0, 1);
    hold(3);
    rest();

    section("PGM and RD at the same edge");
    apply(1, 0, 1, 5'd6, 1);
    hold(4);
    rest();
    apply(1, 1, 1, 5'd7, 1);
    apply(0, 0, 1);
    hold(8);
    rest();

    section("RD during a program");
    for (int start = 1; start < 9; start++) begin
      apply(0, 0, 1, 5'(start), 1);
      hold(start - 1);
      apply(1, start % 2, 1);
      apply(0, 0, 1);
      hold(3);
      rest();
    end
    apply(0, 0, 1, 5'd2, 1);
    hold(3);
    apply(1, 1, 1);
    apply(1, 1, 0);
    hold(10);
    rest();
    apply(0, 0, 1, 5'd3, 1);
    hold(4);
    apply(0, 0, 0);
    apply(1, 0, 0);
    apply(0, 0, 0);
    rest();

    section("a short verify request");
    apply(1, 1, 0);
    rest(12);
    apply(0, 0, 1, 5'd1, 1);
    hold(2);
    apply(1, 1, 1);
    apply(0, 0, 0);
    rest(16);

    section("a read and then a verify requested during one program");
    apply(0, 0, 1, 5'd4, 1);
    hold(2);
    apply(1, 0, 1);
    apply(0, 0, 1);
    apply(1, 1, 1);
    apply(0, 0, 1);
    hold(2);
    rest(20);

    section("a verify requested at the edge where a pending read starts");
    apply(0, 0, 1, 5'd5, 1);
    apply(1, 0, 1);
    apply(0, 0, 0);
    hold(1);
    apply(1, 1, 0);
    apply(0, 0, 0);
    rest(20);
  endtask

  task automatic resets_mid_sequence();
    section("reset during a read");
    for (int edges = 0; edges < 4; edges++) begin
      apply(1, 0, 0);
      repeat (edges) @(posedge CLK);
      reset_pulse(1);
      rest();
    end

    section("reset during a verify");
    for (int edges = 0; edges < 8; edges++) begin
      apply(1, 1, 0);
      repeat (edges) @(posedge CLK);
      reset_pulse(2);
      rest();
    end

    section("reset during a program");
    for (int edges = 0; edges < 6; edges++) begin
      apply(0, 0, 1, 5'(edges + 20), 1);
      hold(edges);
      reset_pulse(1);
      hold(2);
      rest();
    end
    apply(0, 0, 1, 5'd21, 1);
    hold(4);
    apply(0, 0, 0);
    reset_pulse(1);
    rest();

    section("reset with a request pending");
    apply(0, 0, 1, 5'd1, 1);
    apply(1, 1, 1);
    apply(0, 0, 1);
    reset_pulse(1);
    rest();
  endtask

  function automatic bit chance(input int one_in);
    return $urandom(seed) % one_in == 0;
  endfunction

  // Random inputs in blocks, each block either legal or free
  task automatic random_run();
    bit legal, rd, tm, pgm;
    section($sformatf("random inputs, %0d cycles from seed %0d", RandomCycles, Seed));
    {rd, tm, pgm} = 0;
    for (int cycle = 0; cycle < RandomCycles; cycle++) begin
      if (cycle % BlockCycles == 0) legal = (cycle / BlockCycles) % 2 == 0;

      if (rd ? chance(3) : chance(6)) rd = !rd;
      if (chance(4)) tm = !tm;
      if (pgm ? chance(8) : chance(10)) pgm = !pgm;

      // Requests are kept to idle edges in a legal block
      if (legal && rd && !RD && !model.ready) rd = 0;
      if (legal && pgm && !PGM && (!model.ready || rd)) pgm = 0;

      apply(rd, tm, pgm, chance(2) ? 5'($urandom(seed)) : A, chance(2) ? 1'($urandom(seed)) : DIN);

      if (chance(600)) begin
        reset_pulse(1 + $urandom(seed) % 3);
        apply(rd, tm, pgm);
      end
    end
    rest();
  endtask

  // Fail a run that never reached an operation
  task automatic check_coverage();
    checks++;
    if (model.reads == 0 || model.verifies == 0 || model.programs == 0)
      fail($sformatf("coverage: %0d reads, %0d verifies, %0d programs", model.reads,
                     model.verifies, model.programs));
  endtask

  initial begin
    power_on();
    directed_reads();
    directed_verifies();
    directed_programs();
    refused_requests();
    resets_mid_sequence();
    random_run();
    check_coverage();
    $display("reads %0d, verifies %0d, programs %0d, requests latched %0d",
             model.reads, model.verifies, model.programs, model.requests_latched);
    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
