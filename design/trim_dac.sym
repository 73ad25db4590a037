v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -120 100 -120 {}
L 4 100 -120 100 120 {}
L 4 -100 120 100 120 {}
L 4 -100 -120 -100 120 {}
L 4 0 -140 0 -120 {}
L 4 0 120 0 140 {}
L 4 -120 -80 -100 -80 {}
L 4 -120 -50 -100 -50 {}
L 4 -120 -30 -100 -30 {}
L 4 -120 -10 -100 -10 {}
L 4 -120 10 -100 10 {}
L 4 -120 30 -100 30 {}
L 4 -120 50 -100 50 {}
L 4 -120 80 -100 80 {}
L 4 100 -20 120 -20 {}
L 4 100 20 120 20 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout pinnumber=2}
B 5 -122.5 -82.5 -117.5 -77.5 {name=en dir=in pinnumber=3}
B 5 -122.5 -52.5 -117.5 -47.5 {name=trim0 dir=in pinnumber=4}
B 5 -122.5 -32.5 -117.5 -27.5 {name=trim1 dir=in pinnumber=5}
B 5 -122.5 -12.5 -117.5 -7.5 {name=trim2 dir=in pinnumber=6}
B 5 -122.5 7.5 -117.5 12.5 {name=trim3 dir=in pinnumber=7}
B 5 -122.5 27.5 -117.5 32.5 {name=trim4 dir=in pinnumber=8}
B 5 -122.5 47.5 -117.5 52.5 {name=trim5 dir=in pinnumber=9}
B 5 -122.5 77.5 -117.5 82.5 {name=iref dir=in pinnumber=10}
B 5 117.5 -22.5 122.5 -17.5 {name=bulk_p dir=out pinnumber=11}
B 5 117.5 17.5 122.5 22.5 {name=bulk_n dir=out pinnumber=12}
T {vdd} -10 -115 0 0 0.2 0.2 {}
T {vss} -10 103 0 0 0.2 0.2 {}
T {en} -95 -84 0 0 0.2 0.2 {}
T {trim0} -95 -54 0 0 0.2 0.2 {}
T {trim1} -95 -34 0 0 0.2 0.2 {}
T {trim2} -95 -14 0 0 0.2 0.2 {}
T {trim3} -95 6 0 0 0.2 0.2 {}
T {trim4} -95 26 0 0 0.2 0.2 {}
T {trim5} -95 46 0 0 0.2 0.2 {}
T {iref} -95 76 0 0 0.2 0.2 {}
T {bulk_p} 95 -24 0 1 0.2 0.2 {}
T {bulk_n} 95 16 0 1 0.2 0.2 {}
T {@symname} -100 -165 0 0 0.25 0.25 {}
T {@name} 105 -145 0 0 0.2 0.2 {}
T {6-bit trim DAC} -50 -10 0 0 0.2 0.2 {layer=7}
