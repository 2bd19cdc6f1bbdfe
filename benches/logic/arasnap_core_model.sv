// Array, timing block and sense path behind arasnap_ctrl, as cells in rows and columns.
// The access is taken at the WLEN tap after the rising edge of CLK, from RD, WR, CA and
// RA as the control registers then hold them. Bit b of a word lives in column 2b + CA.

module arasnap_core_model #(
  parameter real TAP_NS = 0.8
) (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       RD,
  input  logic       WR,
  input  logic       CA,
  input  logic [3:0] RA,
  input  logic [7:0] WD,
  output logic [7:0] Q
);

  logic [15:0] cells [16];

  always @(posedge CLK) begin
    #(TAP_NS);
    if (RST_N === 1'b1 && CLK === 1'b1) begin
      if (WR === 1'b1)
        for (int b = 0; b < 8; b++)
          cells[RA][2 * b + CA] = WD[b];
      else if (WR !== 1'b0)
        cells[RA] = 'x;

      if (RD === 1'b1)
        for (int b = 0; b < 8; b++)
          Q[b] = cells[RA][2 * b + CA];
      else if (RD !== 1'b0)
        Q = 'x;
    end
  end

  // the output latches clear while RST_N is low
  always @(RST_N)
    if (RST_N === 1'b0)
      Q = '0;
    else if (RST_N !== 1'b1)
      Q = 'x;

endmodule
