// Quench gate mapping

module \$_AND_ (
  input  A,
  input  B,
  output Y
);

  sky130_fd_sc_hd__and2_1 _TECHMAP_REPLACE_ (
    .A (A),
    .B (B),
    .X (Y)
  );

endmodule
