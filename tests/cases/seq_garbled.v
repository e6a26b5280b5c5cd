/* Netlist cut off inside an instance */

module small(CLK, A, RN, Y, Q);
  input CLK;
  input A;
  input RN;
  output Y;
  output Q;
  wire [1:0] state;
  sg13g2_inv_1 _1_ (
    .A(A),
    .Y(state[0]
  sg13g2_nand2_1 _3_ (
    .A(state[0]),
    .B(1'h1),
    .Y(Y)
  );
endmodule
