* hand-written extracted-style netlist for tests/cases/parasitics_test.tcl
.subckt filter in out vref vcn vcp vdd vss
X0 n1 vss sky130_fd_pr__cap_mim_m3_1 l=2.68 w=2.68
C0 n1 vss 10.0f
C1 vss n1 5f
C2 n1 n3 2.5f
C3 n3 n1 0.5f
C4 xota1/a_1# n3 300a
C5 in n1 0.001p
C6 vdd vss 99f
C7 n3 n3 7f
.ends
