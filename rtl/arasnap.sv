// Behavioural view of the Arasnap macro, 32 words of 8 bits. An access starts at the
// rising edge of CLK: with CE high, WE high stores D at A and WE low puts the word at A
// on Q, which holds until the next read. RST_N clears Q at once and blocks any access
// while it is low; the stored words are kept.

module arasnap (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CE,
  input  logic       WE,
  input  logic [4:0] A,
  input  logic [7:0] D,
  output logic [7:0] Q
);

  logic [7:0] words [32];

  always_ff @(posedge CLK) begin
    if (RST_N && CE && WE)
      words[A] <= D;
  end

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N)
      Q <= '0;
    else if (CE && !WE)
      Q <= words[A];
  end

endmodule
