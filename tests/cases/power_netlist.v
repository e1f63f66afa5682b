module toy(ck, d, q);
  input ck;
  wire ck;
  input d;
  wire d;
  output q;
  wire q;
  wire _0_;
  wire _1_;
  DFFASRHQNx1_ASAP7_75t_R _2_ (
    .CLK(ck),
    .D(d),
    .QN(_0_),
    .RESETN(_1_),
    .SETN(_1_)
  );
  INVx1_ASAP7_75t_R _3_ (
    .A(_0_),
    .Y(q)
  );
  INVx1_ASAP7_75t_R _4_ (
    .A(_0_),
    .Y(_5_)
  );
  BUFx2_ASAP7_75t_R \select/place3  (.A(d),
    .Y(_7_));
  TIEHIx1_ASAP7_75t_R _6_ (
    .H(_1_)
  );
endmodule
