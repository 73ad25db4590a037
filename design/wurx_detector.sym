v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -130 120 -130 {}
L 4 120 -130 120 130 {}
L 4 -120 130 120 130 {}
L 4 -120 -130 -120 130 {}
L 4 0 -150 0 -130 {}
L 4 0 130 0 150 {}
L 4 -140 -90 -120 -90 {}
L 4 -140 -70 -120 -70 {}
L 4 -140 -50 -120 -50 {}
L 4 -140 -30 -120 -30 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 -140 30 -120 30 {}
L 4 -140 50 -120 50 {}
L 4 -140 70 -120 70 {}
L 4 -140 90 -120 90 {}
L 4 120 -10 140 -10 {}
L 4 120 10 140 10 {}
B 5 -2.5 -152.5 2.5 -147.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 147.5 2.5 152.5 {name=vss dir=inout pinnumber=2}
B 5 -142.5 -92.5 -137.5 -87.5 {name=rf_p dir=in pinnumber=3}
B 5 -142.5 -72.5 -137.5 -67.5 {name=rf_n dir=in pinnumber=4}
B 5 -142.5 -52.5 -137.5 -47.5 {name=en dir=in pinnumber=5}
B 5 -142.5 -32.5 -137.5 -27.5 {name=trim0 dir=in pinnumber=6}
B 5 -142.5 -12.5 -137.5 -7.5 {name=trim1 dir=in pinnumber=7}
B 5 -142.5 7.5 -137.5 12.5 {name=trim2 dir=in pinnumber=8}
B 5 -142.5 27.5 -137.5 32.5 {name=trim3 dir=in pinnumber=9}
B 5 -142.5 47.5 -137.5 52.5 {name=trim4 dir=in pinnumber=10}
B 5 -142.5 67.5 -137.5 72.5 {name=trim5 dir=in pinnumber=11}
B 5 -142.5 87.5 -137.5 92.5 {name=ibias dir=in pinnumber=12}
B 5 137.5 -12.5 142.5 -7.5 {name=out_p dir=out pinnumber=13}
B 5 137.5 7.5 142.5 12.5 {name=out_n dir=out pinnumber=14}
T {vdd} -10 -125 0 0 0.2 0.2 {}
T {vss} -10 113 0 0 0.2 0.2 {}
T {rf_p} -115 -94 0 0 0.2 0.2 {}
T {rf_n} -115 -74 0 0 0.2 0.2 {}
T {en} -115 -54 0 0 0.2 0.2 {}
T {trim0} -115 -34 0 0 0.2 0.2 {}
T {trim1} -115 -14 0 0 0.2 0.2 {}
T {trim2} -115 6 0 0 0.2 0.2 {}
T {trim3} -115 26 0 0 0.2 0.2 {}
T {trim4} -115 46 0 0 0.2 0.2 {}
T {trim5} -115 66 0 0 0.2 0.2 {}
T {ibias} -115 86 0 0 0.2 0.2 {}
T {out_p} 115 -14 0 1 0.2 0.2 {}
T {out_n} 115 6 0 1 0.2 0.2 {}
T {@symname} -120 -155 0 0 0.25 0.25 {}
T {@name} 125 -155 0 0 0.2 0.2 {}
T {detector slice} -45 -6 0 0 0.2 0.2 {layer=7}
