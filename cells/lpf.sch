v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {filter capacitors} 0 -150 0 0 0.3 0.3 {}
C {cap.sym} 0 0 0 0 {name=C1
value=\{cscale*15p\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {15 pF per side, integral path of the loop} 70 -60 0 0 0.2 0.2 {}
C {cap.sym} 360 0 0 0 {name=C2
value=\{cscale*15p\}}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=vcn}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=vss}
T {15 pF per side, integral path of the loop} 430 -60 0 0 0.2 0.2 {}
T {preset switch} 0 370 0 0 0.3 0.3 {}
C {nfet.sym} 0 520 0 0 {name=N1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 20 490 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} -20 520 0 0 {name=l6 lab=preset}
C {lab_pin.sym} 20 550 0 1 {name=l7 lab=vcn}
C {lab_pin.sym} 20 520 0 1 {name=l8 lab=vss}
T {equalises the filter from 0.3 V apart to 1 mV within 60 ns} 70 460 0 0 0.2 0.2 {}
C {pfet.sym} 360 520 0 0 {name=N2 model=pmos_slvt l=20n nfin=8}
C {lab_pin.sym} 380 490 0 1 {name=l9 lab=vcp}
C {lab_pin.sym} 340 520 0 0 {name=l10 lab=presetb}
C {lab_pin.sym} 380 550 0 1 {name=l11 lab=vcn}
C {lab_pin.sym} 380 520 0 1 {name=l12 lab=vdd}
T {equalises the filter from 0.3 V apart to 1 mV within 60 ns} 430 460 0 0 0.2 0.2 {}
C {pfet.sym} 720 520 0 0 {name=N3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 740 490 0 1 {name=l13 lab=presetb}
C {lab_pin.sym} 700 520 0 0 {name=l14 lab=preset}
C {lab_pin.sym} 740 550 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 740 520 0 1 {name=l16 lab=vdd}
T {drives the switch gate only} 790 460 0 0 0.2 0.2 {}
C {nfet.sym} 1080 520 0 0 {name=N4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1100 490 0 1 {name=l17 lab=presetb}
C {lab_pin.sym} 1060 520 0 0 {name=l18 lab=preset}
C {lab_pin.sym} 1100 550 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 1100 520 0 1 {name=l20 lab=vss}
T {drives the switch gate only} 1150 460 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vcp}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vcn}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=preset}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=vss}
