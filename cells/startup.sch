v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {start-up switch} 0 -10 0 0 0.35 0.35 {}
C {pfet.sym} 100 90 0 0 {name=Nsw model=pmos_rvt l=40n nfin=1}
C {lab_pin.sym} 120 60 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 80 90 0 0 {name=l2 lab=sense}
C {lab_pin.sym} 120 120 0 1 {name=l3 lab=kick}
C {lab_pin.sym} 120 90 0 1 {name=l4 lab=vdd}
T {pulls the PMOS gate line down while sense is near 0 V, so the zero-current state cannot hold; in operation kick sits 0.1 V below sense, so the switch is off and leaks under 0.1 nA; regular Vt for that leakage, one fin still sinks over 0.6 uA at 0.3 V} 260 80 0 0 0.2 0.2 {}
C {iopin.sym} -300 0 0 0 {name=p1 lab=kick}
C {iopin.sym} -300 20 0 0 {name=p2 lab=sense}
C {iopin.sym} -300 40 0 0 {name=p3 lab=vdd}
C {iopin.sym} -300 60 0 0 {name=p4 lab=vss}
