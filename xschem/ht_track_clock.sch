v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ht_track_clock} -400 -300 0 0 0.6 0.6 {}
C {ipin.sym} -400 -150 0 0 {name=p1 lab=clk}
C {ipin.sym} -400 -110 0 0 {name=p2 lab=rst_n}
C {ipin.sym} -400 -70 0 0 {name=p3 lab=clk_comp}
C {ipin.sym} -400 -30 0 0 {name=p4 lab=ready}
C {ipin.sym} -400 10 0 0 {name=p5 lab=done}
C {opin.sym} -400 50 0 0 {name=p6 lab=track}
C {opin.sym} -400 90 0 0 {name=p7 lab=stop}
C {iopin.sym} -400 130 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 170 0 0 {name=p9 lab=vss}
T {clk edge pulses} 0 -110 0 0 0.4 0.4 {}
T {clk_db is clk inverted and delayed, so fall pulses at the falling edge and rise_n at the rising edge while idle} 0 -80 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=M1p L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 0 0 0 {name=l1 sig_type=std_logic lab=clk}
C {lab_pin.sym} 60 -30 2 0 {name=l2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 30 2 0 {name=l3 sig_type=std_logic lab=clk_d1}
C {lab_pin.sym} 60 0 2 0 {name=l4 sig_type=std_logic lab=vdd}
T {L=0.5 sets the pulse width} 170 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 210 0 0 0 {name=M1n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 0 0 0 {name=l5 sig_type=std_logic lab=clk}
C {lab_pin.sym} 230 -30 2 0 {name=l6 sig_type=std_logic lab=clk_d1}
C {lab_pin.sym} 230 30 2 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 0 2 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 380 0 0 0 {name=M2p L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 0 0 0 {name=l9 sig_type=std_logic lab=clk_d1}
C {lab_pin.sym} 400 -30 2 0 {name=l10 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 30 2 0 {name=l11 sig_type=std_logic lab=clk_d2}
C {lab_pin.sym} 400 0 2 0 {name=l12 sig_type=std_logic lab=vdd}
T {L=0.5 sets the pulse width} 510 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 550 0 0 0 {name=M2n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 0 0 0 {name=l13 sig_type=std_logic lab=clk_d1}
C {lab_pin.sym} 570 -30 2 0 {name=l14 sig_type=std_logic lab=clk_d2}
C {lab_pin.sym} 570 30 2 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 0 2 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=M3p L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 0 0 0 {name=l17 sig_type=std_logic lab=clk_d2}
C {lab_pin.sym} 740 -30 2 0 {name=l18 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 30 2 0 {name=l19 sig_type=std_logic lab=clk_db}
C {lab_pin.sym} 740 0 2 0 {name=l20 sig_type=std_logic lab=vdd}
T {L=0.5 sets the pulse width} 850 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 890 0 0 0 {name=M3n L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 0 0 0 {name=l21 sig_type=std_logic lab=clk_d2}
C {lab_pin.sym} 910 -30 2 0 {name=l22 sig_type=std_logic lab=clk_db}
C {lab_pin.sym} 910 30 2 0 {name=l23 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 0 2 0 {name=l24 sig_type=std_logic lab=vss}
T {series pair, 2x} 1020 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1060 0 0 0 {name=M4a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 0 0 0 {name=l25 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1080 -30 2 0 {name=l26 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 30 2 0 {name=l27 sig_type=std_logic lab=fall_mid}
C {lab_pin.sym} 1080 0 2 0 {name=l28 sig_type=std_logic lab=vdd}
T {series pair, 2x} 1190 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1230 0 0 0 {name=M4b L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 0 0 0 {name=l29 sig_type=std_logic lab=clk_db}
C {lab_pin.sym} 1250 -30 2 0 {name=l30 sig_type=std_logic lab=fall_mid}
C {lab_pin.sym} 1250 30 2 0 {name=l31 sig_type=std_logic lab=fall}
C {lab_pin.sym} 1250 0 2 0 {name=l32 sig_type=std_logic lab=vdd}
T {minimum} 1360 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=M4c L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 0 0 0 {name=l33 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1420 -30 2 0 {name=l34 sig_type=std_logic lab=fall}
C {lab_pin.sym} 1420 30 2 0 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 2 0 {name=l36 sig_type=std_logic lab=vss}
T {minimum} 1530 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1570 0 0 0 {name=M4d L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1550 0 0 0 {name=l37 sig_type=std_logic lab=clk_db}
C {lab_pin.sym} 1590 -30 2 0 {name=l38 sig_type=std_logic lab=fall}
C {lab_pin.sym} 1590 30 2 0 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1590 0 2 0 {name=l40 sig_type=std_logic lab=vss}
T {minimum} 1700 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1740 0 0 0 {name=M5a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 0 0 0 {name=l41 sig_type=std_logic lab=clk}
C {lab_pin.sym} 1760 -30 2 0 {name=l42 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 30 2 0 {name=l43 sig_type=std_logic lab=rise_n}
C {lab_pin.sym} 1760 0 2 0 {name=l44 sig_type=std_logic lab=vdd}
T {minimum} 1870 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1910 0 0 0 {name=M5b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1890 0 0 0 {name=l45 sig_type=std_logic lab=clk_db}
C {lab_pin.sym} 1930 -30 2 0 {name=l46 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 30 2 0 {name=l47 sig_type=std_logic lab=rise_n}
C {lab_pin.sym} 1930 0 2 0 {name=l48 sig_type=std_logic lab=vdd}
T {minimum} 2040 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2080 0 0 0 {name=M5c L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 0 0 0 {name=l49 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2100 -30 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 30 2 0 {name=l51 sig_type=std_logic lab=rise_n}
C {lab_pin.sym} 2100 0 2 0 {name=l52 sig_type=std_logic lab=vdd}
T {series three, 2x} 2210 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2250 0 0 0 {name=M5d L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 0 0 0 {name=l53 sig_type=std_logic lab=clk}
C {lab_pin.sym} 2270 -30 2 0 {name=l54 sig_type=std_logic lab=rise_n}
C {lab_pin.sym} 2270 30 2 0 {name=l55 sig_type=std_logic lab=rise_m1}
C {lab_pin.sym} 2270 0 2 0 {name=l56 sig_type=std_logic lab=vss}
T {series three, 2x} 2380 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2420 0 0 0 {name=M5e L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 0 0 0 {name=l57 sig_type=std_logic lab=clk_db}
C {lab_pin.sym} 2440 -30 2 0 {name=l58 sig_type=std_logic lab=rise_m1}
C {lab_pin.sym} 2440 30 2 0 {name=l59 sig_type=std_logic lab=rise_m2}
C {lab_pin.sym} 2440 0 2 0 {name=l60 sig_type=std_logic lab=vss}
T {series three, 2x} 2550 45 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2590 0 0 0 {name=M5f L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 0 0 0 {name=l61 sig_type=std_logic lab=idle}
C {lab_pin.sym} 2610 -30 2 0 {name=l62 sig_type=std_logic lab=rise_m2}
C {lab_pin.sym} 2610 30 2 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2610 0 2 0 {name=l64 sig_type=std_logic lab=vss}
T {set} 0 220 0 0 0.4 0.4 {}
T {set = ready and armed, or the first clk rising edge after reset} 0 250 0 0 0.22 0.22 {layer=4}
T {minimum} 0 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 330 0 0 {name=M6a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 0 {name=l65 sig_type=std_logic lab=ready}
C {lab_pin.sym} 60 300 2 0 {name=l66 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 360 2 0 {name=l67 sig_type=std_logic lab=armed_set_n}
C {lab_pin.sym} 60 330 2 0 {name=l68 sig_type=std_logic lab=vdd}
T {minimum} 170 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 210 330 0 0 {name=M6b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 330 0 0 {name=l69 sig_type=std_logic lab=armed}
C {lab_pin.sym} 230 300 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 230 360 2 0 {name=l71 sig_type=std_logic lab=armed_set_n}
C {lab_pin.sym} 230 330 2 0 {name=l72 sig_type=std_logic lab=vdd}
T {series pair, 2x} 340 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 380 330 0 0 {name=M6c L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 330 0 0 {name=l73 sig_type=std_logic lab=ready}
C {lab_pin.sym} 400 300 2 0 {name=l74 sig_type=std_logic lab=armed_set_n}
C {lab_pin.sym} 400 360 2 0 {name=l75 sig_type=std_logic lab=set_mid}
C {lab_pin.sym} 400 330 2 0 {name=l76 sig_type=std_logic lab=vss}
T {series pair, 2x} 510 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 550 330 0 0 {name=M6d L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 330 0 0 {name=l77 sig_type=std_logic lab=armed}
C {lab_pin.sym} 570 300 2 0 {name=l78 sig_type=std_logic lab=set_mid}
C {lab_pin.sym} 570 360 2 0 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 330 2 0 {name=l80 sig_type=std_logic lab=vss}
T {minimum} 680 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 720 330 0 0 {name=M7a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 330 0 0 {name=l81 sig_type=std_logic lab=armed_set_n}
C {lab_pin.sym} 740 300 2 0 {name=l82 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 360 2 0 {name=l83 sig_type=std_logic lab=set}
C {lab_pin.sym} 740 330 2 0 {name=l84 sig_type=std_logic lab=vdd}
T {minimum} 850 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 890 330 0 0 {name=M7b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 330 0 0 {name=l85 sig_type=std_logic lab=rise_n}
C {lab_pin.sym} 910 300 2 0 {name=l86 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 910 360 2 0 {name=l87 sig_type=std_logic lab=set}
C {lab_pin.sym} 910 330 2 0 {name=l88 sig_type=std_logic lab=vdd}
T {series pair, 2x} 1020 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1060 330 0 0 {name=M7c L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 330 0 0 {name=l89 sig_type=std_logic lab=armed_set_n}
C {lab_pin.sym} 1080 300 2 0 {name=l90 sig_type=std_logic lab=set}
C {lab_pin.sym} 1080 360 2 0 {name=l91 sig_type=std_logic lab=set_mid2}
C {lab_pin.sym} 1080 330 2 0 {name=l92 sig_type=std_logic lab=vss}
T {series pair, 2x} 1190 375 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1230 330 0 0 {name=M7d L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 330 0 0 {name=l93 sig_type=std_logic lab=rise_n}
C {lab_pin.sym} 1250 300 2 0 {name=l94 sig_type=std_logic lab=set_mid2}
C {lab_pin.sym} 1250 360 2 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 330 2 0 {name=l96 sig_type=std_logic lab=vss}
T {track latch} 0 550 0 0 0.4 0.4 {}
T {q = NOR(fall, rst_b, q_n) and q_n = NOR(set, q): a reset input wins a tie} 0 580 0 0 0.22 0.22 {layer=4}
T {series three, 3.5x} 0 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 660 0 0 {name=M8a L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 660 0 0 {name=l97 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 60 630 2 0 {name=l98 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 690 2 0 {name=l99 sig_type=std_logic lab=q_m1}
C {lab_pin.sym} 60 660 2 0 {name=l100 sig_type=std_logic lab=vdd}
T {series three, 3.5x} 170 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 210 660 0 0 {name=M8b L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 660 0 0 {name=l101 sig_type=std_logic lab=fall}
C {lab_pin.sym} 230 630 2 0 {name=l102 sig_type=std_logic lab=q_m1}
C {lab_pin.sym} 230 690 2 0 {name=l103 sig_type=std_logic lab=q_m2}
C {lab_pin.sym} 230 660 2 0 {name=l104 sig_type=std_logic lab=vdd}
T {series three, 3.5x} 340 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 380 660 0 0 {name=M8c L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 660 0 0 {name=l105 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 400 630 2 0 {name=l106 sig_type=std_logic lab=q_m2}
C {lab_pin.sym} 400 690 2 0 {name=l107 sig_type=std_logic lab=q}
C {lab_pin.sym} 400 660 2 0 {name=l108 sig_type=std_logic lab=vdd}
T {clk fall path, 2x} 510 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 550 660 0 0 {name=M8d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 660 0 0 {name=l109 sig_type=std_logic lab=fall}
C {lab_pin.sym} 570 630 2 0 {name=l110 sig_type=std_logic lab=q}
C {lab_pin.sym} 570 690 2 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 660 2 0 {name=l112 sig_type=std_logic lab=vss}
T {minimum} 680 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 720 660 0 0 {name=M8e L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 660 0 0 {name=l113 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 740 630 2 0 {name=l114 sig_type=std_logic lab=q}
C {lab_pin.sym} 740 690 2 0 {name=l115 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 660 2 0 {name=l116 sig_type=std_logic lab=vss}
T {minimum} 850 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 890 660 0 0 {name=M8f L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 660 0 0 {name=l117 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 910 630 2 0 {name=l118 sig_type=std_logic lab=q}
C {lab_pin.sym} 910 690 2 0 {name=l119 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 660 2 0 {name=l120 sig_type=std_logic lab=vss}
T {series pair, 2x} 1020 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1060 660 0 0 {name=M9a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 660 0 0 {name=l121 sig_type=std_logic lab=q}
C {lab_pin.sym} 1080 630 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 690 2 0 {name=l123 sig_type=std_logic lab=q_n_m}
C {lab_pin.sym} 1080 660 2 0 {name=l124 sig_type=std_logic lab=vdd}
T {series pair, 2x} 1190 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1230 660 0 0 {name=M9b L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 660 0 0 {name=l125 sig_type=std_logic lab=set}
C {lab_pin.sym} 1250 630 2 0 {name=l126 sig_type=std_logic lab=q_n_m}
C {lab_pin.sym} 1250 690 2 0 {name=l127 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1250 660 2 0 {name=l128 sig_type=std_logic lab=vdd}
T {minimum} 1360 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1400 660 0 0 {name=M9c L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 660 0 0 {name=l129 sig_type=std_logic lab=set}
C {lab_pin.sym} 1420 630 2 0 {name=l130 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1420 690 2 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 660 2 0 {name=l132 sig_type=std_logic lab=vss}
T {minimum} 1530 705 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1570 660 0 0 {name=M9d L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1550 660 0 0 {name=l133 sig_type=std_logic lab=q}
C {lab_pin.sym} 1590 630 2 0 {name=l134 sig_type=std_logic lab=q_n}
C {lab_pin.sym} 1590 690 2 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1590 660 2 0 {name=l136 sig_type=std_logic lab=vss}
T {track driver} 0 880 0 0 0.4 0.4 {}
T {track drives two sampling switches (about 50 fF each), wiring and the logic resets} 0 910 0 0 0.22 0.22 {layer=4}
T {taper x3} 0 1035 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 990 0 0 {name=M10p L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 990 0 0 {name=l137 sig_type=std_logic lab=q}
C {lab_pin.sym} 60 960 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1020 2 0 {name=l139 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 60 990 2 0 {name=l140 sig_type=std_logic lab=vdd}
T {taper x3} 170 1035 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 210 990 0 0 {name=M10n L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 990 0 0 {name=l141 sig_type=std_logic lab=q}
C {lab_pin.sym} 230 960 2 0 {name=l142 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 230 1020 2 0 {name=l143 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 990 2 0 {name=l144 sig_type=std_logic lab=vss}
T {about 150 fF load} 340 1035 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 380 990 0 0 {name=M11p L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 990 0 0 {name=l145 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 400 960 2 0 {name=l146 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1020 2 0 {name=l147 sig_type=std_logic lab=track}
C {lab_pin.sym} 400 990 2 0 {name=l148 sig_type=std_logic lab=vdd}
T {about 150 fF load} 510 1035 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 550 990 0 0 {name=M11n L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 990 0 0 {name=l149 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 570 960 2 0 {name=l150 sig_type=std_logic lab=track}
C {lab_pin.sym} 570 1020 2 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 570 990 2 0 {name=l152 sig_type=std_logic lab=vss}
T {start flag and stop} 0 1210 0 0 0.4 0.4 {}
T {started is set by the first track phase and cleared by reset. stop = track or not started} 0 1240 0 0 0.22 0.22 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 1320 0 0 {name=M12p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1320 0 0 {name=l153 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 60 1290 2 0 {name=l154 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1350 2 0 {name=l155 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 60 1320 2 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 210 1320 0 0 {name=M12n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 1320 0 0 {name=l157 sig_type=std_logic lab=rst_n}
C {lab_pin.sym} 230 1290 2 0 {name=l158 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 230 1350 2 0 {name=l159 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 1320 2 0 {name=l160 sig_type=std_logic lab=vss}
T {series pair, 2x} 340 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 380 1320 0 0 {name=M13a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1320 0 0 {name=l161 sig_type=std_logic lab=idle}
C {lab_pin.sym} 400 1290 2 0 {name=l162 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 400 1350 2 0 {name=l163 sig_type=std_logic lab=started_m}
C {lab_pin.sym} 400 1320 2 0 {name=l164 sig_type=std_logic lab=vdd}
T {series pair, 2x} 510 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 550 1320 0 0 {name=M13b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 1320 0 0 {name=l165 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 570 1290 2 0 {name=l166 sig_type=std_logic lab=started_m}
C {lab_pin.sym} 570 1350 2 0 {name=l167 sig_type=std_logic lab=started}
C {lab_pin.sym} 570 1320 2 0 {name=l168 sig_type=std_logic lab=vdd}
T {minimum} 680 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 720 1320 0 0 {name=M13c L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1320 0 0 {name=l169 sig_type=std_logic lab=idle}
C {lab_pin.sym} 740 1290 2 0 {name=l170 sig_type=std_logic lab=started}
C {lab_pin.sym} 740 1350 2 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 740 1320 2 0 {name=l172 sig_type=std_logic lab=vss}
T {minimum} 850 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 890 1320 0 0 {name=M13d L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1320 0 0 {name=l173 sig_type=std_logic lab=rst_b}
C {lab_pin.sym} 910 1290 2 0 {name=l174 sig_type=std_logic lab=started}
C {lab_pin.sym} 910 1350 2 0 {name=l175 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 1320 2 0 {name=l176 sig_type=std_logic lab=vss}
T {series pair, 2x} 1020 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1320 0 0 {name=M14a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1320 0 0 {name=l177 sig_type=std_logic lab=track}
C {lab_pin.sym} 1080 1290 2 0 {name=l178 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1350 2 0 {name=l179 sig_type=std_logic lab=idle_m}
C {lab_pin.sym} 1080 1320 2 0 {name=l180 sig_type=std_logic lab=vdd}
T {series pair, 2x} 1190 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1230 1320 0 0 {name=M14b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 1320 0 0 {name=l181 sig_type=std_logic lab=started}
C {lab_pin.sym} 1250 1290 2 0 {name=l182 sig_type=std_logic lab=idle_m}
C {lab_pin.sym} 1250 1350 2 0 {name=l183 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1250 1320 2 0 {name=l184 sig_type=std_logic lab=vdd}
T {minimum} 1360 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1320 0 0 {name=M14c L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1320 0 0 {name=l185 sig_type=std_logic lab=track}
C {lab_pin.sym} 1420 1290 2 0 {name=l186 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1420 1350 2 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 1320 2 0 {name=l188 sig_type=std_logic lab=vss}
T {minimum} 1530 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1570 1320 0 0 {name=M14d L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1550 1320 0 0 {name=l189 sig_type=std_logic lab=started}
C {lab_pin.sym} 1590 1290 2 0 {name=l190 sig_type=std_logic lab=idle}
C {lab_pin.sym} 1590 1350 2 0 {name=l191 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1590 1320 2 0 {name=l192 sig_type=std_logic lab=vss}
T {minimum} 1700 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1740 1320 0 0 {name=M15a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1320 0 0 {name=l193 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 1760 1290 2 0 {name=l194 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1760 1350 2 0 {name=l195 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1760 1320 2 0 {name=l196 sig_type=std_logic lab=vdd}
T {minimum} 1870 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1910 1320 0 0 {name=M15b L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1890 1320 0 0 {name=l197 sig_type=std_logic lab=started}
C {lab_pin.sym} 1930 1290 2 0 {name=l198 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1930 1350 2 0 {name=l199 sig_type=std_logic lab=stop}
C {lab_pin.sym} 1930 1320 2 0 {name=l200 sig_type=std_logic lab=vdd}
T {series pair, 2x} 2040 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2080 1320 0 0 {name=M15c L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1320 0 0 {name=l201 sig_type=std_logic lab=track_n}
C {lab_pin.sym} 2100 1290 2 0 {name=l202 sig_type=std_logic lab=stop}
C {lab_pin.sym} 2100 1350 2 0 {name=l203 sig_type=std_logic lab=stop_m}
C {lab_pin.sym} 2100 1320 2 0 {name=l204 sig_type=std_logic lab=vss}
T {series pair, 2x} 2210 1365 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1320 0 0 {name=M15d L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 1320 0 0 {name=l205 sig_type=std_logic lab=started}
C {lab_pin.sym} 2270 1290 2 0 {name=l206 sig_type=std_logic lab=stop_m}
C {lab_pin.sym} 2270 1350 2 0 {name=l207 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 1320 2 0 {name=l208 sig_type=std_logic lab=vss}
T {armed register} 0 1540 0 0 0.4 0.4 {}
T {armed = done at the last clk_comp rising edge (master-slave, transmission gates)} 0 1570 0 0 0.22 0.22 {layer=4}
T {balanced edges} 0 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 40 1650 0 0 {name=M16p L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 0 {name=l209 sig_type=std_logic lab=clk_comp}
C {lab_pin.sym} 60 1620 2 0 {name=l210 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 60 1680 2 0 {name=l211 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 60 1650 2 0 {name=l212 sig_type=std_logic lab=vdd}
T {minimum} 170 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 210 1650 0 0 {name=M16n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 190 1650 0 0 {name=l213 sig_type=std_logic lab=clk_comp}
C {lab_pin.sym} 230 1620 2 0 {name=l214 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 230 1680 2 0 {name=l215 sig_type=std_logic lab=vss}
C {lab_pin.sym} 230 1650 2 0 {name=l216 sig_type=std_logic lab=vss}
T {minimum} 340 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 380 1650 0 0 {name=M17n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 360 1650 0 0 {name=l217 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 400 1620 2 0 {name=l218 sig_type=std_logic lab=done}
C {lab_pin.sym} 400 1680 2 0 {name=l219 sig_type=std_logic lab=master}
C {lab_pin.sym} 400 1650 2 0 {name=l220 sig_type=std_logic lab=vss}
T {minimum} 510 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 550 1650 0 0 {name=M17p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 1650 0 0 {name=l221 sig_type=std_logic lab=clk_comp}
C {lab_pin.sym} 570 1620 2 0 {name=l222 sig_type=std_logic lab=master}
C {lab_pin.sym} 570 1680 2 0 {name=l223 sig_type=std_logic lab=done}
C {lab_pin.sym} 570 1650 2 0 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 720 1650 0 0 {name=M18p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1650 0 0 {name=l225 sig_type=std_logic lab=master}
C {lab_pin.sym} 740 1620 2 0 {name=l226 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 740 1680 2 0 {name=l227 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 740 1650 2 0 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 890 1650 0 0 {name=M18n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 870 1650 0 0 {name=l229 sig_type=std_logic lab=master}
C {lab_pin.sym} 910 1620 2 0 {name=l230 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 910 1680 2 0 {name=l231 sig_type=std_logic lab=vss}
C {lab_pin.sym} 910 1650 2 0 {name=l232 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 1650 0 0 {name=M19p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1040 1650 0 0 {name=l233 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1080 1620 2 0 {name=l234 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1080 1680 2 0 {name=l235 sig_type=std_logic lab=master_fb}
C {lab_pin.sym} 1080 1650 2 0 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1230 1650 0 0 {name=M19n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1210 1650 0 0 {name=l237 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1250 1620 2 0 {name=l238 sig_type=std_logic lab=master_fb}
C {lab_pin.sym} 1250 1680 2 0 {name=l239 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1250 1650 2 0 {name=l240 sig_type=std_logic lab=vss}
T {minimum} 1360 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1650 0 0 {name=M20n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1380 1650 0 0 {name=l241 sig_type=std_logic lab=clk_comp}
C {lab_pin.sym} 1420 1620 2 0 {name=l242 sig_type=std_logic lab=master_fb}
C {lab_pin.sym} 1420 1680 2 0 {name=l243 sig_type=std_logic lab=master}
C {lab_pin.sym} 1420 1650 2 0 {name=l244 sig_type=std_logic lab=vss}
T {minimum} 1530 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1570 1650 0 0 {name=M20p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1550 1650 0 0 {name=l245 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1590 1620 2 0 {name=l246 sig_type=std_logic lab=master}
C {lab_pin.sym} 1590 1680 2 0 {name=l247 sig_type=std_logic lab=master_fb}
C {lab_pin.sym} 1590 1650 2 0 {name=l248 sig_type=std_logic lab=vdd}
T {minimum} 1700 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 1740 1650 0 0 {name=M21n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1650 0 0 {name=l249 sig_type=std_logic lab=clk_comp}
C {lab_pin.sym} 1760 1620 2 0 {name=l250 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1760 1680 2 0 {name=l251 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1760 1650 2 0 {name=l252 sig_type=std_logic lab=vss}
T {minimum} 1870 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1910 1650 0 0 {name=M21p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1890 1650 0 0 {name=l253 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 1930 1620 2 0 {name=l254 sig_type=std_logic lab=slave}
C {lab_pin.sym} 1930 1680 2 0 {name=l255 sig_type=std_logic lab=master_n}
C {lab_pin.sym} 1930 1650 2 0 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2080 1650 0 0 {name=M22p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2060 1650 0 0 {name=l257 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2100 1620 2 0 {name=l258 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2100 1680 2 0 {name=l259 sig_type=std_logic lab=armed}
C {lab_pin.sym} 2100 1650 2 0 {name=l260 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1650 0 0 {name=M22n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2230 1650 0 0 {name=l261 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2270 1620 2 0 {name=l262 sig_type=std_logic lab=armed}
C {lab_pin.sym} 2270 1680 2 0 {name=l263 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2270 1650 2 0 {name=l264 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2420 1650 0 0 {name=M23p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2400 1650 0 0 {name=l265 sig_type=std_logic lab=armed}
C {lab_pin.sym} 2440 1620 2 0 {name=l266 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 2440 1680 2 0 {name=l267 sig_type=std_logic lab=slave_fb}
C {lab_pin.sym} 2440 1650 2 0 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2590 1650 0 0 {name=M23n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2570 1650 0 0 {name=l269 sig_type=std_logic lab=armed}
C {lab_pin.sym} 2610 1620 2 0 {name=l270 sig_type=std_logic lab=slave_fb}
C {lab_pin.sym} 2610 1680 2 0 {name=l271 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2610 1650 2 0 {name=l272 sig_type=std_logic lab=vss}
T {minimum} 2720 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 2760 1650 0 0 {name=M24n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1650 0 0 {name=l273 sig_type=std_logic lab=ck_n}
C {lab_pin.sym} 2780 1620 2 0 {name=l274 sig_type=std_logic lab=slave_fb}
C {lab_pin.sym} 2780 1680 2 0 {name=l275 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2780 1650 2 0 {name=l276 sig_type=std_logic lab=vss}
T {minimum} 2890 1695 0 0 0.18 0.18 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 2930 1650 0 0 {name=M24p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2910 1650 0 0 {name=l277 sig_type=std_logic lab=clk_comp}
C {lab_pin.sym} 2950 1620 2 0 {name=l278 sig_type=std_logic lab=slave}
C {lab_pin.sym} 2950 1680 2 0 {name=l279 sig_type=std_logic lab=slave_fb}
C {lab_pin.sym} 2950 1650 2 0 {name=l280 sig_type=std_logic lab=vdd}
