v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {filter capacitors} 0 -150 0 0 0.3 0.3 {}
C {cap.sym} 0 0 0 0 {name=C1
value=\{cscale*17.6p\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vcp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {17.6 pF per side, integral path of the loop; raised from 15 pF so that the integral gain fell by 0.85 without a lower first-pump current, which raised the static offset} 70 -60 0 0 0.2 0.2 {}
C {cap.sym} 360 0 0 0 {name=C2
value=\{cscale*17.6p\}}
C {lab_pin.sym} 360 -30 0 1 {name=l3 lab=vcn}
C {lab_pin.sym} 360 30 0 1 {name=l4 lab=vss}
T {17.6 pF per side, integral path of the loop; raised from 15 pF so that the integral gain fell by 0.85 without a lower first-pump current, which raised the static offset} 430 -60 0 0 0.2 0.2 {}
T {preset to the common-mode reference} 0 370 0 0 0.3 0.3 {}
C {nfet.sym} 0 520 0 0 {name=N1 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 20 490 0 1 {name=l5 lab=vcp}
C {lab_pin.sym} -20 520 0 0 {name=l6 lab=preset}
C {lab_pin.sym} 20 550 0 1 {name=l7 lab=vcmref}
C {lab_pin.sym} 20 520 0 1 {name=l8 lab=vss}
T {lvt: off-state leakage at 125 C stays far below the pump pulse charge} 70 460 0 0 0.2 0.2 {}
C {pfet.sym} 360 520 0 0 {name=N2 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 380 490 0 1 {name=l9 lab=vcp}
C {lab_pin.sym} 340 520 0 0 {name=l10 lab=presetb}
C {lab_pin.sym} 380 550 0 1 {name=l11 lab=vcmref}
C {lab_pin.sym} 380 520 0 1 {name=l12 lab=vdd}
T {lvt: off-state leakage at 125 C stays far below the pump pulse charge} 430 460 0 0 0.2 0.2 {}
C {nfet.sym} 720 520 0 0 {name=N5 model=nmos_lvt l=20n nfin=8}
C {lab_pin.sym} 740 490 0 1 {name=l13 lab=vcn}
C {lab_pin.sym} 700 520 0 0 {name=l14 lab=preset}
C {lab_pin.sym} 740 550 0 1 {name=l15 lab=vcmref}
C {lab_pin.sym} 740 520 0 1 {name=l16 lab=vss}
T {lvt: off-state leakage at 125 C stays far below the pump pulse charge} 790 460 0 0 0.2 0.2 {}
C {pfet.sym} 1080 520 0 0 {name=N6 model=pmos_lvt l=20n nfin=8}
C {lab_pin.sym} 1100 490 0 1 {name=l17 lab=vcn}
C {lab_pin.sym} 1060 520 0 0 {name=l18 lab=presetb}
C {lab_pin.sym} 1100 550 0 1 {name=l19 lab=vcmref}
C {lab_pin.sym} 1100 520 0 1 {name=l20 lab=vdd}
T {lvt: off-state leakage at 125 C stays far below the pump pulse charge} 1150 460 0 0 0.2 0.2 {}
C {pfet.sym} 1440 520 0 0 {name=N3 model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 1460 490 0 1 {name=l21 lab=presetb}
C {lab_pin.sym} 1420 520 0 0 {name=l22 lab=preset}
C {lab_pin.sym} 1460 550 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 1460 520 0 1 {name=l24 lab=vdd}
T {drives the switch gates only} 1510 460 0 0 0.2 0.2 {}
C {nfet.sym} 1800 520 0 0 {name=N4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 1820 490 0 1 {name=l25 lab=presetb}
C {lab_pin.sym} 1780 520 0 0 {name=l26 lab=preset}
C {lab_pin.sym} 1820 550 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1820 520 0 1 {name=l28 lab=vss}
T {drives the switch gates only} 1870 460 0 0 0.2 0.2 {}
T {dump holder for tail A, follows vcn} 0 890 0 0 0.3 0.3 {}
C {nfet.sym} 0 1040 0 0 {name=N7 model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 20 1010 0 1 {name=l29 lab=hgn}
C {lab_pin.sym} -20 1040 0 0 {name=l30 lab=vcn}
C {lab_pin.sym} 20 1070 0 1 {name=l31 lab=hsn}
C {lab_pin.sym} 20 1040 0 1 {name=l32 lab=vss}
T {senses vcn; 32 fins keep the random holder offset small, because the pump tail node follows dumpn} 70 980 0 0 0.2 0.2 {}
C {nfet.sym} 360 1040 0 0 {name=N8 model=nmos_slvt l=40n nfin=256}
C {lab_pin.sym} 380 1010 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 340 1040 0 0 {name=l34 lab=dumpn}
C {lab_pin.sym} 380 1070 0 1 {name=l35 lab=hsn}
C {lab_pin.sym} 380 1040 0 1 {name=l36 lab=vss}
T {senses dumpn; eight times the vcn side, near the ratio of their currents, so dumpn sits only 17 to 34 mV above vcn and the idle tail switch stays out of saturation} 430 980 0 0 0.2 0.2 {}
C {nfet.sym} 720 1040 0 0 {name=N9 model=nmos_slvt l=40n nfin=44}
C {lab_pin.sym} 740 1010 0 1 {name=l37 lab=hsn}
C {lab_pin.sym} 700 1040 0 0 {name=l38 lab=vbn}
C {lab_pin.sym} 740 1070 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 740 1040 0 1 {name=l40 lab=vss}
T {44 fins draw about two pump tail currents at the pump tail density and track the band} 790 980 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1040 0 0 {name=N10 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1100 1010 0 1 {name=l41 lab=hgn}
C {lab_pin.sym} 1060 1040 0 0 {name=l42 lab=hgn}
C {lab_pin.sym} 1100 1070 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 1100 1040 0 1 {name=l44 lab=vdd}
T {16 fins keep the mirror error small in weak inversion at -40 C} 1150 980 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1040 0 0 {name=N11 model=pmos_slvt l=40n nfin=128}
C {lab_pin.sym} 1460 1010 0 1 {name=l45 lab=dumpn}
C {lab_pin.sym} 1420 1040 0 0 {name=l46 lab=hgn}
C {lab_pin.sym} 1460 1070 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1460 1040 0 1 {name=l48 lab=vdd}
T {eight times the input, so the holder can source the idle tail current with margin for mismatch at -40 C} 1510 980 0 0 0.2 0.2 {}
C {cap.sym} 1800 1040 0 0 {name=C3
value=\{cscale*200f\}}
C {lab_pin.sym} 1800 1010 0 1 {name=l49 lab=dumpn}
C {lab_pin.sym} 1800 1070 0 1 {name=l50 lab=vss}
T {holds dumpn within 10 mV while the tail is away} 1870 980 0 0 0.2 0.2 {}
T {dump holder for tail B, follows vcp} 0 1410 0 0 0.3 0.3 {}
C {nfet.sym} 0 1560 0 0 {name=N12 model=nmos_slvt l=40n nfin=32}
C {lab_pin.sym} 20 1530 0 1 {name=l51 lab=hgp}
C {lab_pin.sym} -20 1560 0 0 {name=l52 lab=vcp}
C {lab_pin.sym} 20 1590 0 1 {name=l53 lab=hsp}
C {lab_pin.sym} 20 1560 0 1 {name=l54 lab=vss}
T {senses vcp; 32 fins keep the random holder offset small, because the pump tail node follows dumpp} 70 1500 0 0 0.2 0.2 {}
C {nfet.sym} 360 1560 0 0 {name=N13 model=nmos_slvt l=40n nfin=256}
C {lab_pin.sym} 380 1530 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 340 1560 0 0 {name=l56 lab=dumpp}
C {lab_pin.sym} 380 1590 0 1 {name=l57 lab=hsp}
C {lab_pin.sym} 380 1560 0 1 {name=l58 lab=vss}
T {senses dumpp; eight times the vcp side, near the ratio of their currents, so dumpp sits only 17 to 34 mV above vcp and the idle tail switch stays out of saturation} 430 1500 0 0 0.2 0.2 {}
C {nfet.sym} 720 1560 0 0 {name=N14 model=nmos_slvt l=40n nfin=44}
C {lab_pin.sym} 740 1530 0 1 {name=l59 lab=hsp}
C {lab_pin.sym} 700 1560 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 740 1590 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 740 1560 0 1 {name=l62 lab=vss}
T {44 fins draw about two pump tail currents at the pump tail density and track the band} 790 1500 0 0 0.2 0.2 {}
C {pfet.sym} 1080 1560 0 0 {name=N15 model=pmos_slvt l=40n nfin=16}
C {lab_pin.sym} 1100 1530 0 1 {name=l63 lab=hgp}
C {lab_pin.sym} 1060 1560 0 0 {name=l64 lab=hgp}
C {lab_pin.sym} 1100 1590 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1100 1560 0 1 {name=l66 lab=vdd}
T {16 fins keep the mirror error small in weak inversion at -40 C} 1150 1500 0 0 0.2 0.2 {}
C {pfet.sym} 1440 1560 0 0 {name=N16 model=pmos_slvt l=40n nfin=128}
C {lab_pin.sym} 1460 1530 0 1 {name=l67 lab=dumpp}
C {lab_pin.sym} 1420 1560 0 0 {name=l68 lab=hgp}
C {lab_pin.sym} 1460 1590 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1460 1560 0 1 {name=l70 lab=vdd}
T {eight times the input, so the holder can source the idle tail current with margin for mismatch at -40 C} 1510 1500 0 0 0.2 0.2 {}
C {cap.sym} 1800 1560 0 0 {name=C4
value=\{cscale*200f\}}
C {lab_pin.sym} 1800 1530 0 1 {name=l71 lab=dumpp}
C {lab_pin.sym} 1800 1590 0 1 {name=l72 lab=vss}
T {holds dumpp within 10 mV while the tail is away} 1870 1500 0 0 0.2 0.2 {}
C {iopin.sym} -400 -100 0 0 {name=p1 lab=vcp}
C {iopin.sym} -400 -80 0 0 {name=p2 lab=vcn}
C {iopin.sym} -400 -60 0 0 {name=p3 lab=dumpp}
C {iopin.sym} -400 -40 0 0 {name=p4 lab=dumpn}
C {iopin.sym} -400 -20 0 0 {name=p5 lab=vcmref}
C {iopin.sym} -400 0 0 0 {name=p6 lab=preset}
C {iopin.sym} -400 20 0 0 {name=p7 lab=vbn}
C {iopin.sym} -400 40 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 60 0 0 {name=p9 lab=vss}
