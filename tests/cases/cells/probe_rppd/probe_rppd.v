// probe_rppd ports

module probe_rppd (A, Y);
  input A;
  output Y;
endmodule
