module qdll_ctrl (ck_ctl, d, q);
  input ck_ctl;
  input d;
  output q;
  wire root;
  wire first_q;
  wire second_q;
  BUFx4_ASAP7_75t_L root_buffer (.A(ck_ctl), .Y(root));
  DFFHQNx1_ASAP7_75t_L first (.CLK(root), .D(d), .QN(first_q));
  DFFHQNx1_ASAP7_75t_L second (.CLK(root), .D(first_q), .QN(second_q));
  INVx1_ASAP7_75t_L out (.A(second_q), .Y(q));
endmodule
