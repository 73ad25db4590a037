v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -100 120 -100 {}
L 4 120 -100 120 100 {}
L 4 -120 100 120 100 {}
L 4 -120 -100 -120 100 {}
L 4 0 -120 0 -100 {}
L 4 0 100 0 120 {}
L 4 -140 -10 -120 -10 {}
L 4 -140 10 -120 10 {}
L 4 120 -60 140 -60 {}
L 4 120 -40 140 -40 {}
L 4 120 -20 140 -20 {}
L 4 120 0 140 0 {}
L 4 120 20 140 20 {}
L 4 120 40 140 40 {}
L 4 120 60 140 60 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout pinnumber=1}
B 5 -2.5 117.5 2.5 122.5 {name=vss dir=inout pinnumber=2}
B 5 -142.5 -12.5 -137.5 -7.5 {name=ibias dir=in pinnumber=3}
B 5 -142.5 7.5 -137.5 12.5 {name=en dir=in pinnumber=4}
B 5 137.5 -62.5 142.5 -57.5 {name=enb dir=out pinnumber=5}
B 5 137.5 -42.5 142.5 -37.5 {name=pbias dir=out pinnumber=6}
B 5 137.5 -22.5 142.5 -17.5 {name=plg dir=out pinnumber=7}
B 5 137.5 -2.5 142.5 2.5 {name=vb1 dir=out pinnumber=8}
B 5 137.5 17.5 142.5 22.5 {name=vb2 dir=out pinnumber=9}
B 5 137.5 37.5 142.5 42.5 {name=vref dir=out pinnumber=10}
B 5 137.5 57.5 142.5 62.5 {name=iref_dac dir=out pinnumber=11}
T {vdd} -10 -95 0 0 0.2 0.2 {}
T {vss} -10 83 0 0 0.2 0.2 {}
T {ibias} -115 -14 0 0 0.2 0.2 {}
T {en} -115 6 0 0 0.2 0.2 {}
T {enb} 115 -64 0 1 0.2 0.2 {}
T {pbias} 115 -44 0 1 0.2 0.2 {}
T {plg} 115 -24 0 1 0.2 0.2 {}
T {vb1} 115 -4 0 1 0.2 0.2 {}
T {vb2} 115 16 0 1 0.2 0.2 {}
T {vref} 115 36 0 1 0.2 0.2 {}
T {iref_dac} 115 56 0 1 0.2 0.2 {}
T {@symname} -120 -125 0 0 0.25 0.25 {}
T {@name} 125 -125 0 0 0.2 0.2 {}
T {detector bias} -45 -6 0 0 0.2 0.2 {layer=7}
