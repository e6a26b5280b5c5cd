/* Small netlist in the form that Yosys writes */

module small(CLK, A, RN, Y, Q);
  input CLK;
  wire CLK;
  input A;
  wire A;
  input RN;
  wire RN;
  output Y;
  wire Y;
  output Q;
  wire Q;
  wire [1:0] state;
  wire \inv.out ;
  wire sampled;
  sg13g2_inv_1 _1_ (
    .A(A),
    .Y(\inv.out )
  );
  assign sampled = \inv.out ;
  sg13g2_dfrbp_1 _2_ (
    .CLK(CLK),
    .D(sampled),
    .Q(state[0]),
    .Q_N(),
    .RESET_B(RN)
  );
  sg13g2_nand2_1 _3_ (
    .A(state[0]),
    .B(1'h1),
    .Y(Y)
  );
  sg13g2_tielo _4_ (
    .L_LO(state[1])
  );
  sg13g2_and2_1 \out.and  (
    .A(state[1]),
    .B(state[0]),
    .X(Q)
  );
endmodule
