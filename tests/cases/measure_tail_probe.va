// tail current probe
`include "disciplines.vams"

module tail_probe(c, r);
  inout c, r;
  electrical c, r;
  (* type = "instance" *) parameter real scale = 1.0;
  (* desc = "drain current", units = "A" *) real ids;

  analog begin
    ids = scale * V(c, r);
    I(c, r) <+ 1e-12 * V(c, r);
  end
endmodule
