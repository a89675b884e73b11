v {xschem version=3.4.5 file_version=1.2
}
G {}
K {}
V {}
S {}
E {}
T {StrongARM sampler with NOR latch} -500 -720 0 0 0.5 0.5 {}
C {devices/ipin.sym} -500 -600 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -500 -560 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -500 -520 0 0 {name=p3 lab=clk}
C {devices/ipin.sym} -500 -480 0 0 {name=p4 lab=pbias}
C {devices/opin.sym} -440 -440 0 0 {name=p5 lab=q}
C {devices/iopin.sym} -500 -400 0 1 {name=p6 lab=vdd}
C {devices/iopin.sym} -500 -360 0 1 {name=p7 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 -600 0 0 {name=M1 L=1 W=16 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad=2.32 as=2.9 pd=18.32 ps=22.9 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {eight bias diodes, 80 uA for a sharp aperture} -80 -680 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -630 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -20 -600 0 0 {name=l2 lab=pbias}
C {devices/lab_pin.sym} 20 -600 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 -570 0 1 {name=l4 lab=source}
C {sky130_fd_pr/pfet_01v8.sym} 0 -480 0 0 {name=M2 L=0.15 W=8 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {W=8 keeps the switch drop small at 1.62 V} 60 -500 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 20 -510 0 1 {name=l5 lab=source}
C {devices/lab_pin.sym} -20 -480 0 0 {name=l6 lab=clkb}
C {devices/lab_pin.sym} 20 -480 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 20 -450 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8.sym} -100 -340 0 0 {name=M3 L=0.6 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {area for 14 mV offset sigma, about 5 fF on the ring node} -200 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -370 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} -120 -340 0 0 {name=l10 lab=inp}
C {devices/lab_pin.sym} -80 -340 0 1 {name=l11 lab=tail}
C {devices/lab_pin.sym} -80 -310 0 1 {name=l12 lab=xp}
C {sky130_fd_pr/pfet_01v8.sym} 100 -340 0 0 {name=M4 L=0.6 W=1.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -370 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 80 -340 0 0 {name=l14 lab=inn}
C {devices/lab_pin.sym} 120 -340 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 120 -310 0 1 {name=l16 lab=xn}
C {sky130_fd_pr/pfet_01v8.sym} -100 -220 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum, regeneration only} -60 -270 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -250 0 1 {name=l17 lab=xp}
C {devices/lab_pin.sym} -120 -220 0 0 {name=l18 lab=outp}
C {devices/lab_pin.sym} -80 -220 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} -80 -190 0 1 {name=l20 lab=outn}
C {sky130_fd_pr/pfet_01v8.sym} 100 -220 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l21 lab=xn}
C {devices/lab_pin.sym} 80 -220 0 0 {name=l22 lab=outn}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 120 -190 0 1 {name=l24 lab=outp}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {minimum, regeneration only} -60 -150 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -80 -130 0 1 {name=l25 lab=outn}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l26 lab=outp}
C {devices/lab_pin.sym} -80 -100 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} -80 -70 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 -100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l29 lab=outp}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l30 lab=outn}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -340 0 0 {name=M9 L=0.3 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {above minimum so the four resets release evenly} 260 -400 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -370 0 1 {name=l33 lab=xp}
C {devices/lab_pin.sym} 280 -340 0 0 {name=l34 lab=clkb}
C {devices/lab_pin.sym} 320 -340 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 320 -310 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -340 0 0 {name=M10 L=0.3 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -370 0 1 {name=l37 lab=xn}
C {devices/lab_pin.sym} 420 -340 0 0 {name=l38 lab=clkb}
C {devices/lab_pin.sym} 460 -340 0 1 {name=l39 lab=vss}
C {devices/lab_pin.sym} 460 -310 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 300 -220 0 0 {name=M11 L=0.3 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l41 lab=outp}
C {devices/lab_pin.sym} 280 -220 0 0 {name=l42 lab=clkb}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 320 -190 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 440 -220 0 0 {name=M12 L=0.3 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -250 0 1 {name=l45 lab=outn}
C {devices/lab_pin.sym} 420 -220 0 0 {name=l46 lab=clkb}
C {devices/lab_pin.sym} 460 -220 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 460 -190 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 -600 0 0 {name=M13 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
T {NAND of clkd2 and lateb, minimum L for a sharp clkb edge} 360 -560 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 320 -630 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 280 -600 0 0 {name=l50 lab=clkd4}
C {devices/lab_pin.sym} 320 -600 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 320 -570 0 1 {name=l52 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 300 -480 0 0 {name=M14 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -510 0 1 {name=l53 lab=clkb}
C {devices/lab_pin.sym} 280 -480 0 0 {name=l54 lab=clkd4}
C {devices/lab_pin.sym} 320 -480 0 1 {name=l55 lab=vss}
C {devices/lab_pin.sym} 320 -450 0 1 {name=l56 lab=stack}
T {NOR latch holds q while both outputs reset low} 600 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=M15 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -630 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 680 -600 0 0 {name=l58 lab=outn}
C {devices/lab_pin.sym} 720 -600 0 1 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 720 -570 0 1 {name=l60 lab=stackq}
C {sky130_fd_pr/pfet_01v8.sym} 700 -480 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -510 0 1 {name=l61 lab=stackq}
C {devices/lab_pin.sym} 680 -480 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 720 -480 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 720 -450 0 1 {name=l64 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 700 -360 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -390 0 1 {name=l65 lab=q}
C {devices/lab_pin.sym} 680 -360 0 0 {name=l66 lab=outn}
C {devices/lab_pin.sym} 720 -360 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 720 -330 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 840 -360 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 -390 0 1 {name=l69 lab=q}
C {devices/lab_pin.sym} 820 -360 0 0 {name=l70 lab=qb}
C {devices/lab_pin.sym} 860 -360 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 860 -330 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -600 0 0 {name=M19 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -630 0 1 {name=l73 lab=vdd}
C {devices/lab_pin.sym} 980 -600 0 0 {name=l74 lab=outp}
C {devices/lab_pin.sym} 1020 -600 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1020 -570 0 1 {name=l76 lab=stackqb}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -480 0 0 {name=M20 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -510 0 1 {name=l77 lab=stackqb}
C {devices/lab_pin.sym} 980 -480 0 0 {name=l78 lab=q}
C {devices/lab_pin.sym} 1020 -480 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1020 -450 0 1 {name=l80 lab=qb}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -360 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1020 -390 0 1 {name=l81 lab=qb}
C {devices/lab_pin.sym} 980 -360 0 0 {name=l82 lab=outp}
C {devices/lab_pin.sym} 1020 -360 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1020 -330 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1140 -360 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 -390 0 1 {name=l85 lab=qb}
C {devices/lab_pin.sym} 1120 -360 0 0 {name=l86 lab=q}
C {devices/lab_pin.sym} 1160 -360 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 1160 -330 0 1 {name=l88 lab=vss}
T {long L delays the decision past the capture hold time} 300 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -820 0 0 {name=M23 L=1.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -850 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 280 -820 0 0 {name=l90 lab=clk}
C {devices/lab_pin.sym} 320 -820 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 320 -790 0 1 {name=l92 lab=clkd1}
C {sky130_fd_pr/nfet_01v8.sym} 300 -720 0 0 {name=M24 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -750 0 1 {name=l93 lab=clkd1}
C {devices/lab_pin.sym} 280 -720 0 0 {name=l94 lab=clk}
C {devices/lab_pin.sym} 320 -720 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 320 -690 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -820 0 0 {name=M25 L=1.5 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -850 0 1 {name=l97 lab=vdd}
C {devices/lab_pin.sym} 440 -820 0 0 {name=l98 lab=clkd1}
C {devices/lab_pin.sym} 480 -820 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 480 -790 0 1 {name=l100 lab=clkd2}
C {sky130_fd_pr/nfet_01v8.sym} 460 -720 0 0 {name=M26 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -750 0 1 {name=l101 lab=clkd2}
C {devices/lab_pin.sym} 440 -720 0 0 {name=l102 lab=clkd1}
C {devices/lab_pin.sym} 480 -720 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 480 -690 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 440 -600 0 0 {name=M33 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -630 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 420 -600 0 0 {name=l202 lab=lateb}
C {devices/lab_pin.sym} 460 -600 0 1 {name=l203 lab=vdd}
C {devices/lab_pin.sym} 460 -570 0 1 {name=l204 lab=clkb}
C {sky130_fd_pr/nfet_01v8.sym} 440 -480 0 0 {name=M34 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 -510 0 1 {name=l205 lab=stack}
C {devices/lab_pin.sym} 420 -480 0 0 {name=l206 lab=lateb}
C {devices/lab_pin.sym} 460 -480 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 460 -450 0 1 {name=l208 lab=vss}
T {ends evaluation once lateb falls} 500 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -820 0 0 {name=M27 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -850 0 1 {name=l209 lab=vdd}
C {devices/lab_pin.sym} 1380 -820 0 0 {name=l210 lab=clkd4}
C {devices/lab_pin.sym} 1420 -820 0 1 {name=l211 lab=vdd}
C {devices/lab_pin.sym} 1420 -790 0 1 {name=l212 lab=late1}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -720 0 0 {name=M28 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1420 -750 0 1 {name=l213 lab=late1}
C {devices/lab_pin.sym} 1380 -720 0 0 {name=l214 lab=clkd4}
C {devices/lab_pin.sym} 1420 -720 0 1 {name=l215 lab=vss}
C {devices/lab_pin.sym} 1420 -690 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1560 -820 0 0 {name=M29 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -850 0 1 {name=l217 lab=vdd}
C {devices/lab_pin.sym} 1540 -820 0 0 {name=l218 lab=late1}
C {devices/lab_pin.sym} 1580 -820 0 1 {name=l219 lab=vdd}
C {devices/lab_pin.sym} 1580 -790 0 1 {name=l220 lab=late2}
C {sky130_fd_pr/nfet_01v8.sym} 1560 -720 0 0 {name=M30 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -750 0 1 {name=l221 lab=late2}
C {devices/lab_pin.sym} 1540 -720 0 0 {name=l222 lab=late1}
C {devices/lab_pin.sym} 1580 -720 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 1580 -690 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1720 -820 0 0 {name=M31 L=4 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1740 -850 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 1700 -820 0 0 {name=l226 lab=late2}
C {devices/lab_pin.sym} 1740 -820 0 1 {name=l227 lab=vdd}
C {devices/lab_pin.sym} 1740 -790 0 1 {name=l228 lab=lateb}
C {sky130_fd_pr/nfet_01v8.sym} 1720 -720 0 0 {name=M32 L=4 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1740 -750 0 1 {name=l229 lab=lateb}
C {devices/lab_pin.sym} 1700 -720 0 0 {name=l230 lab=late2}
C {devices/lab_pin.sym} 1740 -720 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1740 -690 0 1 {name=l232 lab=vss}
T {a light first stage, then long L for an evaluation window of 8 to 16 ns} 1400 -900 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -1100 0 0 {name=M35 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1130 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 280 -1100 0 0 {name=l234 lab=clkd2}
C {devices/lab_pin.sym} 320 -1100 0 1 {name=l235 lab=vdd}
C {devices/lab_pin.sym} 320 -1070 0 1 {name=l236 lab=clkd3}
C {sky130_fd_pr/nfet_01v8.sym} 300 -1000 0 0 {name=M36 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -1030 0 1 {name=l237 lab=clkd3}
C {devices/lab_pin.sym} 280 -1000 0 0 {name=l238 lab=clkd2}
C {devices/lab_pin.sym} 320 -1000 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 320 -970 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -1100 0 0 {name=M37 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad=0.487 as=0.487 pd=3.94 ps=3.94 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -1130 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 440 -1100 0 0 {name=l242 lab=clkd3}
C {devices/lab_pin.sym} 480 -1100 0 1 {name=l243 lab=vdd}
C {devices/lab_pin.sym} 480 -1070 0 1 {name=l244 lab=clkd4}
C {sky130_fd_pr/nfet_01v8.sym} 460 -1000 0 0 {name=M38 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad=0.244 as=0.244 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -1030 0 1 {name=l245 lab=clkd4}
C {devices/lab_pin.sym} 440 -1000 0 0 {name=l246 lab=clkd3}
C {devices/lab_pin.sym} 480 -1000 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 480 -970 0 1 {name=l248 lab=vss}
T {minimum L to buffer the delayed clock, because the long-channel inverters cannot drive the wiring} 300 -1180 0 0 0.2 0.2 {}
T {cancel the pair's kickback on the ring node, because clkb swings against the tail} 1300 -440 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -360 0 0 {name=C1 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -390 0 1 {name=l249 lab=inp}
C {devices/lab_pin.sym} 1300 -330 0 1 {name=l250 lab=clkb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1440 -360 0 0 {name=C2 model=cap_mim_m3_1 W=1.3 L=1.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1440 -390 0 1 {name=l251 lab=inn}
C {devices/lab_pin.sym} 1440 -330 0 1 {name=l252 lab=clkb}
