* XMPD is missing.
.subckt ed_bias vdd vss ibias en enb pbias plg vb1 vb2 vref iref_dac
XMR ibias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 mult=1 m=1
XMN1 pbias ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 mult=1 m=1
XMN2 plg ibias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 mult=1 m=1
XMPRS pbs vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=6.1 nf=1 mult=1 m=1
XMPR pbias pbias pbs vdd sky130_fd_pr__pfet_01v8 L=0.8 W=1.5 nf=1 mult=1 m=1
XMP1 vb1 pbias pbs vdd sky130_fd_pr__pfet_01v8 L=0.8 W=1.5 nf=1 mult=1 m=1
XMP2 vb2 pbias pbs vdd sky130_fd_pr__pfet_01v8 L=0.8 W=1.5 nf=1 mult=1 m=1
XMRQ vb2 vb2 ar vss sky130_fd_pr__nfet_01v8 L=0.4 W=16 nf=2 mult=1 m=1
XRD ar tr vss sky130_fd_pr__res_high_po_0p35 L=40 mult=1 m=1
XMR1 vb1 vb1 tr vss sky130_fd_pr__nfet_01v8 L=0.3 W=2.7 nf=1 mult=1 m=1
XRT tr vss vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XMPL plg plg vdd vdd sky130_fd_pr__pfet_01v8 L=1.5 W=4.4 nf=1 mult=1 m=1
XRR1 vdd vref vss sky130_fd_pr__res_high_po_0p35 L=110 mult=1 m=1
XRR2 vref vrb vss sky130_fd_pr__res_high_po_0p35 L=220 mult=1 m=1
XMRS vrb en vss vss sky130_fd_pr__nfet_01v8 L=0.18 W=0.84 nf=1 mult=1 m=1
XMIN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 mult=1 m=1
XMIP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 mult=1 m=1
.ends
