module one_inverter (in, out);
  input in;
  output out;

  inv_x1 u1 (.A(in), .Y(out));
endmodule
