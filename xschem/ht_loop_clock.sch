v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ht_loop_clock} -400 -300 0 0 0.6 0.6 {}
C {ipin.sym} -400 -150 0 0 {name=p1 lab=stop}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=ready}
C {opin.sym} -400 -70 0 0 {name=p3 lab=clk_comp}
C {iopin.sym} -400 -30 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 10 0 0 {name=p5 lab=vss}
T {settling delay} 0 -110 0 0 0.4 0.4 {}
T {hold_n rises slowly after ready falls and falls at once when ready rises} 0 -80 0 0 0.22 0.22 {layer=4}
T {long L: starved pull-up sets the delay} 0 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=M1 L=3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=ready}
C {lab_pin.sym} 60 -30 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 30 2 0 {name=l3 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {wide: clears the delay at once} 170 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 210 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 0 0 0 {name=l5 sig_type=std_logic lab=ready}
C {lab_pin.sym} 230 -30 2 0 {name=l6 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 230 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 0 2 0 {name=l8 sig_type=std_logic lab=vss}
T {about 40 fF timing load} 340 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 0 0 0 {name=C1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 -30 2 0 {name=l9 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 380 30 2 0 {name=l10 sig_type=std_logic lab=vss}
T {start delay} 0 220 0 0 0.4 0.4 {}
T {start_n rises 1 ns or more after stop falls} 0 250 0 0 0.22 0.22 {layer=4}
T {long L: at least 1 ns at ff} 0 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 330 0 0 {name=M3 L=1.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=stop}
C {lab_pin.sym} 60 300 2 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 360 2 0 {name=l13 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 60 330 2 0 {name=l14 sig_type=std_logic lab=vdd}
T {stops the loop at once} 170 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 210 330 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 330 0 0 {name=l15 sig_type=std_logic lab=stop}
C {lab_pin.sym} 230 300 2 0 {name=l16 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 230 360 2 0 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 330 2 0 {name=l18 sig_type=std_logic lab=vss}
T {about 12 fF timing load} 340 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/cap_mim_m3_1.sym} 380 330 0 0 {name=C2 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 380 300 2 0 {name=l19 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 380 360 2 0 {name=l20 sig_type=std_logic lab=vss}
T {clock gate} 0 550 0 0 0.4 0.4 {}
T {minimum} 0 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 660 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 660 0 0 {name=l21 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 60 630 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 690 2 0 {name=l23 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 60 660 2 0 {name=l24 sig_type=std_logic lab=vdd}
T {minimum} 170 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 210 660 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 660 0 0 {name=l25 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 230 630 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 690 2 0 {name=l27 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 230 660 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {2x for the series stack} 340 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 380 660 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 660 0 0 {name=l29 sig_type=std_logic lab=hold_n}
C {lab_pin.sym} 400 630 2 0 {name=l30 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 400 690 2 0 {name=l31 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 400 660 2 0 {name=l32 sig_type=std_logic lab=vss}
T {2x for the series stack} 510 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 550 660 0 0 {name=M8 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 660 0 0 {name=l33 sig_type=std_logic lab=start_n}
C {lab_pin.sym} 570 630 2 0 {name=l34 sig_type=std_logic lab=gate_mid}
C {lab_pin.sym} 570 690 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 660 2 0 {name=l36 sig_type=std_logic lab=vss}
T {clk_comp driver} 0 880 0 0 0.4 0.4 {}
T {drives the comparator clock, about 30 fF} 0 1035 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 990 0 0 {name=M9 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l37 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 60 960 2 0 {name=l38 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1020 2 0 {name=l39 sig_type=std_logic lab=clk_comp}
C {lab_pin.sym} 60 990 2 0 {name=l40 sig_type=std_logic lab=vdd}
T {fast fall ends the decision} 170 1035 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 210 990 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 990 0 0 {name=l41 sig_type=std_logic lab=clk_b}
C {lab_pin.sym} 230 960 2 0 {name=l42 sig_type=std_logic lab=clk_comp}
C {lab_pin.sym} 230 1020 2 0 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 990 2 0 {name=l44 sig_type=std_logic lab=vss}
