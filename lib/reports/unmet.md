# Figures not yet met

The one list of what the library or its tools do not yet reach: a row per figure, with
the goal, what was measured last and the issue that carries it. A test may be skipped
only when its skip reason cites a row of this table as `unmet: <id>`;
tests/conftest.py (tests/unmet.py) fails the run on any other skip. `.ci/run` prints
this file at the end of every run. No release tag while the table holds a row.

| id | what | goal | measured now | issue |
|---|---|---|---|---|
| shuttle-block | `pair-audit shuttle` of the routed block (flow/block.v) | READY | NOT READY on density alone: every other row passes, symmetry included since the pair router and cml_mux2_1's symmetric plan (15 of 15 routed pairs within the limits, largest total difference M_P/M_N 0.57 fF (3.9 %), lib/reports/block.md; the shuttle's symmetry row, routed and in-cell pairs: 20 of 20 within). Density: precheck and full DRC on the kit-filled copy fail the global minima only; the kit's fill reaches Metal1-5 16-24 %, Activ 21 %, GatPoly 6.8 %, TopMetal 0.6 % on the block (4 rows, 182.40 x 45.36 um) against 41-48 %, 43 %, 26 %, 40 % on an empty area of its size (TopMetal fill is kept 4.9 um from every HBT); the rules are chip-global (lib/reports/fill_density.md): a block alone does not reach them, the die around it must | 18 |
| input-cap-cml_xor2_1-A | cml_xor2_1 A_P / A_N input capacitance (typ, extracted, Liberty) | <= 6 fF per input pin | 10.09 / 10.27 fF (slow 11.28 / 11.46; 9.76 / 8.72 before issue 18). Each A input drives two upper-pair bases (Q1 and Q3, Q2 and Q4): the hand schematic alone, no wiring, measures 6.80 fF per A pin on the same bench, above the goal before any wire; the extracted wiring adds about 3.3 fF (A_P, 22 um of Metal3 to the far HBTs of the output-balanced order) and 3.5 fF (A_N). Since issue 18 the two A nets are mirror images of each other (pair symmetry, pair-audit symmetry): A_P on T1 left of the mid zone and on T2 right of it, A_N the other way round, A_N's halves running on unconnected to the ends of A_P's; this costs A_P 0.33 fF (a longer side-by-side run with A_N) and A_N 1.55 fF at typ. npn13G2 Nx=1 is the kit's smallest HBT, and an in-cell follower on A would put the upper pair at the follower level, leaving the tail no headroom at 3.0 V (three VBE stacked). Would meet it: an HBT with a smaller base than the kit offers; otherwise the Liberty states 9.8 fF and STA times it | 19 |
| clk-q-cml_dlatch_1 | cml_dlatch_1 CK->Q (the clock arc; the goal names data arcs, D->Q is 10.0 ps) if held to the data-arc goal (typ, extracted, Liberty 20 ps / 5 fF) | <= 12 ps | 14.23 ps rise, 14.22 ps fall (slow 17.05 / 17.04, fast 12.31 / 12.31; each the larger of the clock stopped low since the operating point and Q 700 ps after its opposite edge, the edge histories of issues 25/27: CK->Q grows with the low phase before the edge, 11.96 ps after 150 ps, 12.94 after 2 ns, 13.91 after 20 ns, 14.13 from the operating point; with a running clock of 233 ps phases 12.27 rise / 12.28 fall, slow 15.55 / 15.56, fast 9.99 / 10.00; 12.47 / 12.45, slow 15.76 before the latch's own twolevel options of issue 19: hold pair bars on the mid-zone side, no unconnected Z_P end, Z_P's balancing stub above the rail, the far-left collector on Q_P; output wiring 3.43 / 3.62 fF, was 3.83 / 4.09; D->Q 10.00 / 9.99 since issue 25's settled edges, 10.00 / 9.68 before, was 10.17 / 9.86). Hand schematic 10.72 ps; by zeroing capacitors of the extracted netlist on the Liberty bench: all wiring 1.55 ps, the Q_P-Q_N coupling (0.69 fF, was 0.82) 0.45 ps, the outputs to VCC/VSS/substrate 0.64 ps, the X nodes 0.88 ps. kpex --report-caps: 0.48 fF of the former 0.82 fF Q_P-Q_N coupling was Metal3 sidewall between the parallel N and P output tracks (0.7 um apart), the tracks over the other output's risers about 0.1 fF; X1 (3.3 fF, 0.21 ps per fF) is 1.0 fF on Metal3 (X row, emitter jogs, X track) and 2.3 fF on the kit PCell's emitter and collector metal (the emitter Metal2 under the VCC rail). Tried and dropped: a VCC track between the output tracks (12.75 ps: the coupling moves onto VCC), spreading them (N 5.05, P 6.25-6.40: -0.02 ps), a TAIL track between them (12.24 ps at 20 ps input transition but slower at 5 and 80 ps: TAIL capacitance speeds this one point, +3 fF TAIL to VSS alone gives -0.29 ps). Would meet it: a 0.6 mA tail with 500 ohm loads (same 300 mV swing, a library-wide spec change), or a tail capacitor in the circuit (a circuit change, helps fast clock edges only); both loads above the VCC rail (no rail-crossing Z_N lane) is worth about -0.05 ps | 19 |
