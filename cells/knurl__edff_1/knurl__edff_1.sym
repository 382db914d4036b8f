v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -50 70 -50 {}
L 4 -70 90 70 90 {}
L 4 -70 -50 -70 90 {}
L 4 70 -50 70 90 {}
T {@symname} 0 95 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -70 0 0 0.2 0.2 {hcenter=true}
B 5 -92.5 -32.5 -87.5 -27.5 {name=CLK dir=in}
L 4 -90 -30 -70 -30 {}
T {CLK} -65 -34 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=D dir=in}
L 4 -90 -10 -70 -10 {}
T {D} -65 -14 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=DE dir=in}
L 4 -90 10 -70 10 {}
T {DE} -65 6 0 0 0.2 0.2 {}
B 5 87.5 -32.5 92.5 -27.5 {name=Q dir=out}
L 4 70 -30 90 -30 {}
T {Q} 65 -34 0 1 0.2 0.2 {}
B 5 -22.5 -72.5 -17.5 -67.5 {name=VPWR dir=inout}
L 4 -20 -50 -20 -70 {}
T {VPWR} -20 -46 0 0 0.15 0.15 {hcenter=true}
B 5 -22.5 107.5 -17.5 112.5 {name=VGND dir=inout}
L 4 -20 90 -20 110 {}
T {VGND} -20 76 0 0 0.15 0.15 {hcenter=true}
B 5 17.5 -72.5 22.5 -67.5 {name=VPB dir=inout}
L 4 20 -50 20 -70 {}
T {VPB} 20 -46 0 0 0.15 0.15 {hcenter=true}
B 5 17.5 107.5 22.5 112.5 {name=VNB dir=inout}
L 4 20 90 20 110 {}
T {VNB} 20 76 0 0 0.15 0.15 {hcenter=true}
