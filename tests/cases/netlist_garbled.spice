* a MOS line that lost its bulk node
.subckt broken A Y VSSA
X0 Y A VSSA sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends
