v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {enable buffer} 100 -560 0 0 0.4 0.4 {}
T {light load on en} 220 -40 0 0 0.3 0.3 {}
T {drives the header
driver and one-shot} 620 -40 0 0 0.3 0.3 {}
T {pd level to the
bias switches} 1020 -40 0 0 0.3 0.3 {}
T {header and driver} 1400 -560 0 0 0.4 0.4 {}
T {12 pF of header
gate in a few ns} 1520 -40 0 0 0.3 0.3 {}
T {6 mV at 3.9 mA at ss_cold,
L = 0.25 for low leakage at ff_hot} 2000 -270 0 0 0.3 0.3 {}
T {one-shot pulse} 2300 -560 0 0 0.4 0.4 {}
T {about 140 kOhm} 2420 -280 0 0 0.3 0.3 {}
T {pulse near 100 ns} 2340 150 0 0 0.3 0.3 {}
T {empties the cap
in power-down} 2700 70 0 0 0.3 0.3 {}
T {delayed enable
inverted} 3020 -40 0 0 0.3 0.3 {}
T {eni and not dly
give the pulse} 3520 40 0 0 0.3 0.3 {}
T {active-high pulse
for the nfet pull-down} 4120 -40 0 0 0.3 0.3 {}
T {about 7 pF on
the switched supply} 1960 60 0 0 0.3 0.3 {}
N 200 -330 200 -440 {lab=vdd}
N 200 -70 200 240 {lab=vss}
N 200 -300 260 -300 {lab=vdd}
N 200 -100 260 -100 {lab=vss}
N 200 -270 200 -200 {lab=enb}
N 200 -200 200 -130 {lab=enb}
N 160 -300 140 -300 {lab=en}
N 140 -300 140 -200 {lab=en}
N 140 -200 140 -100 {lab=en}
N 140 -100 160 -100 {lab=en}
N -200 -200 140 -200 {lab=en}
N 200 -200 380 -200 {lab=enb}
N 380 -200 540 -200 {lab=enb}
N 600 -330 600 -440 {lab=vdd}
N 600 -70 600 240 {lab=vss}
N 600 -300 660 -300 {lab=vdd}
N 600 -100 660 -100 {lab=vss}
N 600 -270 600 -200 {lab=eni}
N 600 -200 600 -130 {lab=eni}
N 560 -300 540 -300 {lab=enb}
N 540 -300 540 -200 {lab=enb}
N 540 -200 540 -100 {lab=enb}
N 540 -100 560 -100 {lab=enb}
N 600 -200 780 -200 {lab=eni}
N 780 -200 940 -200 {lab=eni}
N 1000 -330 1000 -440 {lab=vdd}
N 1000 -70 1000 240 {lab=vss}
N 1000 -300 1060 -300 {lab=vdd}
N 1000 -100 1060 -100 {lab=vss}
N 1000 -270 1000 -200 {lab=pd}
N 1000 -200 1000 -130 {lab=pd}
N 960 -300 940 -300 {lab=eni}
N 940 -300 940 -200 {lab=eni}
N 940 -200 940 -100 {lab=eni}
N 940 -100 960 -100 {lab=eni}
N 1000 -200 1080 -200 {lab=pd}
N 1500 -330 1500 -440 {lab=vdd}
N 1500 -70 1500 240 {lab=vss}
N 1500 -300 1560 -300 {lab=vdd}
N 1500 -100 1560 -100 {lab=vss}
N 1500 -270 1500 -200 {lab=hg}
N 1500 -200 1500 -130 {lab=hg}
N 1460 -300 1440 -300 {lab=eni}
N 1440 -300 1440 -200 {lab=eni}
N 1440 -200 1440 -100 {lab=eni}
N 1440 -100 1460 -100 {lab=eni}
N 1440 -200 1400 -200 {lab=eni}
N 1500 -200 1650 -200 {lab=hg}
N 1650 -200 1800 -200 {lab=hg}
N 1800 -200 1800 -300 {lab=hg}
N 1800 -300 1860 -300 {lab=hg}
N 1900 -330 1900 -440 {lab=vdd}
N 1900 -300 1960 -300 {lab=vdd}
N 1900 -270 1900 -150 {lab=vdda}
N 1900 -150 1900 80 {lab=vdda}
N 1900 -150 1980 -150 {lab=vdda}
N 2300 -280 2300 -340 {lab=eni}
N 2300 -340 2240 -340 {lab=eni}
N 2280 -250 2240 -250 {lab=vss}
N 2300 -220 2300 -100 {lab=dly}
N 2300 -100 2300 80 {lab=dly}
N 2300 -100 2450 -100 {lab=dly}
N 2450 -100 2600 -100 {lab=dly}
N 2270 120 2300 120 {lab=vss}
N 2300 120 2330 120 {lab=vss}
N 2300 120 2300 240 {lab=vss}
N 2600 -100 2600 70 {lab=dly}
N 2560 100 2520 100 {lab=enb}
N 2600 100 2660 100 {lab=vss}
N 2600 130 2600 240 {lab=vss}
N 3000 -330 3000 -440 {lab=vdd}
N 3000 -70 3000 240 {lab=vss}
N 3000 -300 3060 -300 {lab=vdd}
N 3000 -100 3060 -100 {lab=vss}
N 3000 -270 3000 -200 {lab=dlyb}
N 3000 -200 3000 -130 {lab=dlyb}
N 2960 -300 2940 -300 {lab=dly}
N 2940 -300 2940 -200 {lab=dly}
N 2940 -200 2940 -100 {lab=dly}
N 2940 -100 2960 -100 {lab=dly}
N 3000 -200 3080 -200 {lab=dlyb}
N 2940 -200 2900 -200 {lab=dly}
N 3400 -330 3400 -440 {lab=vdd}
N 3400 -300 3460 -300 {lab=vdd}
N 3700 -330 3700 -440 {lab=vdd}
N 3700 -300 3760 -300 {lab=vdd}
N 3400 -100 3460 -100 {lab=vss}
N 3400 100 3460 100 {lab=vss}
N 3400 130 3400 240 {lab=vss}
N 3360 -300 3320 -300 {lab=eni}
N 3360 -100 3320 -100 {lab=eni}
N 3660 -300 3620 -300 {lab=dlyb}
N 3360 100 3320 100 {lab=dlyb}
N 3400 -270 3400 -200 {lab=fcb}
N 3400 -200 3400 -130 {lab=fcb}
N 3400 -200 3550 -200 {lab=fcb}
N 3550 -200 3700 -200 {lab=fcb}
N 3700 -200 3700 -270 {lab=fcb}
N 3400 -70 3400 0 {lab=nn}
N 3400 0 3400 70 {lab=nn}
N 4100 -330 4100 -440 {lab=vdd}
N 4100 -70 4100 240 {lab=vss}
N 4100 -300 4160 -300 {lab=vdd}
N 4100 -100 4160 -100 {lab=vss}
N 4100 -270 4100 -200 {lab=fc}
N 4100 -200 4100 -130 {lab=fc}
N 4060 -300 4040 -300 {lab=fcb}
N 4040 -300 4040 -200 {lab=fcb}
N 4040 -200 4040 -100 {lab=fcb}
N 4040 -100 4060 -100 {lab=fcb}
N 4100 -200 4180 -200 {lab=fc}
N 4040 -200 4000 -200 {lab=fcb}
N 1870 120 1900 120 {lab=vss}
N 1900 120 1930 120 {lab=vss}
N 1900 120 1900 240 {lab=vss}
N -300 -440 200 -440 {lab=vdd}
N 200 -440 600 -440 {lab=vdd}
N 600 -440 1000 -440 {lab=vdd}
N 1000 -440 1500 -440 {lab=vdd}
N 1500 -440 1900 -440 {lab=vdd}
N 1900 -440 3000 -440 {lab=vdd}
N 3000 -440 3400 -440 {lab=vdd}
N 3400 -440 3700 -440 {lab=vdd}
N 3700 -440 4100 -440 {lab=vdd}
N 4100 -440 4400 -440 {lab=vdd}
N -300 240 200 240 {lab=vss}
N 200 240 600 240 {lab=vss}
N 600 240 1000 240 {lab=vss}
N 1000 240 1500 240 {lab=vss}
N 1500 240 1900 240 {lab=vss}
N 1900 240 2300 240 {lab=vss}
N 2300 240 2600 240 {lab=vss}
N 2600 240 3000 240 {lab=vss}
N 3000 240 3400 240 {lab=vss}
N 3400 240 4100 240 {lab=vss}
N 4100 240 4400 240 {lab=vss}
C {devices/iopin.sym} -300 -440 0 1 {name=p1 lab=vdd}
C {devices/iopin.sym} -300 240 0 1 {name=p2 lab=vss}
C {devices/ipin.sym} -200 -200 0 0 {name=p3 lab=en}
C {devices/opin.sym} 4500 -300 0 0 {name=p4 lab=vdda}
C {devices/opin.sym} 4500 -240 0 0 {name=p5 lab=pd}
C {devices/opin.sym} 4500 -180 0 0 {name=p6 lab=fc}
C {devices/opin.sym} 4500 -120 0 0 {name=p7 lab=fcb}
C {sky130_fd_pr/pfet_01v8.sym} 180 -300 0 0 {name=I1P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 180 -100 0 0 {name=I1N
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 580 -300 0 0 {name=I2P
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
C {sky130_fd_pr/nfet_01v8.sym} 580 -100 0 0 {name=I2N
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
C {sky130_fd_pr/pfet_01v8.sym} 980 -300 0 0 {name=I3P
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
C {sky130_fd_pr/nfet_01v8.sym} 980 -100 0 0 {name=I3N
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
C {sky130_fd_pr/pfet_01v8.sym} 1480 -300 0 0 {name=I4P
W=16
L=0.15
nf=4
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
C {sky130_fd_pr/nfet_01v8.sym} 1480 -100 0 0 {name=I4N
W=8
L=0.15
nf=2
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
C {sky130_fd_pr/pfet_01v8.sym} 1880 -300 0 0 {name=MH
W=4800
L=0.25
nf=480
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
C {sky130_fd_pr/res_high_po.sym} 2300 -250 2 1 {name=RD
W=0.35
L=150
model=res_high_po
spiceprefix=X
mult=1
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 100 1 0 {name=CD
W=16
L=8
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
C {sky130_fd_pr/nfet_01v8.sym} 2580 100 0 0 {name=SD
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 2980 -300 0 0 {name=I5P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 2980 -100 0 0 {name=I5N
W=1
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
C {sky130_fd_pr/pfet_01v8.sym} 3380 -300 0 0 {name=NAP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/pfet_01v8.sym} 3680 -300 0 0 {name=NBP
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 3380 -100 0 0 {name=NAN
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
C {sky130_fd_pr/nfet_01v8.sym} 3380 100 0 0 {name=NBN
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
C {sky130_fd_pr/pfet_01v8.sym} 4080 -300 0 0 {name=I6P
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
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8.sym} 4080 -100 0 0 {name=I6N
W=1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 100 1 0 {name=CVA
W=200
L=4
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
C {devices/lab_pin.sym} 260 -300 0 1 {name=p8 lab=vdd}
C {devices/lab_pin.sym} 260 -100 0 1 {name=p9 lab=vss}
C {devices/lab_wire.sym} 380 -200 0 0 {name=p10 lab=enb}
C {devices/lab_pin.sym} 660 -300 0 1 {name=p11 lab=vdd}
C {devices/lab_pin.sym} 660 -100 0 1 {name=p12 lab=vss}
C {devices/lab_wire.sym} 780 -200 0 0 {name=p13 lab=eni}
C {devices/lab_pin.sym} 1060 -300 0 1 {name=p14 lab=vdd}
C {devices/lab_pin.sym} 1060 -100 0 1 {name=p15 lab=vss}
C {devices/lab_pin.sym} 1080 -200 0 1 {name=p16 lab=pd}
C {devices/lab_pin.sym} 1560 -300 0 1 {name=p17 lab=vdd}
C {devices/lab_pin.sym} 1560 -100 0 1 {name=p18 lab=vss}
C {devices/lab_pin.sym} 1400 -200 0 0 {name=p19 lab=eni}
C {devices/lab_wire.sym} 1650 -200 0 0 {name=p20 lab=hg}
C {devices/lab_pin.sym} 1960 -300 0 1 {name=p21 lab=vdd}
C {devices/lab_pin.sym} 1980 -150 0 1 {name=p22 lab=vdda}
C {devices/lab_pin.sym} 2240 -340 0 0 {name=p23 lab=eni}
C {devices/lab_pin.sym} 2240 -250 0 0 {name=p24 lab=vss}
C {devices/lab_wire.sym} 2450 -100 0 0 {name=p25 lab=dly}
C {devices/lab_pin.sym} 2520 100 0 0 {name=p26 lab=enb}
C {devices/lab_pin.sym} 2660 100 0 1 {name=p27 lab=vss}
C {devices/lab_pin.sym} 3060 -300 0 1 {name=p28 lab=vdd}
C {devices/lab_pin.sym} 3060 -100 0 1 {name=p29 lab=vss}
C {devices/lab_pin.sym} 3080 -200 0 1 {name=p30 lab=dlyb}
C {devices/lab_pin.sym} 2900 -200 0 0 {name=p31 lab=dly}
C {devices/lab_pin.sym} 3460 -300 0 1 {name=p32 lab=vdd}
C {devices/lab_pin.sym} 3760 -300 0 1 {name=p33 lab=vdd}
C {devices/lab_pin.sym} 3460 -100 0 1 {name=p34 lab=vss}
C {devices/lab_pin.sym} 3460 100 0 1 {name=p35 lab=vss}
C {devices/lab_pin.sym} 3320 -300 0 0 {name=p36 lab=eni}
C {devices/lab_pin.sym} 3320 -100 0 0 {name=p37 lab=eni}
C {devices/lab_pin.sym} 3620 -300 0 0 {name=p38 lab=dlyb}
C {devices/lab_pin.sym} 3320 100 0 0 {name=p39 lab=dlyb}
C {devices/lab_wire.sym} 3550 -200 0 0 {name=p40 lab=fcb}
C {devices/lab_wire.sym} 3400 0 0 0 {name=p41 lab=nn}
C {devices/lab_pin.sym} 4160 -300 0 1 {name=p42 lab=vdd}
C {devices/lab_pin.sym} 4160 -100 0 1 {name=p43 lab=vss}
C {devices/lab_pin.sym} 4180 -200 0 1 {name=p44 lab=fc}
C {devices/lab_pin.sym} 4000 -200 0 0 {name=p45 lab=fcb}
