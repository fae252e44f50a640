v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {reference and replica} -60 -780 0 0 0.4 0.4 {}
T {10 uA reference diode, two 1 um
fingers among m1r's eighteen} 120 240 0 0 0.3 0.3 {}
T {eighteen 1 um fingers interleaved
with mnd, 89 uA at tt as drawn} 720 170 0 0 0.3 0.3 {}
T {m2 over 40} 720 -130 0 0 0.3 0.3 {}
T {ten units of r1's size in series,
40 times r1, 27.8 kOhm at tt,
so mp carries m1's current less
the r1 share} 320 -300 0 0 0.3 0.3 {}
T {mp over 46, so m1 takes
3.15 mA at tt} 720 -430 0 0 0.3 0.3 {}
T {cascode gate} 1000 -780 0 0 0.4 0.4 {}
T {about 10 uA into
the cascode stack} 1220 -430 0 0 0.3 0.3 {}
T {two vgs set vcas, so the
cascode node tracks one vgs} 1220 -130 0 0 0.3 0.3 {}
T {second vgs of the stack} 1220 170 0 0 0.3 0.3 {}
T {decoupling caps} 1520 -780 0 0 0.4 0.4 {}
T {2.3 pF from vbp to vdda at tt, near
threshold, shorts replica noise at 2.4 GHz} 1680 -540 0 0 0.3 0.3 {}
T {about 2 pF on
the sink gate} 1660 230 0 0 0.3 0.3 {}
T {4.9 pF at tt, cascode
gate at ac ground} 2010 230 0 0 0.3 0.3 {}
T {power-down switches} 2250 -780 0 0 0.4 0.4 {}
T {takes the reference
current to vss} 2470 170 0 0 0.3 0.3 {}
T {turns the cascode
gate off} 2870 170 0 0 0.3 0.3 {}
T {fast charge} 3100 -780 0 0 0.4 0.4 {}
T {charges the sink gate
during the one-shot} 3320 -480 0 0 0.3 0.3 {}
T {limits the current
into the diode} 3320 -280 0 0 0.3 0.3 {}
T {charges vcas during
the one-shot} 3720 -480 0 0 0.3 0.3 {}
T {limits the vcas
charge current} 3720 -280 0 0 0.3 0.3 {}
T {pulls vbp toward
its final level} 4120 170 0 0 0.3 0.3 {}
T {limits the vbp
pull-down current} 4120 -30 0 0 0.3 0.3 {}
T {holds vbp at vdda as vdda
collapses, so the decoupling
cannot pull vbp below vss} 2870 -230 0 0 0.3 0.3 {}
N 2750 -230 2750 -300 {lab=vbp}
N 2750 -300 2830 -300 {lab=vbp}
N 2710 -200 2670 -200 {lab=pd}
N 2750 -200 2810 -200 {lab=vss}
N 2750 -170 2750 -100 {lab=vdda}
N 2750 -100 2830 -100 {lab=vdda}
N -40 200 -60 200 {lab=ibias}
N -60 200 -60 140 {lab=ibias}
N -60 140 0 140 {lab=ibias}
N 0 170 0 140 {lab=ibias}
N -200 140 -60 140 {lab=ibias}
N 0 200 60 200 {lab=vss}
N 0 230 0 400 {lab=vss}
N 560 200 520 200 {lab=ibias}
N 600 200 660 200 {lab=vss}
N 600 230 600 400 {lab=vss}
N 560 -100 520 -100 {lab=vcas}
N 600 -100 660 -100 {lab=vss}
N 600 -70 600 80 {lab=xr}
N 600 80 600 170 {lab=xr}
N 200 80 420 80 {lab=xr}
N 420 80 600 80 {lab=xr}
N 600 -430 600 -640 {lab=vdda}
N 600 -400 660 -400 {lab=vdda}
N 560 -400 540 -400 {lab=vbp}
N 540 -400 540 -340 {lab=vbp}
N 540 -340 600 -340 {lab=vbp}
N 600 -370 600 -340 {lab=vbp}
N 600 -340 600 -200 {lab=vbp}
N 600 -200 600 -130 {lab=vbp}
N 600 -200 680 -200 {lab=vbp}
N 1100 -430 1100 -640 {lab=vdda}
N 1080 -400 1020 -400 {lab=vss}
N 1100 -370 1100 -250 {lab=vcas}
N 1100 -250 1100 -160 {lab=vcas}
N 1100 -250 1180 -250 {lab=vcas}
N 1060 -100 1040 -100 {lab=vcas}
N 1040 -100 1040 -160 {lab=vcas}
N 1040 -160 1100 -160 {lab=vcas}
N 1100 -130 1100 -160 {lab=vcas}
N 1100 -100 1160 -100 {lab=vss}
N 1100 -70 1100 40 {lab=nca}
N 1100 40 1100 140 {lab=nca}
N 1060 200 1040 200 {lab=nca}
N 1040 200 1040 140 {lab=nca}
N 1040 140 1100 140 {lab=nca}
N 1100 170 1100 140 {lab=nca}
N 1100 200 1160 200 {lab=vss}
N 1100 230 1100 400 {lab=vss}
N 1570 -580 1600 -580 {lab=vdda}
N 1600 -580 1630 -580 {lab=vdda}
N 1600 -580 1600 -640 {lab=vdda}
N 1600 -540 1600 -480 {lab=vbp}
N 1600 -480 1540 -480 {lab=vbp}
N 1570 320 1600 320 {lab=vss}
N 1600 320 1630 320 {lab=vss}
N 1600 320 1600 400 {lab=vss}
N 1600 280 1600 220 {lab=ibias}
N 1600 220 1540 220 {lab=ibias}
N 1920 320 1950 320 {lab=vss}
N 1950 320 1980 320 {lab=vss}
N 1950 320 1950 400 {lab=vss}
N 1950 280 1950 220 {lab=vcas}
N 1950 220 1890 220 {lab=vcas}
N 2350 170 2350 100 {lab=ibias}
N 2350 100 2430 100 {lab=ibias}
N 2310 200 2270 200 {lab=pd}
N 2350 200 2410 200 {lab=vss}
N 2350 230 2350 400 {lab=vss}
N 2750 170 2750 100 {lab=vcas}
N 2750 100 2830 100 {lab=vcas}
N 2710 200 2670 200 {lab=pd}
N 2750 200 2810 200 {lab=vss}
N 2750 230 2750 400 {lab=vss}
N 3200 -480 3200 -640 {lab=vdda}
N 3160 -450 3120 -450 {lab=fcb}
N 3200 -450 3260 -450 {lab=vdda}
N 3200 -420 3200 -350 {lab=fn}
N 3200 -350 3200 -280 {lab=fn}
N 3180 -250 3120 -250 {lab=vss}
N 3200 -220 3200 -150 {lab=ibias}
N 3200 -150 3280 -150 {lab=ibias}
N 3600 -480 3600 -640 {lab=vdda}
N 3560 -450 3520 -450 {lab=fcb}
N 3600 -450 3660 -450 {lab=vdda}
N 3600 -420 3600 -350 {lab=fcc}
N 3600 -350 3600 -280 {lab=fcc}
N 3580 -250 3520 -250 {lab=vss}
N 3600 -220 3600 -150 {lab=vcas}
N 3600 -150 3680 -150 {lab=vcas}
N 3960 200 3920 200 {lab=fc}
N 4000 200 4060 200 {lab=vss}
N 4000 230 4000 400 {lab=vss}
N 4000 -30 4000 -100 {lab=vbp}
N 4000 -100 4080 -100 {lab=vbp}
N 4000 30 4000 100 {lab=fp}
N 4000 100 4000 170 {lab=fp}
N 3980 0 3920 0 {lab=vss}
N -300 -640 200 -640 {lab=vdda}
N 200 -640 600 -640 {lab=vdda}
N 600 -640 1100 -640 {lab=vdda}
N 1100 -640 1600 -640 {lab=vdda}
N 1600 -640 3200 -640 {lab=vdda}
N 3200 -640 3600 -640 {lab=vdda}
N 3600 -640 4300 -640 {lab=vdda}
N -300 400 0 400 {lab=vss}
N 0 400 600 400 {lab=vss}
N 600 400 1100 400 {lab=vss}
N 1100 400 1600 400 {lab=vss}
N 1600 400 1950 400 {lab=vss}
N 1950 400 2350 400 {lab=vss}
N 2350 400 2750 400 {lab=vss}
N 2750 400 4000 400 {lab=vss}
N 4000 400 4300 400 {lab=vss}
N 200 -640 200 -630 {lab=vdda}
N 180 -600 160 -600 {lab=vss}
N 200 -570 200 -560 {lab=rr1}
N 180 -530 160 -530 {lab=vss}
N 200 -500 200 -490 {lab=rr2}
N 180 -460 160 -460 {lab=vss}
N 200 -430 200 -420 {lab=rr3}
N 180 -390 160 -390 {lab=vss}
N 200 -360 200 -350 {lab=rr4}
N 180 -320 160 -320 {lab=vss}
N 200 -290 200 -280 {lab=rr5}
N 180 -250 160 -250 {lab=vss}
N 200 -220 200 -210 {lab=rr6}
N 180 -180 160 -180 {lab=vss}
N 200 -150 200 -140 {lab=rr7}
N 180 -110 160 -110 {lab=vss}
N 200 -80 200 -70 {lab=rr8}
N 180 -40 160 -40 {lab=vss}
N 200 -10 200 0 {lab=rr9}
N 180 30 160 30 {lab=vss}
N 200 60 200 80 {lab=xr}
C {devices/iopin.sym} -300 -640 0 1 {name=p1 lab=vdda}
C {devices/iopin.sym} -300 400 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 140 0 0 {name=p3 lab=ibias}
C {devices/ipin.sym} -200 -300 0 0 {name=p4 lab=pd}
C {devices/ipin.sym} -200 -240 0 0 {name=p5 lab=fc}
C {devices/ipin.sym} -200 -180 0 0 {name=p6 lab=fcb}
C {devices/opin.sym} 4400 -300 0 0 {name=p7 lab=vbp}
C {devices/opin.sym} 4400 -240 0 0 {name=p8 lab=vcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -20 200 0 0 {name=MND
W=2
L=0.5
nf=2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 200 0 0 {name=M1R
W=18
L=0.5
nf=18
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 -100 0 0 {name=M2R
W=2.5
L=0.15
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -400 0 0 {name=MPD
W=4.31
L=0.15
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
C {sky130_fd_pr/res_high_po.sym} 1100 -400 2 1 {name=RC
W=0.69
L=100
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 -100 0 0 {name=MCA
W=4
L=0.5
nf=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1080 200 0 0 {name=MCB
W=4
L=0.5
nf=1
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
C {sky130_fd_pr/pfet_01v8.sym} 1600 -560 3 0 {name=CBP
W=160
L=4
nf=16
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1600 300 1 0 {name=CBN
W=40
L=4
nf=4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1950 300 1 0 {name=CCS
W=160
L=4
nf=16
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
C {sky130_fd_pr/nfet_01v8.sym} 2330 200 0 0 {name=SN
W=2
L=0.15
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
C {sky130_fd_pr/nfet_01v8.sym} 2730 200 0 0 {name=SC
W=2
L=0.15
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
C {sky130_fd_pr/pfet_01v8.sym} 3180 -450 0 0 {name=FN
W=4
L=0.15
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
C {sky130_fd_pr/res_high_po.sym} 3200 -250 2 1 {name=RFN
W=0.69
L=24
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -450 0 0 {name=FC
W=4
L=0.15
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
C {sky130_fd_pr/res_high_po.sym} 3600 -250 2 1 {name=RFC
W=0.69
L=12
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8.sym} 3980 200 0 0 {name=FP
W=4
L=0.15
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
C {sky130_fd_pr/res_high_po.sym} 4000 0 2 1 {name=RFP
W=0.69
L=12
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 60 200 0 1 {name=p9 lab=vss}
C {devices/lab_pin.sym} 520 200 0 0 {name=p10 lab=ibias}
C {devices/lab_pin.sym} 660 200 0 1 {name=p11 lab=vss}
C {devices/lab_pin.sym} 520 -100 0 0 {name=p12 lab=vcas}
C {devices/lab_pin.sym} 660 -100 0 1 {name=p13 lab=vss}
C {devices/lab_wire.sym} 420 80 0 0 {name=p15 lab=xr}
C {devices/lab_pin.sym} 660 -400 0 1 {name=p16 lab=vdda}
C {devices/lab_pin.sym} 680 -200 0 1 {name=p17 lab=vbp}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=p18 lab=vss}
C {devices/lab_pin.sym} 1180 -250 0 1 {name=p19 lab=vcas}
C {devices/lab_pin.sym} 1160 -100 0 1 {name=p20 lab=vss}
C {devices/lab_wire.sym} 1100 40 0 0 {name=p21 lab=nca}
C {devices/lab_pin.sym} 1160 200 0 1 {name=p22 lab=vss}
C {devices/lab_pin.sym} 1540 -480 0 0 {name=p23 lab=vbp}
C {devices/lab_pin.sym} 1540 220 0 0 {name=p24 lab=ibias}
C {devices/lab_pin.sym} 1890 220 0 0 {name=p25 lab=vcas}
C {devices/lab_pin.sym} 2430 100 0 1 {name=p26 lab=ibias}
C {devices/lab_pin.sym} 2270 200 0 0 {name=p27 lab=pd}
C {devices/lab_pin.sym} 2410 200 0 1 {name=p28 lab=vss}
C {devices/lab_pin.sym} 2830 100 0 1 {name=p29 lab=vcas}
C {devices/lab_pin.sym} 2670 200 0 0 {name=p30 lab=pd}
C {devices/lab_pin.sym} 2810 200 0 1 {name=p31 lab=vss}
C {devices/lab_pin.sym} 3120 -450 0 0 {name=p32 lab=fcb}
C {devices/lab_pin.sym} 3260 -450 0 1 {name=p33 lab=vdda}
C {devices/lab_wire.sym} 3200 -350 0 0 {name=p34 lab=fn}
C {devices/lab_pin.sym} 3120 -250 0 0 {name=p35 lab=vss}
C {devices/lab_pin.sym} 3280 -150 0 1 {name=p36 lab=ibias}
C {devices/lab_pin.sym} 3520 -450 0 0 {name=p37 lab=fcb}
C {devices/lab_pin.sym} 3660 -450 0 1 {name=p38 lab=vdda}
C {devices/lab_wire.sym} 3600 -350 0 0 {name=p39 lab=fcc}
C {devices/lab_pin.sym} 3520 -250 0 0 {name=p40 lab=vss}
C {devices/lab_pin.sym} 3680 -150 0 1 {name=p41 lab=vcas}
C {devices/lab_pin.sym} 3920 200 0 0 {name=p42 lab=fc}
C {devices/lab_pin.sym} 4060 200 0 1 {name=p43 lab=vss}
C {devices/lab_pin.sym} 4080 -100 0 1 {name=p44 lab=vbp}
C {devices/lab_wire.sym} 4000 100 0 0 {name=p45 lab=fp}
C {devices/lab_pin.sym} 3920 0 0 0 {name=p46 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2730 -200 0 0 {name=SP
W=2
L=0.15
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
C {devices/lab_pin.sym} 2830 -300 0 1 {name=p60 lab=vbp}
C {devices/lab_pin.sym} 2670 -200 0 0 {name=p61 lab=pd}
C {devices/lab_pin.sym} 2810 -200 0 1 {name=p62 lab=vss}
C {devices/lab_pin.sym} 2830 -100 0 1 {name=p63 lab=vdda}
C {sky130_fd_pr/res_high_po.sym} 200 -600 2 1 {name=R1R1
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -600 0 0 {name=p70 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 -530 2 1 {name=R1R2
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -530 0 0 {name=p71 lab=vss}
C {devices/lab_wire.sym} 200 -565 0 0 {name=p81 lab=rr1}
C {sky130_fd_pr/res_high_po.sym} 200 -460 2 1 {name=R1R3
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -460 0 0 {name=p72 lab=vss}
C {devices/lab_wire.sym} 200 -495 0 0 {name=p82 lab=rr2}
C {sky130_fd_pr/res_high_po.sym} 200 -390 2 1 {name=R1R4
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -390 0 0 {name=p73 lab=vss}
C {devices/lab_wire.sym} 200 -425 0 0 {name=p83 lab=rr3}
C {sky130_fd_pr/res_high_po.sym} 200 -320 2 1 {name=R1R5
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -320 0 0 {name=p74 lab=vss}
C {devices/lab_wire.sym} 200 -355 0 0 {name=p84 lab=rr4}
C {sky130_fd_pr/res_high_po.sym} 200 -250 2 1 {name=R1R6
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -250 0 0 {name=p75 lab=vss}
C {devices/lab_wire.sym} 200 -285 0 0 {name=p85 lab=rr5}
C {sky130_fd_pr/res_high_po.sym} 200 -180 2 1 {name=R1R7
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -180 0 0 {name=p76 lab=vss}
C {devices/lab_wire.sym} 200 -215 0 0 {name=p86 lab=rr6}
C {sky130_fd_pr/res_high_po.sym} 200 -110 2 1 {name=R1R8
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -110 0 0 {name=p77 lab=vss}
C {devices/lab_wire.sym} 200 -145 0 0 {name=p87 lab=rr7}
C {sky130_fd_pr/res_high_po.sym} 200 -40 2 1 {name=R1R9
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 -40 0 0 {name=p78 lab=vss}
C {devices/lab_wire.sym} 200 -75 0 0 {name=p88 lab=rr8}
C {sky130_fd_pr/res_high_po.sym} 200 30 2 1 {name=R1R10
W=1.41
L=10.88
model=res_high_po
spiceprefix=X
mult=1
}
C {devices/lab_pin.sym} 160 30 0 0 {name=p79 lab=vss}
C {devices/lab_wire.sym} 200 -5 0 0 {name=p89 lab=rr9}
