* Four-stage ring

.subckt ring VDD VSS REFP REFN SEL SELB VBP VBN B4 B3 B2 B1 B0 P0 P1 P2 P3 N0 N1 N2 N3

Xstage0 VDD VSS N3 P3 REFP REFN SEL SELB P0 N0 VBP VBN B4 B3 B2 B1 B0 inj_mux
Xstage1 VDD VSS P0 N0 P1 N1 VBP VBN B4 B3 B2 B1 B0 ring_stage
Xstage2 VDD VSS P1 N1 P2 N2 VBP VBN B4 B3 B2 B1 B0 ring_stage
Xstage3 VDD VSS P2 N2 P3 N3 VBP VBN B4 B3 B2 B1 B0 ring_stage

.ends ring
