* Supply-drop test case for allcal.checks.mesh, in the form of a Magic extraction
* Every source hangs 1 mOhm below one common node, which is 1 Ohm below VDD; u5 has 10 Ohm instead.
* One dummy has its drain on VDD and must be left out.
.subckt meshcase VDD VBP D_u0 D_u1 D_u2 D_u3 D_u4 D_u5 D_u6 D_u7 D_u8 D_u9 D_u10 D_u11 D_u12 D_u13 D_u14 D_spare D_ref
X0 D_u0 VBP VDD__s0 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X1 D_u1 VBP VDD__s1 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X2 D_u2 VBP VDD__s2 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X3 D_u3 VBP VDD__s3 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X4 D_u4 VBP VDD__s4 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X5 D_u5 VBP VDD__s5 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X6 D_u6 VBP VDD__s6 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X7 D_u7 VBP VDD__s7 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X8 D_u8 VBP VDD__s8 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X9 D_u9 VBP VDD__s9 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X10 D_u10 VBP VDD__s10 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X11 D_u11 VBP VDD__s11 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X12 D_u12 VBP VDD__s12 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X13 D_u13 VBP VDD__s13 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X14 D_u14 VBP VDD__s14 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X15 D_spare VBP VDD__s15 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X16 D_ref VBP VDD__s16 VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
X17 VDD__d VDD__d VDD__d VDD sky130_fd_pr__pfet_01v8 w=5.44 l=8.38
R0 VDD VDD__common 1
R1 VDD__common VDD__s0 0.001
R2 VDD__common VDD__s1 0.001
R3 VDD__common VDD__s2 0.001
R4 VDD__common VDD__s3 0.001
R5 VDD__common VDD__s4 0.001
R6 VDD__common VDD__s5 10
R7 VDD__common VDD__s6 0.001
R8 VDD__common VDD__s7 0.001
R9 VDD__common VDD__s8 0.001
R10 VDD__common VDD__s9 0.001
R11 VDD__common VDD__s10 0.001
R12 VDD__common VDD__s11 0.001
R13 VDD__common VDD__s12 0.001
R14 VDD__common VDD__s13 0.001
R15 VDD__common VDD__s14 0.001
R16 VDD__common VDD__s15 0.001
R17 VDD__common VDD__s16 0.001
R18 VDD__d VDD 0.001
.ends meshcase
