v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {detector} 0 -10 0 0 0.35 0.35 {}
C {pfet.sym} 100 90 0 0 {name=Nsp model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 120 60 0 1 {name=l1 lab=det}
C {lab_pin.sym} 80 90 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 120 120 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=vdd}
T {weak high-Vt pull-up, under 1 uA once sense is up} 260 80 0 0 0.2 0.2 {}
C {nfet.sym} 1000 90 0 0 {name=Nsn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 1020 60 0 1 {name=l5 lab=det}
C {lab_pin.sym} 980 90 0 0 {name=l6 lab=sense}
C {lab_pin.sym} 1020 120 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 1020 90 0 1 {name=l8 lab=vss}
T {wins over the pull-up above 0.18 to 0.21 V, under the 0.21 V that sense keeps at 125 C} 1160 80 0 0 0.2 0.2 {}
T {kick} 0 150 0 0 0.35 0.35 {}
C {nfet.sym} 100 250 0 0 {name=Nsi model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 120 220 0 1 {name=l9 lab=kick}
C {lab_pin.sym} 80 250 0 0 {name=l10 lab=det}
C {lab_pin.sym} 120 280 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 120 250 0 1 {name=l12 lab=vss}
T {pulls the PMOS gate line down until the reference runs} 260 240 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=kick}
C {iopin.sym} -300 20 0 0 {name=p2 lab=sense}
C {iopin.sym} -300 40 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p4 lab=vss}
