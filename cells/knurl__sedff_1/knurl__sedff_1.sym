v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -70 70 -70 {}
L 4 -70 110 70 110 {}
L 4 -70 -70 -70 110 {}
L 4 70 -70 70 110 {}
T {@symname} 0 115 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -90 0 0 0.2 0.2 {hcenter=true}
B 5 -92.5 -52.5 -87.5 -47.5 {name=CLK dir=in}
L 4 -90 -50 -70 -50 {}
T {CLK} -65 -54 0 0 0.2 0.2 {}
B 5 -92.5 -32.5 -87.5 -27.5 {name=D dir=in}
L 4 -90 -30 -70 -30 {}
T {D} -65 -34 0 0 0.2 0.2 {}
B 5 -92.5 -12.5 -87.5 -7.5 {name=DE dir=in}
L 4 -90 -10 -70 -10 {}
T {DE} -65 -14 0 0 0.2 0.2 {}
B 5 -92.5 7.5 -87.5 12.5 {name=SCD dir=in}
L 4 -90 10 -70 10 {}
T {SCD} -65 6 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=SCE dir=in}
L 4 -90 30 -70 30 {}
T {SCE} -65 26 0 0 0.2 0.2 {}
B 5 87.5 -52.5 92.5 -47.5 {name=Q dir=out}
L 4 70 -50 90 -50 {}
T {Q} 65 -54 0 1 0.2 0.2 {}
B 5 -22.5 -92.5 -17.5 -87.5 {name=VPWR dir=inout}
L 4 -20 -70 -20 -90 {}
T {VPWR} -20 -66 0 0 0.15 0.15 {hcenter=true}
B 5 -22.5 127.5 -17.5 132.5 {name=VGND dir=inout}
L 4 -20 110 -20 130 {}
T {VGND} -20 96 0 0 0.15 0.15 {hcenter=true}
B 5 17.5 -92.5 22.5 -87.5 {name=VPB dir=inout}
L 4 20 -70 20 -90 {}
T {VPB} 20 -66 0 0 0.15 0.15 {hcenter=true}
B 5 17.5 127.5 22.5 132.5 {name=VNB dir=inout}
L 4 20 110 20 130 {}
T {VNB} 20 96 0 0 0.15 0.15 {hcenter=true}
