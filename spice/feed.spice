* Ring supply feed

.subckt feed vin vring nbias pbias vdd vss
* Sense VRING against the input
xamp vring vin gate nbias vdd vss feed_amp

* Source the ring current
XMP vring gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=120 nf=6 ad=17.4 as=23.2 pd=121.7 ps=162.3 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ weak inversion for gm, 0.3 V headroom at 1.62 V

* Bleed a fixed current from VRING
XMB vss bleed vring vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=78 nf=13 ad=12.18 as=12.18 pd=88.06 ps=88.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ 13 replicas give about 75 uA, wide for 1 mS
XMR replica replica vring vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ one bleed finger
XMS replica nbias vss vss sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ half the nbias unit, 5 uA

* Hold the bleed gate
* The replica sits on VRING itself, so at DC the bleed is a plain mirror with a fixed current. The
* low-pass holds its gate still above about 350 kHz, where it acts as a transconductance on VRING.
XRF replica bleed vss sky130_fd_pr__res_high_po_0p35 L=100 mult=1 m=1 $ 100 kohm
XCF bleed vss sky130_fd_pr__cap_mim_m3_1 W=44 L=44 MF=1 m=1 $ 4 pF

* Estimated wire loads
* The pass device sits at the core's edge, about 60 um from the op-amp
cw_gate gate vss 10f

* Limit VRING above the span
* The limit is 14/17 of vdd. Only a high supply lets VRING reach a wrap, and the ring's speed at a
* given VRING spreads with process, temperature and capacitance more than a threshold or resistor
* level tracks (a threshold level rises in the cold, where the ring is fastest). The ratio clears the
* span at 1.62 V, holds the fastest ring near 6.5 steps at 1.98 V and ignores the resistor corner.
XRL1 vdd divide_1 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1 $ 17 units of 20 kohm, 6 uA at 1.98 V
XRL2 divide_1 divide_2 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL3 divide_2 limit vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL4 limit divide_3 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL5 divide_3 divide_4 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL6 divide_4 divide_5 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL7 divide_5 divide_6 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL8 divide_6 divide_7 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL9 divide_7 divide_8 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL10 divide_8 divide_9 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL11 divide_9 divide_10 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL12 divide_10 divide_11 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL13 divide_11 divide_12 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL14 divide_12 divide_13 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL15 divide_13 divide_14 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL16 divide_14 divide_15 vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1
XRL17 divide_15 vss vss sky130_fd_pr__res_high_po_0p35 L=20 mult=1 m=1

* Copy the bias for the limiter
* A local diode keeps the limiter's swing off nbias, which also sets the op-amp's tail and output sink.
XML_P limit_bias pbias vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ one pbias unit, 10 uA
XML_N limit_bias limit_bias vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ the nbias diode's size

* Compare VRING with the limit
XML_T limit_tail limit_bias vss vss sky130_fd_pr__nfet_01v8 L=4 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ one unit, 10 uA tail
XML_A limit_mirror vring limit_tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ LVT for headroom at 1.62 V, wide for low offset
XML_B vdd limit limit_tail vss sky130_fd_pr__nfet_01v8_lvt L=1 W=10 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ matches XML_A
XML_D limit_mirror limit_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ mirror unit
XML_O limit_out limit_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=44 nf=11 ad=6.38 as=7.54 pd=46.06 ps=52.66 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ 11 units, 110 uA with the whole tail

* Lift the pass gate past the op-amp's sink
* limit_out stays low until the mirror passes the 40 uA sink, so the limiter is off inside the span.
* Above that the diode lifts the pass gate against the op-amp's own 40 uA output sink.
XML_K limit_out limit_bias vss vss sky130_fd_pr__nfet_01v8 L=4 W=16 nf=4 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ four units, 40 uA dead zone
XML_C gate gate limit_out vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 $ small, so it adds little to the pass gate
* The capacitor holds the limiting loop's crossover below 20 MHz, and it loads the pass gate only
* while the diode conducts.
XCL1 limit_out vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1 $ four units of 1.5 pF
XCL2 limit_out vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
XCL3 limit_out vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
XCL4 limit_out vss sky130_fd_pr__cap_mim_m3_1 W=27 L=27 MF=1 m=1
.ends
