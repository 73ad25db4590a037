v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -150 120 -150 {}
L 4 120 -150 120 150 {}
L 4 -120 150 120 150 {}
L 4 -120 -150 -120 150 {}
L 4 0 -170 0 -150 {}
L 4 0 150 0 170 {}
L 4 -140 -110 -120 -110 {}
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
L 4 -140 110 -120 110 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
B 5 -2.5 -172.5 2.5 -167.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout pinnumber=2}
B 5 -142.5 -112.5 -137.5 -107.5 {name=rf_p dir=in pinnumber=3}
B 5 -142.5 -92.5 -137.5 -87.5 {name=rf_n dir=in pinnumber=4}
B 5 -142.5 -72.5 -137.5 -67.5 {name=en dir=in pinnumber=5}
B 5 -142.5 -52.5 -137.5 -47.5 {name=enb dir=in pinnumber=6}
B 5 -142.5 -32.5 -137.5 -27.5 {name=nbias dir=in pinnumber=7}
B 5 -142.5 -12.5 -137.5 -7.5 {name=pbias dir=in pinnumber=8}
B 5 -142.5 7.5 -137.5 12.5 {name=plg dir=in pinnumber=9}
B 5 -142.5 27.5 -137.5 32.5 {name=vb1 dir=in pinnumber=10}
B 5 -142.5 47.5 -137.5 52.5 {name=vb2 dir=in pinnumber=11}
B 5 -142.5 67.5 -137.5 72.5 {name=vref dir=in pinnumber=12}
B 5 137.5 -22.5 142.5 -17.5 {name=out_p dir=out pinnumber=13}
B 5 137.5 -2.5 142.5 2.5 {name=out_n dir=out pinnumber=14}
B 5 -142.5 87.5 -137.5 92.5 {name=bulk_p dir=in pinnumber=15}
B 5 -142.5 107.5 -137.5 112.5 {name=bulk_n dir=in pinnumber=16}
B 5 137.5 17.5 142.5 22.5 {name=cm dir=out pinnumber=17}
T {vdd} -10 -145 0 0 0.2 0.2 {}
T {vss} -10 133 0 0 0.2 0.2 {}
T {rf_p} -115 -114 0 0 0.2 0.2 {}
T {rf_n} -115 -94 0 0 0.2 0.2 {}
T {en} -115 -74 0 0 0.2 0.2 {}
T {enb} -115 -54 0 0 0.2 0.2 {}
T {nbias} -115 -34 0 0 0.2 0.2 {}
T {pbias} -115 -14 0 0 0.2 0.2 {}
T {plg} -115 6 0 0 0.2 0.2 {}
T {vb1} -115 26 0 0 0.2 0.2 {}
T {vb2} -115 46 0 0 0.2 0.2 {}
T {vref} -115 66 0 0 0.2 0.2 {}
T {out_p} 115 -24 0 1 0.2 0.2 {}
T {out_n} 115 -4 0 1 0.2 0.2 {}
T {bulk_p} -115 86 0 0 0.2 0.2 {}
T {bulk_n} -115 106 0 0 0.2 0.2 {}
T {cm} 115 16 0 1 0.2 0.2 {}
T {@symname} -120 -175 0 0 0.25 0.25 {}
T {@name} 125 -175 0 0 0.2 0.2 {}
T {detector core} -45 -6 0 0 0.2 0.2 {layer=7}
