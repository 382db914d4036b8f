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
L 4 -70 80 70 80 {}
L 4 -70 -60 -70 80 {}
L 4 70 -60 70 80 {}
T {@symname} 0 85 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 -80 0 0 0.2 0.2 {hcenter=true}
B 5 -92.5 -32.5 -87.5 -27.5 {name=A dir=in}
L 4 -90 -30 -70 -30 {}
T {A} -65 -34 0 0 0.2 0.2 {}
B 5 -92.5 -2.5 -87.5 2.5 {name=B dir=in}
L 4 -90 0 -70 0 {}
T {B} -65 -4 0 0 0.2 0.2 {}
B 5 -92.5 27.5 -87.5 32.5 {name=CIN dir=in}
L 4 -90 30 -70 30 {}
T {CIN} -65 26 0 0 0.2 0.2 {}
B 5 87.5 -22.5 92.5 -17.5 {name=SUM dir=out}
L 4 70 -20 90 -20 {}
T {SUM} 65 -24 0 1 0.2 0.2 {}
B 5 87.5 17.5 92.5 22.5 {name=COUT dir=out}
L 4 70 20 90 20 {}
T {COUT} 65 16 0 1 0.2 0.2 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=VPWR dir=inout}
L 4 -20 -60 -20 -80 {}
T {VPWR} -20 -56 0 0 0.15 0.15 {hcenter=true}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
L 4 -20 80 -20 100 {}
T {VGND} -20 66 0 0 0.15 0.15 {hcenter=true}
B 5 17.5 -82.5 22.5 -77.5 {name=VPB dir=inout}
L 4 20 -60 20 -80 {}
T {VPB} 20 -56 0 0 0.15 0.15 {hcenter=true}
B 5 17.5 97.5 22.5 102.5 {name=VNB dir=inout}
L 4 20 80 20 100 {}
T {VNB} 20 66 0 0 0.15 0.15 {hcenter=true}
