v {xschem version=3.4.7 file_version=1.2}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=0.65
