// Sequencer reset test on the RTL and the gate netlist
`timescale 1ns / 1ps

module reset_tb;

  localparam int Outputs = 57;
  localparam int RandomCycles = 2000;
  localparam int PulseEvery = 250;
  localparam int PrintLimit = 20;
  localparam int Seed = 7041;

  logic       CLK, RST_N, RD, TM_EN, PGM, DIN;
  logic [4:0] A;
  logic       clock_on = 0;
  logic       watching = 0;

  logic        blpre [2], strong_n [2], weak_n [2], rwl_en [2], saen [2], comp_en [2];
  logic        dclr [2], sl_pd [2], sl_pgm [2];
  logic [23:0] pgm_col [2], pd [2];

  bit [Outputs-1:0] unknown [2];
  int unknown_outputs = 0;
  int checks = 0;
  integer seed = Seed;
  string netlist_name [2] = '{"RTL", "gate netlist"};

  sequencer rtl (
      .CLK, .RST_N, .RD, .TM_EN, .PGM, .A, .DIN,
      .BLPRE(blpre[0]), .STRONG_N(strong_n[0]), .WEAK_N(weak_n[0]), .RWL_EN(rwl_en[0]),
      .SAEN(saen[0]), .COMP_EN(comp_en[0]), .DCLR(dclr[0]), .SL_PD(sl_pd[0]),
      .SL_PGM(sl_pgm[0]), .PGM_COL(pgm_col[0]), .PD(pd[0])
  );

  sequencer_gates gates (
      .CLK, .RST_N, .RD, .TM_EN, .PGM, .A, .DIN,
      .BLPRE(blpre[1]), .STRONG_N(strong_n[1]), .WEAK_N(weak_n[1]), .RWL_EN(rwl_en[1]),
      .SAEN(saen[1]), .COMP_EN(comp_en[1]), .DCLR(dclr[1]), .SL_PD(sl_pd[1]),
      .SL_PGM(sl_pgm[1]), .PGM_COL(pgm_col[1]), .PD(pd[1])
  );

  // 200 MHz clock once started, unknown before
  initial CLK = 1'bx;
  always @(posedge clock_on) begin
    CLK = 0;
    while (clock_on) #2.5 CLK = !CLK;
  end

  // Count each output bit that is ever unknown, once a netlist
  task automatic scan(input string when);
    logic [Outputs-1:0] value;
    for (int netlist = 0; netlist < 2; netlist++) begin
      value = {blpre[netlist], strong_n[netlist], weak_n[netlist], rwl_en[netlist],
               saen[netlist], comp_en[netlist], dclr[netlist], sl_pd[netlist],
               sl_pgm[netlist], pgm_col[netlist], pd[netlist]};
      checks++;
      for (int bit_index = 0; bit_index < Outputs; bit_index++)
        if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1 && !unknown[netlist][bit_index]) begin
          unknown[netlist][bit_index] = 1;
          unknown_outputs++;
          if (unknown_outputs <= PrintLimit)
            $display("FAIL %0.1f ns: %s output %s is %b (%s)", $realtime, netlist_name[netlist],
                     output_name(bit_index), value[bit_index], when);
        end
    end
  endtask

  function automatic string output_name(input int bit_index);
    string scalars [9] = '{"SL_PGM", "SL_PD", "DCLR", "COMP_EN", "SAEN", "RWL_EN", "WEAK_N",
                           "STRONG_N", "BLPRE"};
    if (bit_index < 24) return $sformatf("PD[%0d]", bit_index);
    if (bit_index < 48) return $sformatf("PGM_COL[%0d]", bit_index - 24);
    return scalars[bit_index - 48];
  endfunction

  // Scan every half nanosecond while watching
  always #0.5 if (watching) scan(RST_N === 1'b0 ? "RST_N low" : "RST_N high");

  task automatic unknown_inputs();
    {RD, TM_EN, PGM, A, DIN} = 'x;
  endtask

  task automatic random_inputs();
    RD = $urandom(seed) % 3 == 0;
    TM_EN = $urandom(seed) % 2;
    PGM = $urandom(seed) % 4 == 0;
    A = $urandom(seed);
    DIN = $urandom(seed);
  endtask

  // Drive the inputs 1 ns before each rising edge
  task automatic run_random(input int cycles);
    repeat (cycles) begin
      @(negedge CLK);
      #1.5 random_inputs();
    end
  endtask

  // Pull RST_N low mid-cycle, then make the inputs unknown while it is held
  task automatic reset_pulse(input int cycles);
    @(posedge CLK);
    #1.2 RST_N = 0;
    #2 watching = 1;
    unknown_inputs();
    repeat (cycles) @(posedge CLK);
    @(negedge CLK);
    #1.5 random_inputs();
    #1.3 RST_N = 1;
  endtask

  initial begin
    $display("power-on with every input unknown and RST_N low");
    RST_N = 1'bx;
    unknown_inputs();
    #1 RST_N = 0;
    #2 watching = 1;
    #20 clock_on = 1;
    #40;

    $display("RST_N released with known inputs");
    @(negedge CLK);
    #1.5 {RD, TM_EN, PGM, A, DIN} = 0;
    #1.3 RST_N = 1;
    repeat (4) @(posedge CLK);

    $display("random run of %0d cycles, RST_N pulsed low every %0d", RandomCycles, PulseEvery);
    for (int block = 0; block < RandomCycles / PulseEvery; block++) begin
      run_random(PulseEvery - 3 - block % 4);
      reset_pulse(1 + block % 3);
    end

    $display("read, verify and program each cut by RST_N");
    for (int edges = 0; edges < 8; edges++) begin
      @(negedge CLK);
      #1.5 {RD, TM_EN, PGM} = {edges % 2 == 0, edges % 4 == 0, edges % 2 == 1};
      A = edges;
      DIN = 1;
      repeat (edges) @(posedge CLK);
      reset_pulse(2);
      run_random(6);
    end

    watching = 0;
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
