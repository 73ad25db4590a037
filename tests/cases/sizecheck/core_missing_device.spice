* XMCB is missing.
.subckt ed_core vdd vss rf_p rf_n en enb nbias pbias plg vb1 vb2 vref out_p out_n bulk_p bulk_n cm
XCP1 g1p rf_p g1p g1p sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 mult=1 m=1
XCN1 g1n rf_n g1n g1n sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 mult=1 m=1
XCPQ gqp rf_p gqp gqp sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 mult=1 m=1
XCNQ gqn rf_n gqn gqn sky130_fd_pr__pfet_01v8 L=16 W=8 nf=1 mult=1 m=1
XRB1P vb1 g1p vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRB1N vb1 g1n vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRBQP vb2 gqp vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XRBQN vb2 gqn vss sky130_fd_pr__res_high_po_0p35 L=10 mult=1 m=1
XM1 na g1p tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=64 nf=8 mult=1 m=1
XM2 nb g1n tail vss sky130_fd_pr__nfet_01v8 L=0.3 W=64 nf=8 mult=1 m=1
XMTS tail en ts vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=2 mult=1 m=1
XMT ts nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 mult=40 m=40
XM3 na gqp out_n vss sky130_fd_pr__nfet_01v8 L=0.4 W=24 nf=2 mult=1 m=1
XM4 na gqn out_p vss sky130_fd_pr__nfet_01v8 L=0.4 W=24 nf=2 mult=1 m=1
XM5 nb gqn out_n vss sky130_fd_pr__nfet_01v8 L=0.4 W=24 nf=2 mult=1 m=1
XM6 nb gqp out_p vss sky130_fd_pr__nfet_01v8 L=0.4 W=24 nf=2 mult=1 m=1
XMBS bls enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.18 W=80 nf=16 mult=1 m=1
XMBA na pbias bls vdd sky130_fd_pr__pfet_01v8 L=0.8 W=1.5 nf=1 mult=12 m=12
XMBB nb pbias bls vdd sky130_fd_pr__pfet_01v8 L=0.8 W=1.5 nf=1 mult=12 m=12
XMCA na vbc bls vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.84 nf=1 mult=10 m=10
XMD vbc vbc bls vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.84 nf=1 mult=3 m=3
XM7 out_n plg vdd bulk_n sky130_fd_pr__pfet_01v8 L=1.5 W=12 nf=4 mult=1 m=1
XM8 out_p plg vdd bulk_p sky130_fd_pr__pfet_01v8 L=1.5 W=12 nf=4 mult=1 m=1
XRCMP out_p cm vss sky130_fd_pr__res_high_po_0p35 L=600 mult=1 m=1
XRCMN out_n cm vss sky130_fd_pr__res_high_po_0p35 L=600 mult=1 m=1
XMA vdd cm csa vss sky130_fd_pr__nfet_01v8 L=0.8 W=1.2 nf=1 mult=1 m=1
XMB vbc vref csb vss sky130_fd_pr__nfet_01v8 L=0.8 W=1.2 nf=1 mult=1 m=1
XRDEG csa csb vss sky130_fd_pr__res_high_po_0p35 L=200 mult=1 m=1
XMCSA csa en ta vss sky130_fd_pr__nfet_01v8 L=0.18 W=0.84 nf=1 mult=1 m=1
XMCSB csb en tb vss sky130_fd_pr__nfet_01v8 L=0.18 W=0.84 nf=1 mult=1 m=1
XMTA ta nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 mult=2 m=2
XMTB tb nbias vss vss sky130_fd_pr__nfet_01v8 L=2 W=3 nf=1 mult=2 m=2
XMSN out_p enb out_n vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
XMSP out_p en out_n vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 mult=1 m=1
.ends
