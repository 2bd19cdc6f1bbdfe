// Input registers of the Arasnap macro. CE, WE, A and D are sampled at the
// rising edge of CLK, and RST_N clears every register at once. The read and
// write strobes are decoded ahead of their registers, so RD and WR come
// straight from a flip-flop with no gate between the clock and the timing block.

module arasnap_ctrl (
  input  logic       CLK,
  input  logic       RST_N,
  input  logic       CE,
  input  logic       WE,
  input  logic [4:0] A,
  input  logic [7:0] D,
  output logic       RD,
  output logic       WR,
  output logic       CA,
  output logic [3:0] RA,
  output logic [7:0] WD
);

  logic       read_q;
  logic       write_q;
  logic [4:0] address_q;
  logic [7:0] data_q;

  always_ff @(posedge CLK or negedge RST_N) begin
    if (!RST_N) begin
      read_q    <= 1'b0;
      write_q   <= 1'b0;
      address_q <= '0;
      data_q    <= '0;
    end else begin
      read_q    <= CE & ~WE;
      write_q   <= CE & WE;
      address_q <= A;
      data_q    <= D;
    end
  end

  assign RD = read_q;
  assign WR = write_q;
  assign CA = address_q[0];
  assign RA = address_q[4:1];
  assign WD = data_q;

endmodule
