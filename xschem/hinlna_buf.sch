v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {follower into 150 fF and 2 kOhm, 50 um
for a light gate at out, own p-well
tied to source} 620 -220 0 0 0.3 0.3 {}
T {0.9 kOhm sink, 0.62 mA, 0.90 mA
with the load, quieter than a mirror} 620 20 0 0 0.3 0.3 {}
N -160 -320 0 -320 {lab=vdda}
N 0 -320 420 -320 {lab=vdda}
N 420 -320 420 -230 {lab=vdda}
N 320 -200 380 -200 {lab=out}
N 420 -200 540 -200 {lab=rfout}
N 420 -170 420 -100 {lab=rfout}
N 420 -100 420 10 {lab=rfout}
N 420 -100 1080 -100 {lab=rfout}
N 1080 -100 1160 -100 {lab=rfout}
N 360 40 400 40 {lab=vss}
N 420 70 420 240 {lab=vss}
N -160 240 0 240 {lab=vss}
N 0 240 420 240 {lab=vss}
C {devices/iopin.sym} -160 -320 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -160 240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} 320 -200 0 0 {name=p3 lab=out}
C {devices/opin.sym} 1160 -100 0 0 {name=p5 lab=rfout}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -200 0 0 {name=MB
W=50
L=0.15
nf=10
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
C {devices/lab_pin.sym} 540 -200 0 1 {name=p6 lab=rfout}
C {sky130_fd_pr/res_high_po.sym} 420 40 2 1 {name=RSB
W=5.73
L=14.6
model=res_high_po
spiceprefix=X
mult=1}
C {devices/lab_pin.sym} 360 40 0 0 {name=p7 lab=vss}
