v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Bootstrapped sampling switch} 0 -700 0 0 0.5 0.5 {}
C {ipin.sym} -400 -600 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=top}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=track}
C {iopin.sym} -400 -480 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -440 0 0 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 -500 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -530 0 0 {name=l_M1_0 sig_type=std_logic lab=trackb}
C {lab_pin.sym} -20 -500 0 1 {name=l_M1_1 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 -470 0 0 {name=l_M1_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 -500 0 0 {name=l_M1_3 sig_type=std_logic lab=vss}
T {track inverter} 40 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M2
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -430 0 0 {name=l_M2_0 sig_type=std_logic lab=trackb}
C {lab_pin.sym} -20 -400 0 1 {name=l_M2_1 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 -370 0 0 {name=l_M2_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -400 0 0 {name=l_M2_3 sig_type=std_logic lab=vdd}
T {track inverter} 40 -390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -500 0 0 {name=M3
L=0.15
W=20
nf=4
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -530 0 0 {name=l_M3_0 sig_type=std_logic lab=top}
C {lab_pin.sym} 380 -500 0 1 {name=l_M3_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -470 0 0 {name=l_M3_2 sig_type=std_logic lab=vin}
C {lab_pin.sym} 420 -500 0 0 {name=l_M3_3 sig_type=std_logic lab=pw}
T {main switch, 20 um keeps the on-drop small
so gate to top stays under 1.95 V on a full-scale step} 440 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=M4
L=2
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -380 0 0 {name=l_M4_0 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 -350 0 1 {name=l_M4_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -320 0 0 {name=l_M4_2 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 420 -350 0 0 {name=l_M4_3 sig_type=std_logic lab=pw}
T {input to boot bottom plate, long so the
booted gate ramps behind the top plate} 440 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -200 0 0 {name=M5
L=1
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -230 0 0 {name=l_M5_0 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 -200 0 1 {name=l_M5_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 420 -170 0 0 {name=l_M5_2 sig_type=std_logic lab=pw}
C {lab_pin.sym} 420 -200 0 0 {name=l_M5_3 sig_type=std_logic lab=pw}
T {p-well tie to vin while tracking, slow ramp
limits the well to top-plate forward bias} 440 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -50 0 0 {name=M6
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 -80 0 0 {name=l_M6_0 sig_type=std_logic lab=pw}
C {lab_pin.sym} 380 -50 0 1 {name=l_M6_1 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 420 -20 0 0 {name=l_M6_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 -50 0 0 {name=l_M6_3 sig_type=std_logic lab=vss}
T {p-well tie to vss while holding, on before M5 opens,
wide so an input step in hold keeps the well on vss} 440 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M7
L=0.15
W=3.5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l_M7_0 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 380 100 0 1 {name=l_M7_1 sig_type=std_logic lab=trackd}
C {lab_pin.sym} 420 130 0 0 {name=l_M7_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 0 {name=l_M7_3 sig_type=std_logic lab=vss}
T {boot bottom plate to vss while holding, released late
so the gate charges from the boot capacitor first,
wide to hold the plate on vss while the gate draws on it,
3.5 um, whose gate load slows trackd so trackd to the
bottom plate stays lower when the plate dips at sampling} 440 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -500 0 0 {name=M8
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -530 0 0 {name=l_M8_0 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 880 -500 0 1 {name=l_M8_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -470 0 0 {name=l_M8_2 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 920 -500 0 0 {name=l_M8_3 sig_type=std_logic lab=ctop}
T {boot top plate charge from vdd} 940 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -350 0 0 {name=M9
L=0.15
W=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -380 0 0 {name=l_M9_0 sig_type=std_logic lab=gate}
C {lab_pin.sym} 880 -350 0 1 {name=l_M9_1 sig_type=std_logic lab=xg}
C {lab_pin.sym} 920 -320 0 0 {name=l_M9_2 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 920 -350 0 0 {name=l_M9_3 sig_type=std_logic lab=ctop}
T {boot top plate to gate while tracking} 940 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M10
L=0.5
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -230 0 0 {name=l_M10_0 sig_type=std_logic lab=xg}
C {lab_pin.sym} 880 -200 0 1 {name=l_M10_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -170 0 0 {name=l_M10_2 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 920 -200 0 0 {name=l_M10_3 sig_type=std_logic lab=ctop}
T {holds M9 off, weak so M12 wins at turn-on} 940 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -50 0 0 {name=M11
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 -80 0 0 {name=l_M11_0 sig_type=std_logic lab=xg}
C {lab_pin.sym} 880 -50 0 1 {name=l_M11_1 sig_type=std_logic lab=gate}
C {lab_pin.sym} 920 -20 0 0 {name=l_M11_2 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 920 -50 0 0 {name=l_M11_3 sig_type=std_logic lab=pw}
T {keeps M9 gate on the bottom plate while tracking} 940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 100 0 0 {name=M12
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 0 {name=l_M12_0 sig_type=std_logic lab=xg}
C {lab_pin.sym} 880 100 0 1 {name=l_M12_1 sig_type=std_logic lab=track}
C {lab_pin.sym} 920 130 0 0 {name=l_M12_2 sig_type=std_logic lab=cbot}
C {lab_pin.sym} 920 100 0 0 {name=l_M12_3 sig_type=std_logic lab=vss}
T {starts turn-on} 940 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -500 0 0 {name=M13
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -530 0 0 {name=l_M13_0 sig_type=std_logic lab=gate}
C {lab_pin.sym} 1380 -500 0 1 {name=l_M13_1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1420 -470 0 0 {name=l_M13_2 sig_type=std_logic lab=gmid}
C {lab_pin.sym} 1420 -500 0 0 {name=l_M13_3 sig_type=std_logic lab=gmid}
T {cascode in its own p-well, body on its source
so no pair sees the booted gate voltage} 1440 -490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -350 0 0 {name=M14
L=0.15
W=1.68
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1420 -380 0 0 {name=l_M14_0 sig_type=std_logic lab=gmid}
C {lab_pin.sym} 1380 -350 0 1 {name=l_M14_1 sig_type=std_logic lab=trackb}
C {lab_pin.sym} 1420 -320 0 0 {name=l_M14_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 -350 0 0 {name=l_M14_3 sig_type=std_logic lab=vss}
T {gate pull-down, with M13 wide enough that the gate
falls as fast as the bottom plate at sampling} 1440 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -150 0 0 {name=C1 model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} 1400 -180 0 0 {name=l_C1_0 sig_type=std_logic lab=ctop}
C {lab_pin.sym} 1400 -120 0 0 {name=l_C1_1 sig_type=std_logic lab=cbot}
T {boot capacitor, 206 fF, large against the gate's load
so the booted gate-source voltage moves little with the input} 1440 -140 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1400 100 0 0 {name=D1
model=diode_pw2nd_05v5
area=96
perim=40
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {lab_pin.sym} 1400 130 0 0 {name=l_D1_0 sig_type=std_logic lab=pw}
C {lab_pin.sym} 1400 70 0 0 {name=l_D1_1 sig_type=std_logic lab=vdd}
T {switch p-well to deep n-well} 1420 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/diode.sym} 1700 100 0 0 {name=D2
model=diode_pw2nd_05v5
area=25
perim=20
spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model area=@area perim=@perim rs_int=0"}
C {lab_pin.sym} 1700 130 0 0 {name=l_D2_0 sig_type=std_logic lab=gmid}
C {lab_pin.sym} 1700 70 0 0 {name=l_D2_1 sig_type=std_logic lab=vdd}
T {cascode p-well to deep n-well} 1720 90 0 0 0.2 0.2 {}
T {The deep n-well is tied to vdd. The well diodes take rs_int=0 because the kit series
resistance stalls the ngspice transient, see doc/notes/switch-well-diode.md} 0 250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M15
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -230 0 0 {name=l_M15_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -20 -200 0 1 {name=l_M15_1 sig_type=std_logic lab=track}
C {lab_pin.sym} 20 -170 0 0 {name=l_M15_2 sig_type=std_logic lab=trackd}
C {lab_pin.sym} 20 -200 0 0 {name=l_M15_3 sig_type=std_logic lab=vdd}
T {release NAND, narrow so trackd rises just after trackb
and the gate starts to fall before the bottom plate} 40 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -50 0 0 {name=M16
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -80 0 0 {name=l_M16_0 sig_type=std_logic lab=trackd}
C {lab_pin.sym} -20 -50 0 1 {name=l_M16_1 sig_type=std_logic lab=trackslow}
C {lab_pin.sym} 20 -20 0 0 {name=l_M16_2 sig_type=std_logic lab=trackmid}
C {lab_pin.sym} 20 -50 0 0 {name=l_M16_3 sig_type=std_logic lab=vss}
T {release NAND, delayed input next to the output
so trackd shares no charge with trackmid} 40 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -500 -200 0 0 {name=M17
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -480 -230 0 0 {name=l_M17_0 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -520 -200 0 1 {name=l_M17_1 sig_type=std_logic lab=trackslow}
C {lab_pin.sym} -480 -170 0 0 {name=l_M17_2 sig_type=std_logic lab=trackd}
C {lab_pin.sym} -480 -200 0 0 {name=l_M17_3 sig_type=std_logic lab=vdd}
T {release NAND} -460 -190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -500 -50 0 0 {name=M18
L=0.15
W=0.84
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -480 -80 0 0 {name=l_M18_0 sig_type=std_logic lab=trackmid}
C {lab_pin.sym} -520 -50 0 1 {name=l_M18_1 sig_type=std_logic lab=track}
C {lab_pin.sym} -480 -20 0 0 {name=l_M18_2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -480 -50 0 0 {name=l_M18_3 sig_type=std_logic lab=vss}
T {release NAND} -460 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -500 100 0 0 {name=R1
L=50
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} -500 70 0 0 {name=l_R1_0 sig_type=std_logic lab=track}
C {lab_pin.sym} -500 130 0 0 {name=l_R1_1 sig_type=std_logic lab=trackslow}
C {lab_pin.sym} -520 100 0 1 {name=l_R1_2 sig_type=std_logic lab=vss}
T {release delay with C2, 2.9 to 5.1 ns over the corners,
about twice what the gate needs to charge} -460 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -500 250 0 0 {name=C2 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L mult=@MF m=@MF"}
C {lab_pin.sym} -500 220 0 0 {name=l_C2_0 sig_type=std_logic lab=trackslow}
C {lab_pin.sym} -500 280 0 0 {name=l_C2_1 sig_type=std_logic lab=vss}
T {release delay capacitor} -460 260 0 0 0.2 0.2 {}
