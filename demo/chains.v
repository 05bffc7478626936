// No side input s reaches two pins of one chain, so a toggled input switches one pin of each cell on its path.
// Instances named load only add fanout, and their outputs are left open.
module chains(x0, x1, x2, x3, s0, s1, s2, s3, s4, s5, s6, y0, y1, y2, y3);
  input x0;
  wire x0;
  input x1;
  wire x1;
  input x2;
  wire x2;
  input x3;
  wire x3;
  input s0;
  wire s0;
  input s1;
  wire s1;
  input s2;
  wire s2;
  input s3;
  wire s3;
  input s4;
  wire s4;
  input s5;
  wire s5;
  input s6;
  wire s6;
  output y0;
  wire y0;
  output y1;
  wire y1;
  output y2;
  wire y2;
  output y3;
  wire y3;
  wire a1;
  wire a2;
  wire a3;
  wire a4;
  wire a5;
  wire a2_open;
  wire b1;
  wire b2;
  wire b3;
  wire b4;
  wire b2_open;
  wire b2_open_inv;
  wire c1;
  wire c2;
  wire c3;
  wire c4;
  wire c5;
  wire c4_open;
  wire d1;
  wire d2;
  wire d3;
  wire d4;
  wire d5;
  wire d6;
  wire d6_open;

  // chain a: nand3_2 and o211ai_1, ending in inv_16 into the heavy load of y0
  sky130_fd_sc_hd__inv_1 a_stage1 (
    .A(x0),
    .Y(a1)
  );
  sky130_fd_sc_hd__nand3_2 a_stage2 (
    .A(a1),
    .B(s0),
    .C(s1),
    .Y(a2)
  );
  sky130_fd_sc_hd__inv_1 a_load2 (
    .A(a2),
    .Y(a2_open)
  );
  sky130_fd_sc_hd__inv_16 a_stage3 (
    .A(a2),
    .Y(a3)
  );
  sky130_fd_sc_hd__o211ai_1 a_stage4 (
    .A1(a3),
    .A2(s2),
    .B1(s3),
    .C1(s4),
    .Y(a4)
  );
  sky130_fd_sc_hd__inv_16 a_stage5 (
    .A(a4),
    .Y(a5)
  );
  sky130_fd_sc_hd__inv_16 a_stage6 (
    .A(a5),
    .Y(y0)
  );

  // chain b: a21oi_4 into two inv_16 inputs
  sky130_fd_sc_hd__inv_1 b_stage1 (
    .A(x1),
    .Y(b1)
  );
  sky130_fd_sc_hd__a21oi_4 b_stage2 (
    .A1(b1),
    .A2(s0),
    .B1(s1),
    .Y(b2)
  );
  sky130_fd_sc_hd__inv_16 b_load2 (
    .A(b2),
    .Y(b2_open)
  );
  sky130_fd_sc_hd__inv_1 b_load2_inv (
    .A(b2),
    .Y(b2_open_inv)
  );
  sky130_fd_sc_hd__inv_16 b_stage3 (
    .A(b2),
    .Y(b3)
  );
  sky130_fd_sc_hd__inv_1 b_stage4 (
    .A(b3),
    .Y(b4)
  );
  sky130_fd_sc_hd__inv_1 b_stage5 (
    .A(b4),
    .Y(y1)
  );

  // chain c: mux2i_1 and xnor2_2
  sky130_fd_sc_hd__inv_1 c_stage1 (
    .A(x2),
    .Y(c1)
  );
  sky130_fd_sc_hd__mux2i_1 c_stage2 (
    .A0(c1),
    .A1(s2),
    .S(s3),
    .Y(c2)
  );
  sky130_fd_sc_hd__inv_16 c_stage3 (
    .A(c2),
    .Y(c3)
  );
  sky130_fd_sc_hd__xnor2_2 c_stage4 (
    .A(c3),
    .B(s4),
    .Y(c4)
  );
  sky130_fd_sc_hd__inv_16 c_load4 (
    .A(c4),
    .Y(c4_open)
  );
  sky130_fd_sc_hd__inv_16 c_stage5 (
    .A(c4),
    .Y(c5)
  );
  sky130_fd_sc_hd__inv_1 c_stage6 (
    .A(c5),
    .Y(y2)
  );

  // chain d: o211ai_1 C1, a21oi_4 B1 and nand3_2 C on the chain, ending in nand3_2 into the inv_16 that carries y3
  sky130_fd_sc_hd__inv_1 d_stage1 (
    .A(x3),
    .Y(d1)
  );
  sky130_fd_sc_hd__o211ai_1 d_stage2 (
    .A1(s0),
    .A2(s1),
    .B1(s2),
    .C1(d1),
    .Y(d2)
  );
  sky130_fd_sc_hd__inv_16 d_stage3 (
    .A(d2),
    .Y(d3)
  );
  sky130_fd_sc_hd__a21oi_4 d_stage4 (
    .A1(s3),
    .A2(s4),
    .B1(d3),
    .Y(d4)
  );
  sky130_fd_sc_hd__inv_16 d_stage5 (
    .A(d4),
    .Y(d5)
  );
  sky130_fd_sc_hd__nand3_2 d_stage6 (
    .A(s5),
    .B(s6),
    .C(d5),
    .Y(d6)
  );
  sky130_fd_sc_hd__inv_1 d_load6 (
    .A(d6),
    .Y(d6_open)
  );
  sky130_fd_sc_hd__inv_16 d_stage7 (
    .A(d6),
    .Y(y3)
  );
endmodule
