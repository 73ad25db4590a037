* A transistor whose width is an expression
XM1 d g s b sky130_fd_pr__nfet_01v8 L=0.25 W={wm} nf=2 mult=1 m=1
