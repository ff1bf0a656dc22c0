// Datasheet timing stimulus
`timescale 1ns / 1ps

module timing_tb;

  localparam real Period = 5.0;
  localparam int Column = 5;

  logic        CLK = 1'b0, RST_N = 1'b0, RD = 1'b0, TM_EN = 1'b0, PGM = 1'b0, DIN = 1'b0;
  logic [4:0]  A = 5'd0;
  logic        BLPRE, STRONG_N, WEAK_N, RWL_EN, SAEN, COMP_EN, DCLR, SL_PD, SL_PGM;
  logic [23:0] PGM_COL, PD;
  string       vcd;

  sequencer dut (.*);

  always #(Period / 2) CLK = !CLK;

  // Change the inputs at falling edges, half a period ahead of the edge that samples them
  task automatic clocks(int count);
    repeat (count) @(negedge CLK);
  endtask

  initial begin
    if (!$value$plusargs("vcd=%s", vcd)) begin
      $display("timing_tb: no +vcd=PATH given");
      $fatal(1);
    end
    $dumpfile(vcd);
    $dumpvars(1, timing_tb);

    // Release reset
    clocks(1);
    RST_N = 1'b1;
    clocks(1);

    // Read, RD held for two clocks
    $display("read");
    RD = 1'b1;
    clocks(2);
    RD = 1'b0;
    clocks(2);

    // Verify read, RD and TM_EN held for two clocks
    $display("verify read");
    RD = 1'b1;
    TM_EN = 1'b1;
    clocks(2);
    RD = 1'b0;
    TM_EN = 1'b0;
    clocks(6);

    // Program a 1 into the column, PGM held for five clocks
    $display("program column %0d", Column);
    A = 5'(Column);
    DIN = 1'b1;
    PGM = 1'b1;
    clocks(5);
    PGM = 1'b0;
    clocks(1);
    A = 5'd0;
    DIN = 1'b0;
    clocks(4);

    $display("done at %0t ps", $time);
    $finish;
  end

endmodule
