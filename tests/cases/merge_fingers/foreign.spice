* a device that is no kit transistor or resistor
.subckt cell a b g vss
X0 a g b vss nokit_nfet ad=1 pd=4 as=1 ps=4 w=2 l=0.5
.ends cell
