v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower at 0.49 mA, 1/gm near 105 Ohm,
120 um keeps out low at ss_cold,
own p-well tied to source} 620 -220 0 0 0.3 0.3 {}
T {1.3 kOhm sink, 0.5 mA at one vgs
quieter than a mirror} 620 -40 0 0 0.3 0.3 {}
T {150 Ohm feedback, sets the 50 Ohm
match with the loop gain} 1420 60 0 0 0.3 0.3 {}
N -160 -320 0 -320 {lab=vdda}
N 0 -320 420 -320 {lab=vdda}
N 420 -320 420 -230 {lab=vdda}
N 320 -200 380 -200 {lab=out}
N 420 -200 540 -200 {lab=fs}
N 420 -170 420 -100 {lab=fs}
N 420 -100 420 -50 {lab=fs}
N 420 -100 1080 -100 {lab=fs}
N 1080 -100 1160 -100 {lab=fs}
N 380 -20 400 -20 {lab=vss}
N 420 10 420 240 {lab=vss}
N -160 240 0 240 {lab=vss}
N 0 240 420 240 {lab=vss}
N 1240 0 1240 50 {lab=fbk}
N 1240 0 1320 0 {lab=fbk}
N 1200 80 1220 80 {lab=vss}
N 1240 110 1240 160 {lab=rfin}
N 1240 160 1320 160 {lab=rfin}
C {devices/iopin.sym} -160 -320 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -160 240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 320 -200 0 0 {name=p3 lab=out}
C {devices/opin.sym} 1160 -100 0 0 {name=p4 lab=fs}
C {devices/iopin.sym} 1320 0 0 0 {name=p5 lab=fbk}
C {devices/iopin.sym} 1320 160 0 0 {name=p6 lab=rfin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MF
W=120
L=0.15
nf=24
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
C {devices/lab_pin.sym} 540 -200 0 1 {name=p7 lab=fs}
C {sky130_fd_pr/res_high_po.sym} 420 -20 2 1 {name=RS
W=5.73
L=22
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 380 -20 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1240 80 2 1 {name=RF
W=5.73
L=1.4
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 1200 80 0 0 {name=p9 lab=vss}
