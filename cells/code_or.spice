* code_or: one coarse-code bit with its test force, y = a | f, yb = !(a | f)
.subckt code_or vdd vss a f y yb
* a: tune_ctrl's bit; f: the top's test input tc_k (held benches force the code that the lock
* transient reached: an operating point restarts the logic, whose outputs read 0)
* NOR2: series pMOS W=2 against single nMOS W=0.42 for even edges; it only drives finger_mux
xna yb a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xnf yb f vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpa m a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpf yb f m vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* inverter W=0.42/1: minimum, it drives two switch gates
xni y yb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpi y yb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends code_or
