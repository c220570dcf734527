// planted for tests/test_routed.py: the routed netlist that goes with 6_final.spef
module shifter_d3l (y[3]);
 output [3:3] y;
 wire m_0;
 wire m_1;
 wire n_1;
 es_mux2_1 u_m_0 (.Y(m_0));
 es_mux2_1 u_m_1 (.A1(n_1), .Y(m_1));
 es_mux2_1 u_m_2 (.Y(y[3]));
 es_ctlif_2 u_ci1_r1_0 (.A(m_1));
 es_ctlif_2 u_ci2_r1_0 (.A(m_0));
 es_inv_1 u_n_0 (.A(m_1), .Y(n_1));
endmodule
