// probe_narrow ports

module probe_narrow (A, Y);
  input A;
  output Y;
endmodule
