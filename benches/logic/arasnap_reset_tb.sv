// Reset test: every output of arasnap_ctrl and of the macro must be known once RST_N is low
`timescale 1ns / 1ps

module arasnap_reset_tb;

  logic       CLK = 1'b0;
  logic       RST_N = 1'bx;
  logic       CE = 1'bx;
  logic       WE = 1'bx;
  logic [4:0] A = 'x;
  logic [7:0] D = 'x;

  logic       RD, WR, CA;
  logic [3:0] RA;
  logic [7:0] WD;
  logic [7:0] Q, Q_model;

  arasnap_ctrl ctrl (.CLK, .RST_N, .CE, .WE, .A, .D, .RD, .WR, .CA, .RA, .WD);
  arasnap_core_model core (.CLK, .RST_N, .RD, .WR, .CA, .RA, .WD, .Q);
  arasnap model (.CLK, .RST_N, .CE, .WE, .A, .D, .Q(Q_model));

  int unknown = 0;

  task automatic check(string when);
    logic [30:0] outputs;
    int count;
    outputs = {RD, WR, CA, RA, WD, Q, Q_model};
    count = 0;
    foreach (outputs[i])
      if ($isunknown(outputs[i]))
        count++;
    if (count != 0)
      $display("%s: %0d unknown (RD WR CA RA WD Q Q_model = %b %b %b %h %h %h %h)",
               when, count, RD, WR, CA, RA, WD, Q, Q_model);
    unknown += count;
  endtask

  task automatic clock();
    #5 CLK = 1'b1;
    #10 CLK = 1'b0;
    #5;
  endtask

  initial begin
    // RST_N falls while every input is still unknown
    #5 RST_N = 1'b0;
    #1 check("reset, inputs unknown");

    // edges under reset, inputs still unknown
    repeat (2) begin
      clock();
      check("edge under reset, inputs unknown");
    end

    CE = 1'b0;
    WE = 1'b0;
    A = '0;
    D = '0;
    clock();
    check("edge under reset, inputs known");

    #5 RST_N = 1'b1;
    #1 check("reset released");
    repeat (3) begin
      clock();
      check("idle edge after reset");
    end

    // a write and a read of the same word
    CE = 1'b1;
    WE = 1'b1;
    A = 5'd21;
    D = 8'h96;
    clock();
    check("write after reset");
    WE = 1'b0;
    clock();
    check("read after reset");

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
