v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -70 -60 70 -60 {}
L 4 -70 100 70 100 {}
L 4 -70 -60 -70 100 {}
L 4 70 -60 70 100 {}
T {@symname} 0 105 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
B 5 -92.5 -42.5 -87.5 -37.5 {name=CLK dir=in}
L 4 -90 -40 -70 -40 {}
T {CLK} -65 -44 0 0 0.2 0.2 {}
B 5 -92.5 -22.5 -87.5 -17.5 {name=D dir=in}
L 4 -90 -20 -70 -20 {}
T {D} -65 -24 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=SCD dir=in}
L 4 -90 0 -70 0 {}
T {SCD} -65 -4 0 0 0.2 0.2 {}
B 5 -92.5 17.5 -87.5 22.5 {name=SCE dir=in}
L 4 -90 20 -70 20 {}
T {SCE} -65 16 0 0 0.2 0.2 {}
B 5 87.5 -42.5 92.5 -37.5 {name=Q dir=out}
L 4 70 -40 90 -40 {}
T {Q} 65 -44 0 1 0.2 0.2 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
L 4 -20 -60 -20 -80 {}
T {VPWR} -20 -56 0 0 0.15 0.15 {hcenter=true}
B 5 -22.5 117.5 -17.5 122.5 {name=VGND dir=inout}
L 4 -20 100 -20 120 {}
T {VGND} -20 86 0 0 0.15 0.15 {hcenter=true}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
L 4 20 -60 20 -80 {}
T {VPB} 20 -56 0 0 0.15 0.15 {hcenter=true}
B 5 17.5 117.5 22.5 122.5 {name=VNB dir=inout}
L 4 20 100 20 120 {}
T {VNB} 20 86 0 0 0.15 0.15 {hcenter=true}
