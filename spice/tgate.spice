* transmission gate
.subckt tgate A B EN ENB VDDA VSSA wn=1 wp=2 l=0.15 lp=0.35
XMN A EN B VSSA sky130_fd_pr__nfet_01v8_lvt w={wn} l={l} ad={wn*0.29} as={wn*0.29} pd={2*wn+0.58} ps={2*wn+0.58}
XMP A ENB B VDDA sky130_fd_pr__pfet_01v8_lvt w={wp} l={lp} ad={wp*0.29} as={wp*0.29} pd={2*wp+0.58} ps={2*wp+0.58}
.ends
