v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {knurl__sdffr_2: generated device grid; nets named by labels} 0 -200 0 0 0.6 0.6 {}
C {devices/ipin.sym} -300 0 0 0 {name=p1 lab=CLK}
C {devices/ipin.sym} -300 40 0 0 {name=p2 lab=D}
C {devices/ipin.sym} -300 80 0 0 {name=p3 lab=SCD}
C {devices/ipin.sym} -300 120 0 0 {name=p4 lab=SCE}
C {devices/ipin.sym} -300 160 0 0 {name=p5 lab=RESET_B}
C {devices/opin.sym} -300 200 0 0 {name=p6 lab=Q}
C {devices/iopin.sym} -300 240 0 0 {name=p7 lab=VPWR}
C {devices/iopin.sym} -300 280 0 0 {name=p8 lab=VGND}
C {devices/iopin.sym} -300 320 0 0 {name=p9 lab=VPB}
C {devices/iopin.sym} -300 360 0 0 {name=p10 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 0 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l1 lab=VPWR}
C {devices/lab_pin.sym} 180 0 0 0 {name=l2 lab=CLK}
C {devices/lab_pin.sym} 220 30 0 1 {name=l3 lab=clkn}
C {devices/lab_pin.sym} 220 0 0 1 {name=l4 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 460 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 -30 0 1 {name=l5 lab=clkn}
C {devices/lab_pin.sym} 440 0 0 0 {name=l6 lab=CLK}
C {devices/lab_pin.sym} 480 30 0 1 {name=l7 lab=VGND}
C {devices/lab_pin.sym} 480 0 0 1 {name=l8 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MP2 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 1 {name=l9 lab=VPWR}
C {devices/lab_pin.sym} 700 0 0 0 {name=l10 lab=clkn}
C {devices/lab_pin.sym} 740 30 0 1 {name=l11 lab=clkp}
C {devices/lab_pin.sym} 740 0 0 1 {name=l12 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 980 0 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 -30 0 1 {name=l13 lab=clkp}
C {devices/lab_pin.sym} 960 0 0 0 {name=l14 lab=clkn}
C {devices/lab_pin.sym} 1000 30 0 1 {name=l15 lab=VGND}
C {devices/lab_pin.sym} 1000 0 0 1 {name=l16 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 0 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 -30 0 1 {name=l17 lab=VPWR}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l18 lab=SCE}
C {devices/lab_pin.sym} 1260 30 0 1 {name=l19 lab=sceb}
C {devices/lab_pin.sym} 1260 0 0 1 {name=l20 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 -30 0 1 {name=l21 lab=sceb}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l22 lab=SCE}
C {devices/lab_pin.sym} 1520 30 0 1 {name=l23 lab=VGND}
C {devices/lab_pin.sym} 1520 0 0 1 {name=l24 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 0 0 0 {name=MP4 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 -30 0 1 {name=l25 lab=VPWR}
C {devices/lab_pin.sym} 1740 0 0 0 {name=l26 lab=SCE}
C {devices/lab_pin.sym} 1780 30 0 1 {name=l27 lab=smp0}
C {devices/lab_pin.sym} 1780 0 0 1 {name=l28 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2020 0 0 0 {name=MP5 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 -30 0 1 {name=l29 lab=smp0}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l30 lab=D}
C {devices/lab_pin.sym} 2040 30 0 1 {name=l31 lab=mi}
C {devices/lab_pin.sym} 2040 0 0 1 {name=l32 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 200 0 0 {name=MP6 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 170 0 1 {name=l33 lab=VPWR}
C {devices/lab_pin.sym} 180 200 0 0 {name=l34 lab=sceb}
C {devices/lab_pin.sym} 220 230 0 1 {name=l35 lab=smp1}
C {devices/lab_pin.sym} 220 200 0 1 {name=l36 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 200 0 0 {name=MP7 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 170 0 1 {name=l37 lab=smp1}
C {devices/lab_pin.sym} 440 200 0 0 {name=l38 lab=SCD}
C {devices/lab_pin.sym} 480 230 0 1 {name=l39 lab=mi}
C {devices/lab_pin.sym} 480 200 0 1 {name=l40 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 170 0 1 {name=l41 lab=mi}
C {devices/lab_pin.sym} 700 200 0 0 {name=l42 lab=D}
C {devices/lab_pin.sym} 740 230 0 1 {name=l43 lab=smn0}
C {devices/lab_pin.sym} 740 200 0 1 {name=l44 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 980 200 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 170 0 1 {name=l45 lab=smn0}
C {devices/lab_pin.sym} 960 200 0 0 {name=l46 lab=sceb}
C {devices/lab_pin.sym} 1000 230 0 1 {name=l47 lab=VGND}
C {devices/lab_pin.sym} 1000 200 0 1 {name=l48 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 200 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 170 0 1 {name=l49 lab=mi}
C {devices/lab_pin.sym} 1220 200 0 0 {name=l50 lab=SCE}
C {devices/lab_pin.sym} 1260 230 0 1 {name=l51 lab=smn1}
C {devices/lab_pin.sym} 1260 200 0 1 {name=l52 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l53 lab=smn1}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l54 lab=SCD}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l55 lab=VGND}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l56 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1760 200 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 170 0 1 {name=l57 lab=m1}
C {devices/lab_pin.sym} 1740 200 0 0 {name=l58 lab=clkn}
C {devices/lab_pin.sym} 1780 230 0 1 {name=l59 lab=mi}
C {devices/lab_pin.sym} 1780 200 0 1 {name=l60 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2020 200 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 170 0 1 {name=l61 lab=mi}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l62 lab=clkp}
C {devices/lab_pin.sym} 2040 230 0 1 {name=l63 lab=m1}
C {devices/lab_pin.sym} 2040 200 0 1 {name=l64 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 400 0 0 {name=MP9 L=0.15 W=0.64 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 220 370 0 1 {name=l65 lab=VPWR}
C {devices/lab_pin.sym} 180 400 0 0 {name=l66 lab=m1}
C {devices/lab_pin.sym} 220 430 0 1 {name=l67 lab=m2}
C {devices/lab_pin.sym} 220 400 0 1 {name=l68 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 460 400 0 0 {name=MN9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 370 0 1 {name=l69 lab=m2}
C {devices/lab_pin.sym} 440 400 0 0 {name=l70 lab=m1}
C {devices/lab_pin.sym} 480 430 0 1 {name=l71 lab=VGND}
C {devices/lab_pin.sym} 480 400 0 1 {name=l72 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 400 0 0 {name=MP10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 370 0 1 {name=l73 lab=VPWR}
C {devices/lab_pin.sym} 700 400 0 0 {name=l74 lab=m2}
C {devices/lab_pin.sym} 740 430 0 1 {name=l75 lab=mfp}
C {devices/lab_pin.sym} 740 400 0 1 {name=l76 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 400 0 0 {name=MP11 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 370 0 1 {name=l77 lab=VPWR}
C {devices/lab_pin.sym} 960 400 0 0 {name=l78 lab=RESET_B}
C {devices/lab_pin.sym} 1000 430 0 1 {name=l79 lab=mfp}
C {devices/lab_pin.sym} 1000 400 0 1 {name=l80 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1240 400 0 0 {name=MP12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1260 370 0 1 {name=l81 lab=mfp}
C {devices/lab_pin.sym} 1220 400 0 0 {name=l82 lab=clkn}
C {devices/lab_pin.sym} 1260 430 0 1 {name=l83 lab=m1}
C {devices/lab_pin.sym} 1260 400 0 1 {name=l84 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MN10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 370 0 1 {name=l85 lab=m1}
C {devices/lab_pin.sym} 1480 400 0 0 {name=l86 lab=clkp}
C {devices/lab_pin.sym} 1520 430 0 1 {name=l87 lab=mfn1}
C {devices/lab_pin.sym} 1520 400 0 1 {name=l88 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1760 400 0 0 {name=MN11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1780 370 0 1 {name=l89 lab=mfn1}
C {devices/lab_pin.sym} 1740 400 0 0 {name=l90 lab=m2}
C {devices/lab_pin.sym} 1780 430 0 1 {name=l91 lab=mfn2}
C {devices/lab_pin.sym} 1780 400 0 1 {name=l92 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2020 400 0 0 {name=MN12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2040 370 0 1 {name=l93 lab=mfn2}
C {devices/lab_pin.sym} 2000 400 0 0 {name=l94 lab=RESET_B}
C {devices/lab_pin.sym} 2040 430 0 1 {name=l95 lab=VGND}
C {devices/lab_pin.sym} 2040 400 0 1 {name=l96 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 200 600 0 0 {name=MN13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 570 0 1 {name=l97 lab=s1}
C {devices/lab_pin.sym} 180 600 0 0 {name=l98 lab=clkp}
C {devices/lab_pin.sym} 220 630 0 1 {name=l99 lab=m2}
C {devices/lab_pin.sym} 220 600 0 1 {name=l100 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 460 600 0 0 {name=MP13 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 480 570 0 1 {name=l101 lab=m2}
C {devices/lab_pin.sym} 440 600 0 0 {name=l102 lab=clkn}
C {devices/lab_pin.sym} 480 630 0 1 {name=l103 lab=s1}
C {devices/lab_pin.sym} 480 600 0 1 {name=l104 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 600 0 0 {name=MP14 L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 570 0 1 {name=l105 lab=VPWR}
C {devices/lab_pin.sym} 700 600 0 0 {name=l106 lab=s1}
C {devices/lab_pin.sym} 740 630 0 1 {name=l107 lab=s2}
C {devices/lab_pin.sym} 740 600 0 1 {name=l108 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 980 600 0 0 {name=MP15 L=0.15 W=0.75 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1000 570 0 1 {name=l109 lab=VPWR}
C {devices/lab_pin.sym} 960 600 0 0 {name=l110 lab=RESET_B}
C {devices/lab_pin.sym} 1000 630 0 1 {name=l111 lab=s2}
C {devices/lab_pin.sym} 1000 600 0 1 {name=l112 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1240 600 0 0 {name=MN14 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 570 0 1 {name=l113 lab=s2}
C {devices/lab_pin.sym} 1220 600 0 0 {name=l114 lab=s1}
C {devices/lab_pin.sym} 1260 630 0 1 {name=l115 lab=sx}
C {devices/lab_pin.sym} 1260 600 0 1 {name=l116 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=MN15 L=0.15 W=0.64 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1520 570 0 1 {name=l117 lab=sx}
C {devices/lab_pin.sym} 1480 600 0 0 {name=l118 lab=RESET_B}
C {devices/lab_pin.sym} 1520 630 0 1 {name=l119 lab=VGND}
C {devices/lab_pin.sym} 1520 600 0 1 {name=l120 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1760 600 0 0 {name=MP16 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 1780 570 0 1 {name=l121 lab=VPWR}
C {devices/lab_pin.sym} 1740 600 0 0 {name=l122 lab=s2}
C {devices/lab_pin.sym} 1780 630 0 1 {name=l123 lab=sfp}
C {devices/lab_pin.sym} 1780 600 0 1 {name=l124 lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2020 600 0 0 {name=MP17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 2040 570 0 1 {name=l125 lab=sfp}
C {devices/lab_pin.sym} 2000 600 0 0 {name=l126 lab=clkp}
C {devices/lab_pin.sym} 2040 630 0 1 {name=l127 lab=s1}
C {devices/lab_pin.sym} 2040 600 0 1 {name=l128 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 200 800 0 0 {name=MN16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 770 0 1 {name=l129 lab=s1}
C {devices/lab_pin.sym} 180 800 0 0 {name=l130 lab=clkn}
C {devices/lab_pin.sym} 220 830 0 1 {name=l131 lab=sfn}
C {devices/lab_pin.sym} 220 800 0 1 {name=l132 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 460 800 0 0 {name=MN17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 480 770 0 1 {name=l133 lab=sfn}
C {devices/lab_pin.sym} 440 800 0 0 {name=l134 lab=s2}
C {devices/lab_pin.sym} 480 830 0 1 {name=l135 lab=VGND}
C {devices/lab_pin.sym} 480 800 0 1 {name=l136 lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 800 0 0 {name=MP18 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X}
C {devices/lab_pin.sym} 740 770 0 1 {name=l137 lab=VPWR}
C {devices/lab_pin.sym} 700 800 0 0 {name=l138 lab=s2}
C {devices/lab_pin.sym} 740 830 0 1 {name=l139 lab=Q}
C {devices/lab_pin.sym} 740 800 0 1 {name=l140 lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 980 800 0 0 {name=MN18 L=0.15 W=1.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1000 770 0 1 {name=l141 lab=Q}
C {devices/lab_pin.sym} 960 800 0 0 {name=l142 lab=s2}
C {devices/lab_pin.sym} 1000 830 0 1 {name=l143 lab=VGND}
C {devices/lab_pin.sym} 1000 800 0 1 {name=l144 lab=VNB}
