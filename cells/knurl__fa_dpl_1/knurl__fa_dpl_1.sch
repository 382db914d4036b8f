v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {knurl__fa_dpl_1: dpl full adder, CIN-selected XOR/XNOR and NAND/NOR, buffered outputs} 0 -200 0 0 0.4 0.4 {}
T {an bn cn: input complements (MN1-3/MP1-3)} 0 -160 0 0 0.3 0.3 {}
T {x = A xor B, xn = A xnor B: DPL, nMOS MN4-7 and pMOS MP4-7} 0 -135 0 0 0.3 0.3 {}
T {nand = B ? an : 1 (powerless), nor = B ? 0 : an (groundless) (MP8 MN8 MP9, MN9 MN10 MP10)} 0 -110 0 0 0.3 0.3 {}
T {sb = CIN ? x : xn, cb = CIN ? nor : nand: CIN/cn transmission-gate muxes (MN11-14, MP11-14)} 0 -85 0 0 0.3 0.3 {}
T {SUM = !sb, COUT = !cb: output inverters (MN15-16, MP15-16)} 0 -60 0 0 0.3 0.3 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=A}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=B}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=CIN}
C {devices/opin.sym} -300 120 0 0 {name=p4 lab=SUM}
C {devices/opin.sym} -300 160 0 0 {name=p5 lab=COUT}
C {devices/iopin.sym} -300 200 0 0 {name=p6 lab=VPWR}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VGND}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VPB}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=an}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=A}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=VGND}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 0 0 0 {name=MP1 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 lab=VPWR}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=A}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=an}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 720 0 0 0 {name=MN2 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=bn}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=B}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=VGND}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 0 0 0 {name=MP2 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l13 lab=VPWR}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 lab=B}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l15 lab=bn}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l17 lab=cn}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=CIN}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l19 lab=VGND}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 0 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=VPWR}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=CIN}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=cn}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 180 200 0 0 {name=l26 lab=A}
C {devices/lab_pin.sym} 220 230 0 1 {name=l27 lab=bn}
C {devices/lab_pin.sym} 220 200 0 1 {name=l28 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l29 lab=x}
C {devices/lab_pin.sym} 440 200 0 0 {name=l30 lab=an}
C {devices/lab_pin.sym} 480 230 0 1 {name=l31 lab=B}
C {devices/lab_pin.sym} 480 200 0 1 {name=l32 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 200 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l33 lab=A}
C {devices/lab_pin.sym} 700 200 0 0 {name=l34 lab=B}
C {devices/lab_pin.sym} 740 230 0 1 {name=l35 lab=x}
C {devices/lab_pin.sym} 740 200 0 1 {name=l36 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 200 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l37 lab=an}
C {devices/lab_pin.sym} 960 200 0 0 {name=l38 lab=bn}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l39 lab=x}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l40 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l41 lab=xn}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l42 lab=A}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l43 lab=B}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l45 lab=xn}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l46 lab=an}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l47 lab=bn}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l48 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 400 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l49 lab=an}
C {devices/lab_pin.sym} 180 400 0 0 {name=l50 lab=B}
C {devices/lab_pin.sym} 220 430 0 1 {name=l51 lab=xn}
C {devices/lab_pin.sym} 220 400 0 1 {name=l52 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 400 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 1 {name=l53 lab=A}
C {devices/lab_pin.sym} 440 400 0 0 {name=l54 lab=bn}
C {devices/lab_pin.sym} 480 430 0 1 {name=l55 lab=xn}
C {devices/lab_pin.sym} 480 400 0 1 {name=l56 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 400 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l57 lab=bn}
C {devices/lab_pin.sym} 700 400 0 0 {name=l58 lab=B}
C {devices/lab_pin.sym} 740 430 0 1 {name=l59 lab=nand}
C {devices/lab_pin.sym} 740 400 0 1 {name=l60 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 980 400 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l61 lab=nand}
C {devices/lab_pin.sym} 960 400 0 0 {name=l62 lab=B}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l63 lab=an}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l64 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 400 0 0 {name=MP9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l65 lab=an}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l66 lab=bn}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l67 lab=nand}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l68 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l69 lab=nor}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l70 lab=B}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l71 lab=bn}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l72 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l73 lab=nor}
C {devices/lab_pin.sym} 180 600 0 0 {name=l74 lab=bn}
C {devices/lab_pin.sym} 220 630 0 1 {name=l75 lab=an}
C {devices/lab_pin.sym} 220 600 0 1 {name=l76 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 600 0 0 {name=MP10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 1 {name=l77 lab=an}
C {devices/lab_pin.sym} 440 600 0 0 {name=l78 lab=B}
C {devices/lab_pin.sym} 480 630 0 1 {name=l79 lab=nor}
C {devices/lab_pin.sym} 480 600 0 1 {name=l80 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l81 lab=sb}
C {devices/lab_pin.sym} 700 600 0 0 {name=l82 lab=CIN}
C {devices/lab_pin.sym} 740 630 0 1 {name=l83 lab=x}
C {devices/lab_pin.sym} 740 600 0 1 {name=l84 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 600 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l85 lab=x}
C {devices/lab_pin.sym} 960 600 0 0 {name=l86 lab=cn}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l87 lab=sb}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l88 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l89 lab=sb}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l90 lab=cn}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l91 lab=xn}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l92 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 600 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l93 lab=xn}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l94 lab=CIN}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l95 lab=sb}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l96 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l97 lab=cb}
C {devices/lab_pin.sym} 180 800 0 0 {name=l98 lab=cn}
C {devices/lab_pin.sym} 220 830 0 1 {name=l99 lab=nand}
C {devices/lab_pin.sym} 220 800 0 1 {name=l100 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 800 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 1 {name=l101 lab=nand}
C {devices/lab_pin.sym} 440 800 0 0 {name=l102 lab=CIN}
C {devices/lab_pin.sym} 480 830 0 1 {name=l103 lab=cb}
C {devices/lab_pin.sym} 480 800 0 1 {name=l104 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 720 800 0 0 {name=MN14 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l105 lab=cb}
C {devices/lab_pin.sym} 700 800 0 0 {name=l106 lab=CIN}
C {devices/lab_pin.sym} 740 830 0 1 {name=l107 lab=nor}
C {devices/lab_pin.sym} 740 800 0 1 {name=l108 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 800 0 0 {name=MP14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l109 lab=nor}
C {devices/lab_pin.sym} 960 800 0 0 {name=l110 lab=cn}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l111 lab=cb}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l112 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 800 0 0 {name=MN15 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 770 0 1 {name=l113 lab=SUM}
C {devices/lab_pin.sym} 1220 800 0 0 {name=l114 lab=sb}
C {devices/lab_pin.sym} 1260 830 0 1 {name=l115 lab=VGND}
C {devices/lab_pin.sym} 1260 800 0 1 {name=l116 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 800 0 0 {name=MP15 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1520 770 0 1 {name=l117 lab=VPWR}
C {devices/lab_pin.sym} 1480 800 0 0 {name=l118 lab=sb}
C {devices/lab_pin.sym} 1520 830 0 1 {name=l119 lab=SUM}
C {devices/lab_pin.sym} 1520 800 0 1 {name=l120 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MN16 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 970 0 1 {name=l121 lab=COUT}
C {devices/lab_pin.sym} 180 1000 0 0 {name=l122 lab=cb}
C {devices/lab_pin.sym} 220 1030 0 1 {name=l123 lab=VGND}
C {devices/lab_pin.sym} 220 1000 0 1 {name=l124 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 1000 0 0 {name=MP16 L=0.15 W=1.0 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 970 0 1 {name=l125 lab=VPWR}
C {devices/lab_pin.sym} 440 1000 0 0 {name=l126 lab=cb}
C {devices/lab_pin.sym} 480 1030 0 1 {name=l127 lab=COUT}
C {devices/lab_pin.sym} 480 1000 0 1 {name=l128 lab=VPB}
