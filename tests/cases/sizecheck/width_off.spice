* XMU3 W is 1.1e-6 relative above dac_w_bit3: just over the tolerance.
.subckt trim_dac vdd vss en trim0 trim1 trim2 trim3 trim4 trim5 iref bulk_p bulk_n
XRP1 rp1 vdd vss sky130_fd_pr__res_high_po_0p69 L=5.5 mult=1 m=1
XRP2 rp2 rp1 vss sky130_fd_pr__res_high_po_0p69 L=5.5 mult=1 m=1
XRP3 bulk_p rp2 vss sky130_fd_pr__res_high_po_0p69 L=5.5 mult=1 m=1
XRN1 rn1 vdd vss sky130_fd_pr__res_high_po_0p69 L=5.5 mult=1 m=1
XRN2 rn2 rn1 vss sky130_fd_pr__res_high_po_0p69 L=5.5 mult=1 m=1
XRN3 bulk_n rn2 vss sky130_fd_pr__res_high_po_0p69 L=5.5 mult=1 m=1
XMN0 bulk_n trim0 s0 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMP0 bulk_p trimb0 s0 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XME0 s0 en t0 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMU0 t0 iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.84 nf=1 m=1
XMIP0 trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMIN0 trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN1 bulk_n trim1 s1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMP1 bulk_p trimb1 s1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XME1 s1 en t1 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMU1 t1 iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.84 nf=1 m=2
XMIP1 trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMIN1 trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN2 bulk_n trim2 s2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMP2 bulk_p trimb2 s2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XME2 s2 en t2 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMU2 t2 iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.9 nf=1 m=4
XMIP2 trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMIN2 trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN3 bulk_n trim3 s3 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMP3 bulk_p trimb3 s3 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XME3 s3 en t3 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMU3 t3 iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=1.26000139 nf=1 m=8
XMIP3 trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMIN3 trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN4 bulk_n trim4 s4 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMP4 bulk_p trimb4 s4 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XME4 s4 en t4 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMU4 t4 iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=1.26 nf=1 m=16
XMIP4 trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMIN4 trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMN5 bulk_n trim5 s5 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMP5 bulk_p trimb5 s5 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XME5 s5 en t5 vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMU5 t5 iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=1.3 nf=1 m=32
XMIP5 trimb5 trim5 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.84 nf=1 m=1
XMIN5 trimb5 trim5 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 m=1
XMEZ bulk_p en tz vss sky130_fd_pr__nfet_01v8 L=0.35 W=0.75 nf=1 m=1
XMUZ tz iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.84 nf=1 m=1
XMIEP enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.9 nf=1 m=1
XMIEN enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.65 nf=1 m=1
XMC enb iref enb vss sky130_fd_pr__nfet_01v8 L=8 W=9 nf=1 m=1
XMR iref iref vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.84 nf=1 m=2
.ends
