* Written for the tests of extract/merge_parallel.py: three fingers of one transistor, the
* middle one drawn the other way round, a transistor of another width on the same nets, one
* on another gate, a MIM unit, two parasitic capacitors and a piece of metal that only
* capacitors touch
X0 out g tail# VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=1 ps=6 w=2 l=0.5
X1 tail# g out VDD sky130_fd_pr__pfet_01v8 ad=0.25 pd=1.5 as=0.75 ps=4.5
+ w=2 l=0.5
X2 out g tail# VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X3 out g tail# VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=4 l=0.5
X4 out h tail# VDD sky130_fd_pr__pfet_01v8 ad=0.5 pd=3 as=0.5 ps=3 w=2 l=0.5
X5 out VSS sky130_fd_pr__cap_mim_m3_1 l=11 w=11
C0 out VSS 1.5f
C1 tail# VSS 0.25f
C2 shield# VSS 0.1f
C3 out shield# 0.05f
