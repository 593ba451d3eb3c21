// STA_SLACK_MOVES: 0.5   (latch to latch: half-period paths)
// A textbook static divide-by-2 from two cml_dlatch_1 (issue 16): the master
// is transparent while CK is low (its clock pair crossed), the slave while CK
// is high, and the slave's output is fed back inverted by crossing the wires
// of the pair (Q_N -> D_P, Q_P -> D_N). One logical signal per pair: the
// timing view times Q_N -> D_P (the _N output is Q_P's complement) and treats
// D_N as a load.
module div2_latches (CK_P, CK_N, Q_P, Q_N, VB, VCC, VSS);
  input  CK_P, CK_N;
  output Q_P, Q_N;
  input  VB;
  inout  VCC, VSS;
  wire m_p, m_n;
  cml_dlatch_1 u_m (.D_P(Q_N), .D_N(Q_P), .CK_P(CK_N), .CK_N(CK_P), .Q_P(m_p), .Q_N(m_n), .VB(VB), .VCC(VCC), .VSS(VSS));
  cml_dlatch_1 u_s (.D_P(m_p), .D_N(m_n), .CK_P(CK_P), .CK_N(CK_N), .Q_P(Q_P), .Q_N(Q_N), .VB(VB), .VCC(VCC), .VSS(VSS));
endmodule
