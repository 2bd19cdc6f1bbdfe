// Self-checking testbench of arasnap_ctrl with a model of the array behind it
`timescale 1ns / 1ps

module arasnap_ctrl_tb;

  localparam real HALF_NS = 10.0;
  int seeds [3] = '{11, 2027, 40961};
  localparam int RANDOM_CYCLES = 3000;
  localparam int REPORT_LIMIT = 20;

  logic       CLK = 1'b0;
  logic       RST_N = 1'bx;
  logic       CE = 1'b0;
  logic       WE = 1'b0;
  logic [4:0] A = '0;
  logic [7:0] D = '0;

  logic       RD, WR, CA;
  logic [3:0] RA;
  logic [7:0] WD;
  logic [7:0] Q, Q_model;

  arasnap_ctrl ctrl (.CLK, .RST_N, .CE, .WE, .A, .D, .RD, .WR, .CA, .RA, .WD);
  arasnap_core_model core (.CLK, .RST_N, .RD, .WR, .CA, .RA, .WD, .Q);
  arasnap model (.CLK, .RST_N, .CE, .WE, .A, .D, .Q(Q_model));

  always #(HALF_NS) CLK = ~CLK;

  // scoreboard
  logic [7:0] words [32];
  logic [31:0] written = '0;
  logic [7:0] expected_q = '0;
  logic       expected_rd = 1'b0, expected_wr = 1'b0;
  logic [4:0] expected_a = '0;
  logic [7:0] expected_d = '0;
  int failures = 0;
  int checks = 0;

  function automatic void fail(string what);
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL at %0.1f ns: %s", $realtime, what);
  endfunction

  // Checked in the low half of the cycle, after the access has finished.
  task automatic check();
    checks++;
    if (RD !== expected_rd || WR !== expected_wr)
      fail($sformatf("RD %b WR %b, expected %b %b", RD, WR, expected_rd, expected_wr));
    if ({RA, CA} !== expected_a)
      fail($sformatf("RA %h CA %b, expected address %0d", RA, CA, expected_a));
    if (WD !== expected_d)
      fail($sformatf("WD %h, expected %h", WD, expected_d));
    if (Q !== expected_q)
      fail($sformatf("Q %h, expected %h", Q, expected_q));
    if (Q_model !== expected_q)
      fail($sformatf("macro model Q %h, expected %h", Q_model, expected_q));
  endtask

  // One clock cycle. Inputs change 5 ns after the falling edge.
  task automatic cycle(input logic ce, input logic we, input logic [4:0] a, input logic [7:0] d);
    #5;
    CE = ce;
    WE = we;
    A = a;
    D = d;
    @(posedge CLK);
    if (RST_N) begin
      expected_rd = ce & ~we;
      expected_wr = ce & we;
      expected_a = a;
      expected_d = d;
      if (ce && we) begin
        words[a] = d;
        written[a] = 1'b1;
      end else if (ce) begin
        expected_q = written[a] ? words[a] : 'x;
      end
    end
    @(negedge CLK);
    check();
  endtask

  task automatic write(input logic [4:0] a, input logic [7:0] d);
    cycle(1'b1, 1'b1, a, d);
  endtask

  task automatic read(input logic [4:0] a);
    cycle(1'b1, 1'b0, a, $random);
  endtask

  // RST_N falls in the low half, stays low over CYCLES edges with live inputs, and
  // rises in a later low half.
  task automatic reset_pulse(input int cycles, inout int seed);
    #2;
    RST_N = 1'b0;
    expected_q = '0;
    expected_rd = 1'b0;
    expected_wr = 1'b0;
    expected_a = '0;
    expected_d = '0;
    #1;
    check();
    repeat (cycles) cycle($random(seed), $random(seed), $random(seed), $random(seed));
    #3;
    RST_N = 1'b1;
  endtask

  // directed sequences
  task automatic directed();
    int seed = 1;

    // every address with its own word, then read back in reverse order
    for (int a = 0; a < 32; a++)
      write(a, 8'(a * 37 + 11));
    for (int a = 31; a >= 0; a--)
      read(a);

    // checkerboard and inverse, each read after one of the opposite value
    for (int a = 0; a < 32; a++)
      write(a, a[0] ? 8'h55 : 8'hAA);
    for (int a = 0; a < 32; a += 2) begin
      read(a);
      read(a + 1);
    end
    for (int a = 0; a < 32; a++)
      write(a, a[0] ? 8'hAA : 8'h55);
    for (int a = 0; a < 32; a += 2) begin
      read(a);
      read(a + 1);
    end

    // row 14 then row 15 in the same columns with opposite data
    write(29, 8'h0F);
    write(31, 8'hF0);
    read(29);
    read(31);
    read(29);

    // read straight after a write to the same address, and back to back
    write(5, 8'hC3);
    read(5);
    write(5, 8'h3C);
    read(5);
    read(4);
    read(5);

    // idle cycles with CE low neither write nor move Q
    read(7);
    cycle(1'b0, 1'b1, 7, 8'hFF);
    cycle(1'b0, 1'b0, 8, 8'h00);
    cycle(1'b0, 1'b1, 7, 8'h00);
    read(7);

    // writes hold Q
    read(12);
    write(13, 8'h81);
    write(12, 8'h7E);
    read(13);
    read(12);

    // reset in the middle clears Q and keeps the words
    read(30);
    reset_pulse(3, seed);
    read(30);
    read(31);
  endtask

  // seeded random sequences with resets
  task automatic random_run(input int start_seed);
    int seed = start_seed;
    logic ce, we;
    for (int n = 0; n < RANDOM_CYCLES; n++) begin
      if ($unsigned($random(seed)) % 100 == 0) begin
        reset_pulse(1 + $unsigned($random(seed)) % 3, seed);
      end else begin
        ce = ($unsigned($random(seed)) % 8) != 0;
        we = $random(seed);
        cycle(ce, we, $random(seed), $random(seed));
      end
    end
  endtask

  initial begin
    #3 RST_N = 1'b0;
    @(negedge CLK);
    check();
    #3 RST_N = 1'b1;

    directed();
    $display("directed: %0d checks, %0d failures", checks, failures);

    foreach (seeds[i]) begin
      random_run(seeds[i]);
      $display("seed %0d: %0d checks, %0d failures so far", seeds[i], checks, failures);
    end

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
