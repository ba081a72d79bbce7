v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ht_comparator} -1300 -720 0 0 0.8 0.8 {}
T {Integrating PMOS preamplifier with a clocked tail, cross-coupled latch, trim capacitors on dip and din} -1300 -660 0 0 0.3 0.3 {}
C {ipin.sym} -1280 -560 0 0 {name=p1 lab=inp}
C {ipin.sym} -1280 -520 0 0 {name=p2 lab=inn}
C {ipin.sym} -1280 -480 0 0 {name=p3 lab=clk_comp}
C {ipin.sym} -1280 -440 0 0 {name=p4 lab=trim4}
C {ipin.sym} -1280 -400 0 0 {name=p5 lab=trim3}
C {ipin.sym} -1280 -360 0 0 {name=p6 lab=trim2}
C {ipin.sym} -1280 -320 0 0 {name=p7 lab=trim1}
C {ipin.sym} -1280 -280 0 0 {name=p8 lab=trim0}
C {opin.sym} -1200 -560 0 0 {name=p9 lab=outp}
C {opin.sym} -1200 -520 0 0 {name=p10 lab=outn}
C {opin.sym} -1200 -480 0 0 {name=p11 lab=ready}
C {iopin.sym} -1200 -440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -1200 -400 0 0 {name=p13 lab=vss}
T {clock} -940 -580 0 0 0.4 0.4 {}
T {clkb low runs the preamplifier until the latch decides} -940 -550 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} -800 -460 0 0 {name=MCKP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 -380 0 0 {name=MCKN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} -640 -460 0 0 {name=MCKQ L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -800 -290 0 0 {name=MCKM L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {rdyb low stops the tail and clears dip and din once outp or outn rises} -700 -520 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} -660 -460 0 0 {name=l209 lab=rdyb}
C {lab_pin.sym} -620 -490 2 0 {name=l210 lab=vdd}
C {lab_pin.sym} -620 -460 2 0 {name=l211 lab=vdd}
C {lab_pin.sym} -620 -430 2 0 {name=l212 lab=clkb}
C {lab_pin.sym} -820 -290 0 0 {name=l213 lab=rdyb}
C {lab_pin.sym} -780 -320 2 0 {name=l214 lab=ck1}
C {lab_pin.sym} -780 -290 2 0 {name=l215 lab=vss}
C {lab_pin.sym} -780 -260 2 0 {name=l216 lab=vss}
T {series with MCKN} -750 -250 0 0 0.18 0.18 {layer=4}
T {drives MTAIL and the resets} -750 -500 0 0 0.18 0.18 {layer=4}
T {fast tail turn-on} -750 -360 0 0 0.18 0.18 {layer=4}
N -780 -430 -780 -420 {lab=clkb}
N -780 -420 -780 -410 {lab=clkb}
N -780 -420 -700 -420 {lab=clkb}
N -820 -460 -840 -460 {lab=clk_comp}
N -840 -460 -840 -420 {lab=clk_comp}
N -840 -420 -840 -380 {lab=clk_comp}
N -840 -380 -820 -380 {lab=clk_comp}
N -900 -420 -840 -420 {lab=clk_comp}
C {lab_pin.sym} -900 -420 0 0 {name=l1 lab=clk_comp}
C {lab_pin.sym} -700 -420 2 0 {name=l2 lab=clkb}
C {lab_pin.sym} -780 -490 2 0 {name=l3 lab=vdd}
C {lab_pin.sym} -780 -460 2 0 {name=l4 lab=vdd}
C {lab_pin.sym} -780 -350 2 0 {name=l5 lab=ck1}
C {lab_pin.sym} -780 -380 2 0 {name=l6 lab=vss}
T {preamplifier} -300 -440 0 0 0.4 0.4 {}
T {dip and din integrate up from 0 V while clk_comp is high} -300 -410 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 0 -330 0 0 {name=MTAIL L=1 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {saturated, 21 uA at tt_1v80_27: with the wide pair it sets a low overdrive, which steadies the trim step} 40 -380 0 0 0.18 0.18 {layer=4}
N 20 -300 20 -270 {lab=tail}
N -80 -270 20 -270 {lab=tail}
N 20 -270 120 -270 {lab=tail}
N -80 -270 -80 -250 {lab=tail}
N 120 -270 120 -250 {lab=tail}
N -20 -330 -60 -330 {lab=clkb}
C {lab_pin.sym} -60 -330 0 0 {name=l7 lab=clkb}
C {lab_pin.sym} 120 -270 2 0 {name=l168 lab=tail}
C {lab_pin.sym} 20 -360 2 0 {name=l8 lab=vdd}
C {lab_pin.sym} 20 -330 2 0 {name=l9 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -100 -220 0 0 {name=MINP L=0.9 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 140 -220 0 1 {name=MINN L=0.9 W=16 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
T {low Vt for the 0.6 V common mode; the n-well on vdd leaves the channel depleted in reset, so WL 14.4 um2
(2.9 mV per device) adds little input capacitance; W 16 um keeps the gate overlap of the 8 um2 pair} -420 -300 0 0 0.18 0.18 {layer=4}
N -120 -220 -180 -220 {lab=inp}
N 160 -220 220 -220 {lab=inn}
C {lab_pin.sym} -180 -220 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 220 -220 2 0 {name=l11 lab=inn}
C {lab_pin.sym} -80 -220 2 0 {name=l12 lab=vdd}
C {lab_pin.sym} 120 -220 0 0 {name=l13 lab=vdd}
N -80 -190 -80 -120 {lab=dip}
N -80 -120 -80 -70 {lab=dip}
N 120 -190 120 -120 {lab=din}
N 120 -120 120 -70 {lab=din}
C {sky130_fd_pr/pfet_01v8_hvt.sym} -240 -120 0 1 {name=MCDP L=1.2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 280 -120 0 0 {name=MCDN L=1.2 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_hvt spiceprefix=X}
T {integration capacitor, channel at vdd; high Vt lets it leave inversion near the top
of the window at ss_1v71_m40 only, which raises the trim step there} -420 -60 0 0 0.18 0.18 {layer=4}
N -220 -120 -80 -120 {lab=dip}
N 120 -120 260 -120 {lab=din}
C {lab_pin.sym} -260 -150 0 0 {name=l14 lab=vdd}
C {lab_pin.sym} -260 -120 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} -260 -90 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 300 -150 2 0 {name=l17 lab=vdd}
C {lab_pin.sym} 300 -120 2 0 {name=l18 lab=vdd}
C {lab_pin.sym} 300 -90 2 0 {name=l19 lab=vdd}
C {lab_pin.sym} -80 -120 2 0 {name=l20 lab=dip}
C {lab_pin.sym} 120 -120 0 0 {name=l21 lab=din}
C {sky130_fd_pr/nfet_01v8.sym} -100 -40 0 0 {name=MRSP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 140 -40 0 1 {name=MRSN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {clear dip and din within 2 ns of reset} -40 20 0 0 0.18 0.18 {layer=4}
N -120 -40 -160 -40 {lab=clkb}
N 160 -40 200 -40 {lab=clkb}
C {lab_pin.sym} -160 -40 0 0 {name=l22 lab=clkb}
C {lab_pin.sym} 200 -40 2 0 {name=l23 lab=clkb}
C {lab_pin.sym} -80 -10 2 0 {name=l24 lab=vss}
C {lab_pin.sym} -80 -40 2 0 {name=l25 lab=vss}
C {lab_pin.sym} 120 -10 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 120 -40 0 0 {name=l27 lab=vss}
T {latch} 520 -480 0 0 0.4 0.4 {}
T {xp and xn precharged to vdd in reset; MLIP and MLIN turn on as din and dip rise} 520 -450 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 560 -330 0 0 {name=MRXP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 660 -330 0 0 {name=MXPP L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 840 -330 0 1 {name=MXPN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 940 -330 0 1 {name=MRXN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
T {precharge} 470 -300 0 0 0.18 0.18 {layer=4}
T {precharge} 960 -300 0 0 0.18 0.18 {layer=4}
N 580 -360 680 -360 {lab=vdd}
N 680 -360 820 -360 {lab=vdd}
N 820 -360 920 -360 {lab=vdd}
C {lab_pin.sym} 580 -360 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} 580 -330 2 0 {name=l29 lab=vdd}
C {lab_pin.sym} 680 -330 2 0 {name=l30 lab=vdd}
C {lab_pin.sym} 820 -330 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -330 0 0 {name=l32 lab=vdd}
N 540 -330 520 -330 {lab=clk_comp}
N 960 -330 980 -330 {lab=clk_comp}
C {lab_pin.sym} 520 -330 0 0 {name=l33 lab=clk_comp}
C {lab_pin.sym} 980 -330 2 0 {name=l34 lab=clk_comp}
N 580 -300 580 -270 {lab=xp}
N 680 -300 680 -270 {lab=xp}
N 580 -270 680 -270 {lab=xp}
N 820 -300 820 -270 {lab=xn}
N 920 -300 920 -270 {lab=xn}
N 820 -270 920 -270 {lab=xn}
C {lab_pin.sym} 580 -270 0 0 {name=l35 lab=xp}
C {lab_pin.sym} 920 -270 2 0 {name=l36 lab=xn}
C {sky130_fd_pr/nfet_01v8.sym} 660 -200 0 0 {name=MXNP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -200 0 1 {name=MXNN L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {cross-coupled pair, under 0.3 mV at the input} 700 -420 0 0 0.18 0.18 {layer=4}
N 680 -270 680 -240 {lab=xp}
N 680 -240 680 -230 {lab=xp}
N 820 -270 820 -250 {lab=xn}
N 820 -250 820 -230 {lab=xn}
N 640 -330 630 -330 {lab=xn}
N 630 -330 630 -250 {lab=xn}
N 630 -250 630 -200 {lab=xn}
N 630 -200 640 -200 {lab=xn}
N 630 -250 820 -250 {lab=xn}
N 860 -330 870 -330 {lab=xp}
N 870 -330 870 -240 {lab=xp}
N 870 -240 870 -200 {lab=xp}
N 870 -200 860 -200 {lab=xp}
N 680 -240 870 -240 {lab=xp}
C {lab_pin.sym} 680 -200 2 0 {name=l37 lab=vss}
C {lab_pin.sym} 820 -200 0 0 {name=l38 lab=vss}
N 680 -170 680 -155 {lab=sp}
N 680 -155 680 -140 {lab=sp}
N 820 -170 820 -155 {lab=sn}
N 820 -155 820 -140 {lab=sn}
C {lab_pin.sym} 680 -155 2 0 {name=l39 lab=sp}
C {lab_pin.sym} 820 -155 0 0 {name=l40 lab=sn}
C {sky130_fd_pr/nfet_01v8.sym} 660 -110 0 0 {name=MLIP L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 840 -110 0 1 {name=MLIN L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {latch input and tail, off in reset; 0.5 to 1.2 mV at the input after the preamplifier gain} 520 -40 0 0 0.18 0.18 {layer=4}
N 640 -110 600 -110 {lab=din}
N 860 -110 900 -110 {lab=dip}
C {lab_pin.sym} 600 -110 0 0 {name=l41 lab=din}
C {lab_pin.sym} 900 -110 2 0 {name=l42 lab=dip}
C {lab_pin.sym} 680 -80 2 0 {name=l43 lab=vss}
C {lab_pin.sym} 680 -110 2 0 {name=l44 lab=vss}
C {lab_pin.sym} 820 -80 0 0 {name=l45 lab=vss}
C {lab_pin.sym} 820 -110 0 0 {name=l46 lab=vss}
T {outputs} 1020 -480 0 0 0.4 0.4 {}
T {low in reset} 1020 -450 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -330 0 0 {name=MOPP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -250 0 0 {name=MOPN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives three register pins} 1100 -380 0 0 0.18 0.18 {layer=4}
N 1080 -300 1080 -290 {lab=outp}
N 1080 -290 1080 -280 {lab=outp}
N 1080 -290 1140 -290 {lab=outp}
N 1040 -330 1020 -330 {lab=xp}
N 1020 -330 1020 -290 {lab=xp}
N 1020 -290 1020 -250 {lab=xp}
N 1020 -250 1040 -250 {lab=xp}
N 1000 -290 1020 -290 {lab=xp}
C {lab_pin.sym} 1000 -290 0 0 {name=l47 lab=xp}
C {lab_pin.sym} 1140 -290 2 0 {name=l48 lab=outp}
C {lab_pin.sym} 1080 -360 2 0 {name=l49 lab=vdd}
C {lab_pin.sym} 1080 -330 2 0 {name=l50 lab=vdd}
C {lab_pin.sym} 1080 -220 2 0 {name=l51 lab=vss}
C {lab_pin.sym} 1080 -250 2 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1060 -150 0 0 {name=MONP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1060 -70 0 0 {name=MONN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N 1080 -120 1080 -110 {lab=outn}
N 1080 -110 1080 -100 {lab=outn}
N 1080 -110 1140 -110 {lab=outn}
N 1040 -150 1020 -150 {lab=xn}
N 1020 -150 1020 -110 {lab=xn}
N 1020 -110 1020 -70 {lab=xn}
N 1020 -70 1040 -70 {lab=xn}
N 1000 -110 1020 -110 {lab=xn}
C {lab_pin.sym} 1000 -110 0 0 {name=l53 lab=xn}
C {lab_pin.sym} 1140 -110 2 0 {name=l54 lab=outn}
C {lab_pin.sym} 1080 -180 2 0 {name=l55 lab=vdd}
C {lab_pin.sym} 1080 -150 2 0 {name=l56 lab=vdd}
C {lab_pin.sym} 1080 -40 2 0 {name=l57 lab=vss}
C {lab_pin.sym} 1080 -70 2 0 {name=l58 lab=vss}
T {ready delay} 1220 -480 0 0 0.4 0.4 {}
T {ready is the NOR of the decisions, inverted twice through long-L inverters, so the registers see data first} 1220 -450 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -360 0 0 {name=MNOP1 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -280 0 0 {name=MNOP2 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -190 0 0 {name=MNON1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1420 -190 0 0 {name=MNON2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {NOR of the decisions, series pull-up twice as wide} 1340 -400 0 0 0.18 0.18 {layer=4}
C {lab_pin.sym} 1320 -390 2 0 {name=l59 lab=vdd}
C {lab_pin.sym} 1320 -360 2 0 {name=l60 lab=vdd}
C {lab_pin.sym} 1320 -280 2 0 {name=l61 lab=vdd}
N 1320 -330 1320 -320 {lab=nor1}
N 1320 -320 1320 -310 {lab=nor1}
C {lab_pin.sym} 1320 -320 2 0 {name=l62 lab=nor1}
N 1280 -360 1240 -360 {lab=outp}
N 1240 -360 1240 -190 {lab=outp}
N 1240 -190 1280 -190 {lab=outp}
C {lab_pin.sym} 1240 -360 0 0 {name=l63 lab=outp}
N 1280 -280 1260 -280 {lab=outn}
C {lab_pin.sym} 1260 -280 0 0 {name=l64 lab=outn}
N 1400 -190 1380 -190 {lab=outn}
C {lab_pin.sym} 1380 -190 0 0 {name=l65 lab=outn}
N 1320 -250 1320 -230 {lab=rdyb}
N 1320 -230 1320 -220 {lab=rdyb}
N 1320 -230 1440 -230 {lab=rdyb}
N 1440 -230 1440 -220 {lab=rdyb}
N 1440 -230 1500 -230 {lab=rdyb}
N 1500 -230 1500 -240 {lab=rdyb}
N 1500 -240 1560 -240 {lab=rdyb}
C {lab_pin.sym} 1500 -240 0 0 {name=l66 lab=rdyb}
C {lab_pin.sym} 1320 -160 2 0 {name=l67 lab=vss}
C {lab_pin.sym} 1320 -190 2 0 {name=l68 lab=vss}
C {lab_pin.sym} 1440 -160 2 0 {name=l69 lab=vss}
C {lab_pin.sym} 1440 -190 2 0 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -280 0 0 {name=MD1P L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -200 0 0 {name=MD1N L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 1760 -280 0 0 {name=MD2P L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1760 -200 0 0 {name=MD2N L=0.3 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {long L gives ready 1.5 ns behind outp and outn at ss_1v71_m40} 1560 -340 0 0 0.18 0.18 {layer=4}
N 1580 -280 1560 -280 {lab=rdyb}
N 1560 -280 1560 -240 {lab=rdyb}
N 1560 -240 1560 -200 {lab=rdyb}
N 1560 -200 1580 -200 {lab=rdyb}
N 1620 -250 1620 -240 {lab=rd1}
N 1620 -240 1620 -230 {lab=rd1}
N 1620 -240 1680 -240 {lab=rd1}
N 1680 -240 1720 -240 {lab=rd1}
C {lab_pin.sym} 1680 -240 2 0 {name=l71 lab=rd1}
N 1740 -280 1720 -280 {lab=rd1}
N 1720 -280 1720 -240 {lab=rd1}
N 1720 -240 1720 -200 {lab=rd1}
N 1720 -200 1740 -200 {lab=rd1}
N 1780 -250 1780 -240 {lab=rd2}
N 1780 -240 1780 -230 {lab=rd2}
N 1780 -240 1840 -240 {lab=rd2}
N 1840 -240 1880 -240 {lab=rd2}
C {lab_pin.sym} 1840 -240 2 0 {name=l72 lab=rd2}
C {lab_pin.sym} 1620 -310 2 0 {name=l73 lab=vdd}
C {lab_pin.sym} 1620 -280 2 0 {name=l74 lab=vdd}
C {lab_pin.sym} 1620 -170 2 0 {name=l75 lab=vss}
C {lab_pin.sym} 1620 -200 2 0 {name=l76 lab=vss}
C {lab_pin.sym} 1780 -310 2 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1780 -280 2 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1780 -170 2 0 {name=l79 lab=vss}
C {lab_pin.sym} 1780 -200 2 0 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1920 -280 0 0 {name=MRDP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} 1920 -200 0 0 {name=MRDN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
T {drives the register clock tree} 1960 -340 0 0 0.18 0.18 {layer=4}
N 1900 -280 1880 -280 {lab=rd2}
N 1880 -280 1880 -240 {lab=rd2}
N 1880 -240 1880 -200 {lab=rd2}
N 1880 -200 1900 -200 {lab=rd2}
N 1940 -250 1940 -240 {lab=ready}
N 1940 -240 1940 -230 {lab=ready}
N 1940 -240 2000 -240 {lab=ready}
C {lab_pin.sym} 2000 -240 2 0 {name=l81 lab=ready}
C {lab_pin.sym} 1940 -310 2 0 {name=l82 lab=vdd}
C {lab_pin.sym} 1940 -280 2 0 {name=l83 lab=vdd}
C {lab_pin.sym} 1940 -170 2 0 {name=l84 lab=vss}
C {lab_pin.sym} 1940 -200 2 0 {name=l85 lab=vss}
T {trim code} -1000 120 0 0 0.4 0.4 {}
T {static inverters, minimum size; trimb selects the din bank, trim the dip bank} -1000 150 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/pfet_01v8.sym} -900 220 0 0 {name=MTIP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -900 300 0 0 {name=MTIN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -880 250 -880 260 {lab=trimb4}
N -880 260 -880 270 {lab=trimb4}
N -880 260 -840 260 {lab=trimb4}
N -920 220 -940 220 {lab=trim4}
N -940 220 -940 260 {lab=trim4}
N -940 260 -940 300 {lab=trim4}
N -940 300 -920 300 {lab=trim4}
N -970 260 -940 260 {lab=trim4}
C {lab_pin.sym} -970 260 0 0 {name=l86 lab=trim4}
C {lab_pin.sym} -840 260 2 0 {name=l87 lab=trimb4}
C {lab_pin.sym} -880 190 2 0 {name=l88 lab=vdd}
C {lab_pin.sym} -880 220 2 0 {name=l89 lab=vdd}
C {lab_pin.sym} -880 330 2 0 {name=l90 lab=vss}
C {lab_pin.sym} -880 300 2 0 {name=l91 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -700 220 0 0 {name=MTIP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -700 300 0 0 {name=MTIN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -680 250 -680 260 {lab=trimb3}
N -680 260 -680 270 {lab=trimb3}
N -680 260 -640 260 {lab=trimb3}
N -720 220 -740 220 {lab=trim3}
N -740 220 -740 260 {lab=trim3}
N -740 260 -740 300 {lab=trim3}
N -740 300 -720 300 {lab=trim3}
N -770 260 -740 260 {lab=trim3}
C {lab_pin.sym} -770 260 0 0 {name=l92 lab=trim3}
C {lab_pin.sym} -640 260 2 0 {name=l93 lab=trimb3}
C {lab_pin.sym} -680 190 2 0 {name=l94 lab=vdd}
C {lab_pin.sym} -680 220 2 0 {name=l95 lab=vdd}
C {lab_pin.sym} -680 330 2 0 {name=l96 lab=vss}
C {lab_pin.sym} -680 300 2 0 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -500 220 0 0 {name=MTIP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -500 300 0 0 {name=MTIN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -480 250 -480 260 {lab=trimb2}
N -480 260 -480 270 {lab=trimb2}
N -480 260 -440 260 {lab=trimb2}
N -520 220 -540 220 {lab=trim2}
N -540 220 -540 260 {lab=trim2}
N -540 260 -540 300 {lab=trim2}
N -540 300 -520 300 {lab=trim2}
N -570 260 -540 260 {lab=trim2}
C {lab_pin.sym} -570 260 0 0 {name=l98 lab=trim2}
C {lab_pin.sym} -440 260 2 0 {name=l99 lab=trimb2}
C {lab_pin.sym} -480 190 2 0 {name=l100 lab=vdd}
C {lab_pin.sym} -480 220 2 0 {name=l101 lab=vdd}
C {lab_pin.sym} -480 330 2 0 {name=l102 lab=vss}
C {lab_pin.sym} -480 300 2 0 {name=l103 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -300 220 0 0 {name=MTIP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -300 300 0 0 {name=MTIN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -280 250 -280 260 {lab=trimb1}
N -280 260 -280 270 {lab=trimb1}
N -280 260 -240 260 {lab=trimb1}
N -320 220 -340 220 {lab=trim1}
N -340 220 -340 260 {lab=trim1}
N -340 260 -340 300 {lab=trim1}
N -340 300 -320 300 {lab=trim1}
N -370 260 -340 260 {lab=trim1}
C {lab_pin.sym} -370 260 0 0 {name=l104 lab=trim1}
C {lab_pin.sym} -240 260 2 0 {name=l105 lab=trimb1}
C {lab_pin.sym} -280 190 2 0 {name=l106 lab=vdd}
C {lab_pin.sym} -280 220 2 0 {name=l107 lab=vdd}
C {lab_pin.sym} -280 330 2 0 {name=l108 lab=vss}
C {lab_pin.sym} -280 300 2 0 {name=l109 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -100 220 0 0 {name=MTIP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/nfet_01v8.sym} -100 300 0 0 {name=MTIN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
N -80 250 -80 260 {lab=trimb0}
N -80 260 -80 270 {lab=trimb0}
N -80 260 -40 260 {lab=trimb0}
N -120 220 -140 220 {lab=trim0}
N -140 220 -140 260 {lab=trim0}
N -140 260 -140 300 {lab=trim0}
N -140 300 -120 300 {lab=trim0}
N -170 260 -140 260 {lab=trim0}
C {lab_pin.sym} -170 260 0 0 {name=l110 lab=trim0}
C {lab_pin.sym} -40 260 2 0 {name=l111 lab=trimb0}
C {lab_pin.sym} -80 190 2 0 {name=l112 lab=vdd}
C {lab_pin.sym} -80 220 2 0 {name=l113 lab=vdd}
C {lab_pin.sym} -80 330 2 0 {name=l114 lab=vss}
C {lab_pin.sym} -80 300 2 0 {name=l115 lab=vss}
T {trim bank on din bank, switched by trimb} -60 390 0 0 0.4 0.4 {}
T {a selected capacitor has its channel tied to vdd and stays inverted while the node integrates; an idle one has its plate held at vss by the plate driver;} -60 420 0 0 0.2 0.2 {layer=4}
T {code 16 loads din with 16 units and dip with 15, and each code step moves 2 units} -60 440 0 0 0.2 0.2 {layer=4}
N -60 480 80 480 {lab=din}
N 80 480 260 480 {lab=din}
N 260 480 440 480 {lab=din}
N 440 480 620 480 {lab=din}
N 620 480 800 480 {lab=din}
C {lab_pin.sym} -60 480 0 0 {name=l116 lab=din}
C {sky130_fd_pr/pfet_01v8.sym} 100 540 0 0 {name=MCP4 L=0.15 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 170 660 2 0 {name=MSP4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 80 480 80 540 {lab=din}
N 120 510 150 510 {lab=tp4}
N 150 510 150 570 {lab=tp4}
N 120 570 150 570 {lab=tp4}
N 150 570 150 630 {lab=tp4}
N 190 660 210 660 {lab=trimb4}
C {lab_pin.sym} 150 510 2 0 {name=l117 lab=tp4}
C {lab_pin.sym} 120 540 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 150 660 0 0 {name=l119 lab=vdd}
C {lab_pin.sym} 150 690 0 0 {name=l120 lab=vdd}
C {lab_pin.sym} 210 660 2 0 {name=l121 lab=trimb4}
C {sky130_fd_pr/pfet_01v8.sym} 280 540 0 0 {name=MCP3 L=0.15 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 350 660 2 0 {name=MSP3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 260 480 260 540 {lab=din}
N 300 510 330 510 {lab=tp3}
N 330 510 330 570 {lab=tp3}
N 300 570 330 570 {lab=tp3}
N 330 570 330 630 {lab=tp3}
N 370 660 390 660 {lab=trimb3}
C {lab_pin.sym} 330 510 2 0 {name=l122 lab=tp3}
C {lab_pin.sym} 300 540 0 0 {name=l123 lab=vdd}
C {lab_pin.sym} 330 660 0 0 {name=l124 lab=vdd}
C {lab_pin.sym} 330 690 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 390 660 2 0 {name=l126 lab=trimb3}
C {sky130_fd_pr/pfet_01v8.sym} 460 540 0 0 {name=MCP2 L=0.15 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 530 660 2 0 {name=MSP2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 480 440 540 {lab=din}
N 480 510 510 510 {lab=tp2}
N 510 510 510 570 {lab=tp2}
N 480 570 510 570 {lab=tp2}
N 510 570 510 630 {lab=tp2}
N 550 660 570 660 {lab=trimb2}
C {lab_pin.sym} 510 510 2 0 {name=l127 lab=tp2}
C {lab_pin.sym} 480 540 0 0 {name=l128 lab=vdd}
C {lab_pin.sym} 510 660 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 510 690 0 0 {name=l130 lab=vdd}
C {lab_pin.sym} 570 660 2 0 {name=l131 lab=trimb2}
C {sky130_fd_pr/pfet_01v8.sym} 640 540 0 0 {name=MCP1 L=0.15 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 710 660 2 0 {name=MSP1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 480 620 540 {lab=din}
N 660 510 690 510 {lab=tp1}
N 690 510 690 570 {lab=tp1}
N 660 570 690 570 {lab=tp1}
N 690 570 690 630 {lab=tp1}
N 730 660 750 660 {lab=trimb1}
C {lab_pin.sym} 690 510 2 0 {name=l132 lab=tp1}
C {lab_pin.sym} 660 540 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 690 660 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 690 690 0 0 {name=l135 lab=vdd}
C {lab_pin.sym} 750 660 2 0 {name=l136 lab=trimb1}
C {sky130_fd_pr/pfet_01v8.sym} 820 540 0 0 {name=MCP0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 890 660 2 0 {name=MSP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 480 800 540 {lab=din}
N 840 510 870 510 {lab=tp0}
N 870 510 870 570 {lab=tp0}
N 840 570 870 570 {lab=tp0}
N 870 570 870 630 {lab=tp0}
N 910 660 930 660 {lab=trimb0}
C {lab_pin.sym} 870 510 2 0 {name=l137 lab=tp0}
C {lab_pin.sym} 840 540 0 0 {name=l138 lab=vdd}
C {lab_pin.sym} 870 660 0 0 {name=l139 lab=vdd}
C {lab_pin.sym} 870 690 0 0 {name=l140 lab=vdd}
C {lab_pin.sym} 930 660 2 0 {name=l141 lab=trimb0}
T {trim bank on dip bank, switched by trim} -60 710 0 0 0.4 0.4 {}
N -60 800 80 800 {lab=dip}
N 80 800 260 800 {lab=dip}
N 260 800 440 800 {lab=dip}
N 440 800 620 800 {lab=dip}
N 620 800 800 800 {lab=dip}
C {lab_pin.sym} -60 800 0 0 {name=l142 lab=dip}
C {sky130_fd_pr/pfet_01v8.sym} 100 860 0 0 {name=MCN4 L=0.15 W=0.84 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 170 980 2 0 {name=MSN4 L=0.15 W=0.42 nf=1 mult=16 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 80 800 80 860 {lab=dip}
N 120 830 150 830 {lab=tn4}
N 150 830 150 890 {lab=tn4}
N 120 890 150 890 {lab=tn4}
N 150 890 150 950 {lab=tn4}
N 190 980 210 980 {lab=trim4}
C {lab_pin.sym} 150 830 2 0 {name=l143 lab=tn4}
C {lab_pin.sym} 120 860 0 0 {name=l144 lab=vdd}
C {lab_pin.sym} 150 980 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 150 1010 0 0 {name=l146 lab=vdd}
C {lab_pin.sym} 210 980 2 0 {name=l147 lab=trim4}
C {sky130_fd_pr/pfet_01v8.sym} 280 860 0 0 {name=MCN3 L=0.15 W=0.84 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 350 980 2 0 {name=MSN3 L=0.15 W=0.42 nf=1 mult=8 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 260 800 260 860 {lab=dip}
N 300 830 330 830 {lab=tn3}
N 330 830 330 890 {lab=tn3}
N 300 890 330 890 {lab=tn3}
N 330 890 330 950 {lab=tn3}
N 370 980 390 980 {lab=trim3}
C {lab_pin.sym} 330 830 2 0 {name=l148 lab=tn3}
C {lab_pin.sym} 300 860 0 0 {name=l149 lab=vdd}
C {lab_pin.sym} 330 980 0 0 {name=l150 lab=vdd}
C {lab_pin.sym} 330 1010 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 390 980 2 0 {name=l152 lab=trim3}
C {sky130_fd_pr/pfet_01v8.sym} 460 860 0 0 {name=MCN2 L=0.15 W=0.84 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 530 980 2 0 {name=MSN2 L=0.15 W=0.42 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 440 800 440 860 {lab=dip}
N 480 830 510 830 {lab=tn2}
N 510 830 510 890 {lab=tn2}
N 480 890 510 890 {lab=tn2}
N 510 890 510 950 {lab=tn2}
N 550 980 570 980 {lab=trim2}
C {lab_pin.sym} 510 830 2 0 {name=l153 lab=tn2}
C {lab_pin.sym} 480 860 0 0 {name=l154 lab=vdd}
C {lab_pin.sym} 510 980 0 0 {name=l155 lab=vdd}
C {lab_pin.sym} 510 1010 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 570 980 2 0 {name=l157 lab=trim2}
C {sky130_fd_pr/pfet_01v8.sym} 640 860 0 0 {name=MCN1 L=0.15 W=0.84 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 710 980 2 0 {name=MSN1 L=0.15 W=0.42 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 620 800 620 860 {lab=dip}
N 660 830 690 830 {lab=tn1}
N 690 830 690 890 {lab=tn1}
N 660 890 690 890 {lab=tn1}
N 690 890 690 950 {lab=tn1}
N 730 980 750 980 {lab=trim1}
C {lab_pin.sym} 690 830 2 0 {name=l158 lab=tn1}
C {lab_pin.sym} 660 860 0 0 {name=l159 lab=vdd}
C {lab_pin.sym} 690 980 0 0 {name=l160 lab=vdd}
C {lab_pin.sym} 690 1010 0 0 {name=l161 lab=vdd}
C {lab_pin.sym} 750 980 2 0 {name=l162 lab=trim1}
C {sky130_fd_pr/pfet_01v8.sym} 820 860 0 0 {name=MCN0 L=0.15 W=0.84 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {sky130_fd_pr/pfet_01v8.sym} 890 980 2 0 {name=MSN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
N 800 800 800 860 {lab=dip}
N 840 830 870 830 {lab=tn0}
N 870 830 870 890 {lab=tn0}
N 840 890 870 890 {lab=tn0}
N 870 890 870 950 {lab=tn0}
N 910 980 930 980 {lab=trim0}
C {lab_pin.sym} 870 830 2 0 {name=l163 lab=tn0}
C {lab_pin.sym} 840 860 0 0 {name=l164 lab=vdd}
C {lab_pin.sym} 870 980 0 0 {name=l165 lab=vdd}
C {lab_pin.sym} 870 1010 0 0 {name=l166 lab=vdd}
C {lab_pin.sym} 930 980 2 0 {name=l167 lab=trim0}
T {MC: 0.84/0.15 keeps every step under 1.35 mV at ff_1v89_85 on the extracted layout,
about 0.85 mV at ss_1v71_m40; the step spread over the corners sets the reach there} 1000 540 0 0 0.18 0.18 {layer=4}
T {MS: minimum switch, ties the unit to vdd when selected} 1000 660 0 0 0.18 0.18 {layer=4}
T {matched to the din bank} 1000 860 0 0 0.18 0.18 {layer=4}
T {plate drivers} -60 1080 0 0 0.4 0.4 {}
T {each pulls its bit's plates to vss while the switches are off, so an idle unit no longer floats} -60 1110 0 0 0.2 0.2 {layer=4}
C {sky130_fd_pr/nfet_01v8.sym} 100 1200 0 0 {name=MDP4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1170 2 0 {name=l169 lab=tp4}
C {lab_pin.sym} 80 1200 0 0 {name=l170 lab=trimb4}
C {lab_pin.sym} 120 1230 2 0 {name=l171 lab=vss}
C {lab_pin.sym} 120 1200 2 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 1200 0 0 {name=MDP3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1170 2 0 {name=l173 lab=tp3}
C {lab_pin.sym} 260 1200 0 0 {name=l174 lab=trimb3}
C {lab_pin.sym} 300 1230 2 0 {name=l175 lab=vss}
C {lab_pin.sym} 300 1200 2 0 {name=l176 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1200 0 0 {name=MDP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1170 2 0 {name=l177 lab=tp2}
C {lab_pin.sym} 440 1200 0 0 {name=l178 lab=trimb2}
C {lab_pin.sym} 480 1230 2 0 {name=l179 lab=vss}
C {lab_pin.sym} 480 1200 2 0 {name=l180 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1200 0 0 {name=MDP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1170 2 0 {name=l181 lab=tp1}
C {lab_pin.sym} 620 1200 0 0 {name=l182 lab=trimb1}
C {lab_pin.sym} 660 1230 2 0 {name=l183 lab=vss}
C {lab_pin.sym} 660 1200 2 0 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 1200 0 0 {name=MDP0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1170 2 0 {name=l185 lab=tp0}
C {lab_pin.sym} 800 1200 0 0 {name=l186 lab=trimb0}
C {lab_pin.sym} 840 1230 2 0 {name=l187 lab=vss}
C {lab_pin.sym} 840 1200 2 0 {name=l188 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 1340 0 0 {name=MDN4 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 1310 2 0 {name=l189 lab=tn4}
C {lab_pin.sym} 80 1340 0 0 {name=l190 lab=trim4}
C {lab_pin.sym} 120 1370 2 0 {name=l191 lab=vss}
C {lab_pin.sym} 120 1340 2 0 {name=l192 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 280 1340 0 0 {name=MDN3 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 300 1310 2 0 {name=l193 lab=tn3}
C {lab_pin.sym} 260 1340 0 0 {name=l194 lab=trim3}
C {lab_pin.sym} 300 1370 2 0 {name=l195 lab=vss}
C {lab_pin.sym} 300 1340 2 0 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 460 1340 0 0 {name=MDN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 480 1310 2 0 {name=l197 lab=tn2}
C {lab_pin.sym} 440 1340 0 0 {name=l198 lab=trim2}
C {lab_pin.sym} 480 1370 2 0 {name=l199 lab=vss}
C {lab_pin.sym} 480 1340 2 0 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 640 1340 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 660 1310 2 0 {name=l201 lab=tn1}
C {lab_pin.sym} 620 1340 0 0 {name=l202 lab=trim1}
C {lab_pin.sym} 660 1370 2 0 {name=l203 lab=vss}
C {lab_pin.sym} 660 1340 2 0 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 820 1340 0 0 {name=MDN0 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 840 1310 2 0 {name=l205 lab=tn0}
C {lab_pin.sym} 800 1340 0 0 {name=l206 lab=trim0}
C {lab_pin.sym} 840 1370 2 0 {name=l207 lab=vss}
C {lab_pin.sym} 840 1340 2 0 {name=l208 lab=vss}
T {MDP, MDN: minimum size, a static inverter with the switches of its bit;
a driven plate makes the step independent of the plate wiring} 1000 1200 0 0 0.18 0.18 {layer=4}
T {matched to the din bank} 1000 1340 0 0 0.18 0.18 {layer=4}
