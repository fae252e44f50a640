v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1.35 mA load at tt, 46 times the replica,
L = 0.15 for 0.06 V of headroom at ss_cold} 620 -380 0 0 0.3 0.3 {}
T {cascode at 1.35 mA, pole above 10 GHz} 620 -140 0 0 0.3 0.3 {}
T {gm 53 mS at 3 mA, 5 um fingers
contacted at both ends} 620 80 0 0 0.3 0.3 {}
T {0.68 kOhm boost in four units of
the replica's r1r, carries 1.80 mA of the 3.15 mA at tt} 140 -220 0 0 0.3 0.3 {}
T {330 Ohm real part at out} 1220 -180 0 0 0.3 0.3 {}
T {3 pF mos cap, inverted at the out dc level
so rl carries no dc} 1220 -20 0 0 0.3 0.3 {}
N -160 -440 0 -440 {lab=vdda}
N 0 -440 420 -440 {lab=vdda}
N 0 -440 0 -230 {lab=vdda}
N 420 -440 420 -390 {lab=vdda}
N 420 -360 540 -360 {lab=vdda}
N 320 -360 380 -360 {lab=vbp}
N 420 -330 420 -220 {lab=out}
N 420 -220 420 -150 {lab=out}
N 420 -220 1080 -220 {lab=out}
N 1080 -220 1160 -220 {lab=out}
N 1080 -220 1080 -190 {lab=out}
N 320 -120 380 -120 {lab=vcas}
N 420 -120 540 -120 {lab=vss}
N 420 -90 420 0 {lab=x}
N 420 0 420 70 {lab=x}
N 0 -170 0 0 {lab=x}
N 0 0 200 0 {lab=x}
N 200 0 420 0 {lab=x}
N -40 -200 -20 -200 {lab=vss}
N 320 100 380 100 {lab=rfin}
N 420 100 540 100 {lab=vss}
N 420 130 420 240 {lab=vss}
N -160 240 420 240 {lab=vss}
N 420 240 1080 240 {lab=vss}
N 1040 -160 1060 -160 {lab=vss}
N 1080 -130 1080 -80 {lab=nl}
N 1080 -80 1080 -20 {lab=nl}
N 1050 20 1080 20 {lab=vss}
N 1080 20 1110 20 {lab=vss}
N 1080 20 1080 240 {lab=vss}
C {devices/iopin.sym} -160 -440 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -160 240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 320 -360 0 0 {name=p3 lab=vbp}
C {devices/ipin.sym} 320 -120 0 0 {name=p4 lab=vcas}
C {devices/ipin.sym} 320 100 0 0 {name=p5 lab=rfin}
C {devices/opin.sym} 1160 -220 0 0 {name=p6 lab=out}
C {devices/lab_wire.sym} 200 0 0 0 {name=p12 lab=x}
C {devices/lab_pin.sym} 1080 -80 0 1 {name=p13 lab=nl}
C {sky130_fd_pr/pfet_01v8.sym} 400 -360 0 0 {name=MP
W=200
L=0.15
nf=40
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
C {devices/lab_pin.sym} 540 -360 0 1 {name=p7 lab=vdda}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -120 0 0 {name=M2
W=100
L=0.15
nf=20
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 -120 0 1 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 100 0 0 {name=M1
W=480
L=0.15
nf=96
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {devices/lab_pin.sym} 540 100 0 1 {name=p9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 -200 2 1 {name=R1A
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/res_high_po.sym} -120 -200 2 1 {name=R1B
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -120 -230 0 0 {name=p40 lab=vdda}
C {devices/lab_pin.sym} -120 -170 0 0 {name=p41 lab=x}
C {devices/lab_pin.sym} -140 -200 0 0 {name=p42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -240 -200 2 1 {name=R1C
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -240 -230 0 0 {name=p43 lab=vdda}
C {devices/lab_pin.sym} -240 -170 0 0 {name=p44 lab=x}
C {devices/lab_pin.sym} -260 -200 0 0 {name=p45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -360 -200 2 1 {name=R1D
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} -360 -230 0 0 {name=p46 lab=vdda}
C {devices/lab_pin.sym} -360 -170 0 0 {name=p47 lab=x}
C {devices/lab_pin.sym} -380 -200 0 0 {name=p48 lab=vss}
C {devices/lab_pin.sym} -40 -200 0 0 {name=p10 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1080 -160 2 1 {name=RL
W=5.73
L=4.5
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1040 -160 0 0 {name=p11 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 0 1 0 {name=CL
W=90
L=4
nf=9
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
