module ctrl_small(clk, rst_n, d, q, qb);
  input clk;
  wire clk;
  input rst_n;
  wire rst_n;
  input d;
  wire d;
  output q;
  wire q;
  output qb;
  wire qb;
  wire n1;
  sky130_fd_sc_hd__nand2_1 g1 (
    .Y(n1),
    .A(d),
    .B(q)
  );
  sky130_fd_sc_hd__dfrtp_1 r1 (
    .Q(q),
    .RESET_B(rst_n),
    .CLK(clk),
    .D(n1)
  );
  sky130_fd_sc_hd__inv_1 g2 (
    .A(q),
    .Y(qb)
  );
endmodule
