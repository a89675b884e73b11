v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {Bias mirror} -160 -300 0 0 0.4 0.4 {}
C {devices/ipin.sym} -200 -200 0 0 {name=p1 lab=ibias}
C {devices/opin.sym} 600 -200 0 0 {name=p2 lab=nbias}
C {devices/opin.sym} 600 -160 0 0 {name=p3 lab=pbias}
C {devices/opin.sym} 600 -120 0 0 {name=p6 lab=tail_bias}
C {devices/iopin.sym} -200 -120 0 1 {name=p4 lab=vdd}
C {devices/iopin.sym} -200 -80 0 1 {name=p5 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1
W=16
L=4
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {wide for a low Vdsat, since pbias leaves M2 only 0.2 V at 1.62 V} 40 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=ibias}
C {devices/lab_pin.sym} -20 100 0 0 {name=l2 lab=ibias}
C {devices/lab_pin.sym} 20 130 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 100 0 1 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=M2
W=16
L=4
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {copies M1 into the pbias diode} 240 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 70 0 1 {name=l5 lab=pbias}
C {devices/lab_pin.sym} 180 100 0 0 {name=l6 lab=ibias}
C {devices/lab_pin.sym} 220 130 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 220 100 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -60 0 0 {name=M3
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {the feed's bias copies this diode} 240 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 220 -90 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 180 -60 0 0 {name=l10 lab=pbias}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l11 lab=pbias}
C {devices/lab_pin.sym} 220 -60 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 -60 0 0 {name=M4
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {copies M3 into the nbias diode} 440 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 -90 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 380 -60 0 0 {name=l14 lab=pbias}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l15 lab=nbias}
C {devices/lab_pin.sym} 420 -60 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M5
W=4
L=4
nf=1
mult=1
ad=1.16
pd=8.58
as=1.16
ps=8.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {unit for every NMOS sink on nbias} 440 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 420 70 0 1 {name=l17 lab=nbias}
C {devices/lab_pin.sym} 380 100 0 0 {name=l18 lab=nbias}
C {devices/lab_pin.sym} 420 130 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 420 100 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M6
W=16
L=4
nf=2
mult=1
ad=2.32
pd=16.58
as=4.64
ps=33.16
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
T {copies M1 into the tail_bias diode} 640 120 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 70 0 1 {name=l21 lab=tail_bias}
C {devices/lab_pin.sym} 580 100 0 0 {name=l22 lab=ibias}
C {devices/lab_pin.sym} 620 130 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 620 100 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 -60 0 0 {name=M7
W=2
L=1
nf=1
mult=1
ad=0.58
pd=4.58
as=0.58
ps=4.58
nrd=0 nrs=0
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
T {sampler tails copy this diode, apart from pbias, so their clock-rate kick stays off nbias} 640 -40 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 620 -90 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 580 -60 0 0 {name=l26 lab=tail_bias}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l27 lab=tail_bias}
C {devices/lab_pin.sym} 620 -60 0 1 {name=l28 lab=vdd}
