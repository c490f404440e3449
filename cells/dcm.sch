v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Duty-cycle sensor} -400 -300 0 0 0.4 0.4 {}
T {Clock average} -60 -200 0 0 0.3 0.3 {}
C {resistor.sym} 0 0 0 0 {name=Rclk1
value=\{rscale*80k\}}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=clkp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=avg1}
T {first of three RC sections of 0.4 ns; 80 kohm loads clkp by nothing} 110 -10 0 0 0.2 0.2 {}
C {cap.sym} 0 160 0 0 {name=Cclk1
value=\{cscale*5f\}}
C {lab_pin.sym} 0 130 0 1 {name=l3 lab=avg1}
C {lab_pin.sym} 0 190 0 1 {name=l4 lab=vss}
T {first section} 110 150 0 0 0.2 0.2 {}
C {resistor.sym} 0 320 0 0 {name=Rclk2
value=\{rscale*80k\}}
C {lab_pin.sym} 0 290 0 1 {name=l5 lab=avg1}
C {lab_pin.sym} 0 350 0 1 {name=l6 lab=avg2}
T {matches Rclk1} 110 310 0 0 0.2 0.2 {}
C {cap.sym} 0 480 0 0 {name=Cclk2
value=\{cscale*5f\}}
C {lab_pin.sym} 0 450 0 1 {name=l7 lab=avg2}
C {lab_pin.sym} 0 510 0 1 {name=l8 lab=vss}
T {matches Cclk1} 110 470 0 0 0.2 0.2 {}
C {resistor.sym} 0 640 0 0 {name=Rclk3
value=\{rscale*80k\}}
C {lab_pin.sym} 0 610 0 1 {name=l9 lab=avg2}
C {lab_pin.sym} 0 670 0 1 {name=l10 lab=clockside}
T {matches Rclk1; three sections leave 0.2 LSB of ripple at 4.5 GHz at ff} 110 630 0 0 0.2 0.2 {}
C {cap.sym} 0 800 0 0 {name=Cclk3
value=\{cscale*5f\}}
C {lab_pin.sym} 0 770 0 1 {name=l11 lab=clockside}
C {lab_pin.sym} 0 830 0 1 {name=l12 lab=vss}
T {as large as Cdac, so the comparator's kickback is common mode} 110 790 0 0 0.2 0.2 {}
C {resistor.sym} 0 960 0 0 {name=Rshift
value=\{rscale*61.2meg\}}
C {lab_pin.sym} 0 930 0 1 {name=l13 lab=vdd}
C {lab_pin.sym} 0 990 0 1 {name=l14 lab=clockside}
T {255 times the three sections: lifts the clock side by half an LSB} 110 950 0 0 0.2 0.2 {}
T {DAC drivers} 640 -200 0 0 0.3 0.3 {}
C {pfet.sym} 700 0 0 0 {name=Npin6 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 -30 0 1 {name=l15 lab=codeb6}
C {lab_pin.sym} 680 0 0 0 {name=l16 lab=code6}
C {lab_pin.sym} 720 30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 720 0 0 1 {name=l18 lab=vdd}
T {input inverter, minimum} 810 -10 0 0 0.2 0.2 {}
C {nfet.sym} 700 160 0 0 {name=Nnin6 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 130 0 1 {name=l19 lab=codeb6}
C {lab_pin.sym} 680 160 0 0 {name=l20 lab=code6}
C {lab_pin.sym} 720 190 0 1 {name=l21 lab=vss}
C {lab_pin.sym} 720 160 0 1 {name=l22 lab=vss}
T {input inverter, minimum} 810 150 0 0 0.2 0.2 {}
C {pfet.sym} 700 320 0 0 {name=Npleg6 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 720 290 0 1 {name=l23 lab=leg6}
C {lab_pin.sym} 680 320 0 0 {name=l24 lab=codeb6}
C {lab_pin.sym} 720 350 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 720 320 0 1 {name=l26 lab=vdd}
T {12 fins: on-resistance near Nnleg, so the MSB step stays within 0.2 LSB} 810 310 0 0 0.2 0.2 {}
C {nfet.sym} 700 480 0 0 {name=Nnleg6 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 450 0 1 {name=l27 lab=leg6}
C {lab_pin.sym} 680 480 0 0 {name=l28 lab=codeb6}
C {lab_pin.sym} 720 510 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 720 480 0 1 {name=l30 lab=vss}
T {8 fins: about 1 % of 2R} 810 470 0 0 0.2 0.2 {}
C {pfet.sym} 700 640 0 0 {name=Npin5 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 610 0 1 {name=l31 lab=codeb5}
C {lab_pin.sym} 680 640 0 0 {name=l32 lab=code5}
C {lab_pin.sym} 720 670 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 720 640 0 1 {name=l34 lab=vdd}
T {input inverter, minimum} 810 630 0 0 0.2 0.2 {}
C {nfet.sym} 700 800 0 0 {name=Nnin5 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 770 0 1 {name=l35 lab=codeb5}
C {lab_pin.sym} 680 800 0 0 {name=l36 lab=code5}
C {lab_pin.sym} 720 830 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 720 800 0 1 {name=l38 lab=vss}
T {input inverter, minimum} 810 790 0 0 0.2 0.2 {}
C {pfet.sym} 700 960 0 0 {name=Npleg5 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 720 930 0 1 {name=l39 lab=leg5}
C {lab_pin.sym} 680 960 0 0 {name=l40 lab=codeb5}
C {lab_pin.sym} 720 990 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 720 960 0 1 {name=l42 lab=vdd}
T {12 fins: on-resistance near Nnleg, so the MSB step stays within 0.2 LSB} 810 950 0 0 0.2 0.2 {}
C {nfet.sym} 700 1120 0 0 {name=Nnleg5 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 1090 0 1 {name=l43 lab=leg5}
C {lab_pin.sym} 680 1120 0 0 {name=l44 lab=codeb5}
C {lab_pin.sym} 720 1150 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 720 1120 0 1 {name=l46 lab=vss}
T {8 fins: about 1 % of 2R} 810 1110 0 0 0.2 0.2 {}
C {pfet.sym} 700 1280 0 0 {name=Npin4 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 1250 0 1 {name=l47 lab=codeb4}
C {lab_pin.sym} 680 1280 0 0 {name=l48 lab=code4}
C {lab_pin.sym} 720 1310 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 720 1280 0 1 {name=l50 lab=vdd}
T {input inverter, minimum} 810 1270 0 0 0.2 0.2 {}
C {nfet.sym} 700 1440 0 0 {name=Nnin4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 1410 0 1 {name=l51 lab=codeb4}
C {lab_pin.sym} 680 1440 0 0 {name=l52 lab=code4}
C {lab_pin.sym} 720 1470 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 720 1440 0 1 {name=l54 lab=vss}
T {input inverter, minimum} 810 1430 0 0 0.2 0.2 {}
C {pfet.sym} 700 1600 0 0 {name=Npleg4 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 720 1570 0 1 {name=l55 lab=leg4}
C {lab_pin.sym} 680 1600 0 0 {name=l56 lab=codeb4}
C {lab_pin.sym} 720 1630 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 720 1600 0 1 {name=l58 lab=vdd}
T {12 fins: on-resistance near Nnleg, so the MSB step stays within 0.2 LSB} 810 1590 0 0 0.2 0.2 {}
C {nfet.sym} 700 1760 0 0 {name=Nnleg4 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 1730 0 1 {name=l59 lab=leg4}
C {lab_pin.sym} 680 1760 0 0 {name=l60 lab=codeb4}
C {lab_pin.sym} 720 1790 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 720 1760 0 1 {name=l62 lab=vss}
T {8 fins: about 1 % of 2R} 810 1750 0 0 0.2 0.2 {}
C {pfet.sym} 700 1920 0 0 {name=Npin3 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 1890 0 1 {name=l63 lab=codeb3}
C {lab_pin.sym} 680 1920 0 0 {name=l64 lab=code3}
C {lab_pin.sym} 720 1950 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 720 1920 0 1 {name=l66 lab=vdd}
T {input inverter, minimum} 810 1910 0 0 0.2 0.2 {}
C {nfet.sym} 700 2080 0 0 {name=Nnin3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 2050 0 1 {name=l67 lab=codeb3}
C {lab_pin.sym} 680 2080 0 0 {name=l68 lab=code3}
C {lab_pin.sym} 720 2110 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 720 2080 0 1 {name=l70 lab=vss}
T {input inverter, minimum} 810 2070 0 0 0.2 0.2 {}
C {pfet.sym} 700 2240 0 0 {name=Npleg3 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 720 2210 0 1 {name=l71 lab=leg3}
C {lab_pin.sym} 680 2240 0 0 {name=l72 lab=codeb3}
C {lab_pin.sym} 720 2270 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 720 2240 0 1 {name=l74 lab=vdd}
T {12 fins: on-resistance near Nnleg, so the MSB step stays within 0.2 LSB} 810 2230 0 0 0.2 0.2 {}
C {nfet.sym} 700 2400 0 0 {name=Nnleg3 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 2370 0 1 {name=l75 lab=leg3}
C {lab_pin.sym} 680 2400 0 0 {name=l76 lab=codeb3}
C {lab_pin.sym} 720 2430 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 720 2400 0 1 {name=l78 lab=vss}
T {8 fins: about 1 % of 2R} 810 2390 0 0 0.2 0.2 {}
C {pfet.sym} 700 2560 0 0 {name=Npin2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 2530 0 1 {name=l79 lab=codeb2}
C {lab_pin.sym} 680 2560 0 0 {name=l80 lab=code2}
C {lab_pin.sym} 720 2590 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 720 2560 0 1 {name=l82 lab=vdd}
T {input inverter, minimum} 810 2550 0 0 0.2 0.2 {}
C {nfet.sym} 700 2720 0 0 {name=Nnin2 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 2690 0 1 {name=l83 lab=codeb2}
C {lab_pin.sym} 680 2720 0 0 {name=l84 lab=code2}
C {lab_pin.sym} 720 2750 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 720 2720 0 1 {name=l86 lab=vss}
T {input inverter, minimum} 810 2710 0 0 0.2 0.2 {}
C {pfet.sym} 700 2880 0 0 {name=Npleg2 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 720 2850 0 1 {name=l87 lab=leg2}
C {lab_pin.sym} 680 2880 0 0 {name=l88 lab=codeb2}
C {lab_pin.sym} 720 2910 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 720 2880 0 1 {name=l90 lab=vdd}
T {12 fins: on-resistance near Nnleg, so the MSB step stays within 0.2 LSB} 810 2870 0 0 0.2 0.2 {}
C {nfet.sym} 700 3040 0 0 {name=Nnleg2 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 3010 0 1 {name=l91 lab=leg2}
C {lab_pin.sym} 680 3040 0 0 {name=l92 lab=codeb2}
C {lab_pin.sym} 720 3070 0 1 {name=l93 lab=vss}
C {lab_pin.sym} 720 3040 0 1 {name=l94 lab=vss}
T {8 fins: about 1 % of 2R} 810 3030 0 0 0.2 0.2 {}
C {pfet.sym} 700 3200 0 0 {name=Npin1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 3170 0 1 {name=l95 lab=codeb1}
C {lab_pin.sym} 680 3200 0 0 {name=l96 lab=code1}
C {lab_pin.sym} 720 3230 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} 720 3200 0 1 {name=l98 lab=vdd}
T {input inverter, minimum} 810 3190 0 0 0.2 0.2 {}
C {nfet.sym} 700 3360 0 0 {name=Nnin1 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 3330 0 1 {name=l99 lab=codeb1}
C {lab_pin.sym} 680 3360 0 0 {name=l100 lab=code1}
C {lab_pin.sym} 720 3390 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 720 3360 0 1 {name=l102 lab=vss}
T {input inverter, minimum} 810 3350 0 0 0.2 0.2 {}
C {pfet.sym} 700 3520 0 0 {name=Npleg1 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 720 3490 0 1 {name=l103 lab=leg1}
C {lab_pin.sym} 680 3520 0 0 {name=l104 lab=codeb1}
C {lab_pin.sym} 720 3550 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 720 3520 0 1 {name=l106 lab=vdd}
T {12 fins: on-resistance near Nnleg, so the MSB step stays within 0.2 LSB} 810 3510 0 0 0.2 0.2 {}
C {nfet.sym} 700 3680 0 0 {name=Nnleg1 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 3650 0 1 {name=l107 lab=leg1}
C {lab_pin.sym} 680 3680 0 0 {name=l108 lab=codeb1}
C {lab_pin.sym} 720 3710 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 720 3680 0 1 {name=l110 lab=vss}
T {8 fins: about 1 % of 2R} 810 3670 0 0 0.2 0.2 {}
C {pfet.sym} 700 3840 0 0 {name=Npin0 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 3810 0 1 {name=l111 lab=codeb0}
C {lab_pin.sym} 680 3840 0 0 {name=l112 lab=code0}
C {lab_pin.sym} 720 3870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 720 3840 0 1 {name=l114 lab=vdd}
T {input inverter, minimum} 810 3830 0 0 0.2 0.2 {}
C {nfet.sym} 700 4000 0 0 {name=Nnin0 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 720 3970 0 1 {name=l115 lab=codeb0}
C {lab_pin.sym} 680 4000 0 0 {name=l116 lab=code0}
C {lab_pin.sym} 720 4030 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 720 4000 0 1 {name=l118 lab=vss}
T {input inverter, minimum} 810 3990 0 0 0.2 0.2 {}
C {pfet.sym} 700 4160 0 0 {name=Npleg0 model=pmos_slvt l=20n nfin=12}
C {lab_pin.sym} 720 4130 0 1 {name=l119 lab=leg0}
C {lab_pin.sym} 680 4160 0 0 {name=l120 lab=codeb0}
C {lab_pin.sym} 720 4190 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 720 4160 0 1 {name=l122 lab=vdd}
T {12 fins: on-resistance near Nnleg, so the MSB step stays within 0.2 LSB} 810 4150 0 0 0.2 0.2 {}
C {nfet.sym} 700 4320 0 0 {name=Nnleg0 model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 720 4290 0 1 {name=l123 lab=leg0}
C {lab_pin.sym} 680 4320 0 0 {name=l124 lab=codeb0}
C {lab_pin.sym} 720 4350 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 720 4320 0 1 {name=l126 lab=vss}
T {8 fins: about 1 % of 2R} 810 4310 0 0 0.2 0.2 {}
T {R-2R ladder} 1340 -200 0 0 0.3 0.3 {}
C {resistor.sym} 1400 0 0 0 {name=Rleg6
value=\{rscale*80k\}}
C {lab_pin.sym} 1400 -30 0 1 {name=l127 lab=leg6}
C {lab_pin.sym} 1400 30 0 1 {name=l128 lab=tap6}
T {2R leg, 80 kohm: 7 uW at most from the supply} 1510 -10 0 0 0.2 0.2 {}
C {resistor.sym} 1400 160 0 0 {name=Rleg5
value=\{rscale*80k\}}
C {lab_pin.sym} 1400 130 0 1 {name=l129 lab=leg5}
C {lab_pin.sym} 1400 190 0 1 {name=l130 lab=tap5}
T {2R leg, 80 kohm: 7 uW at most from the supply} 1510 150 0 0 0.2 0.2 {}
C {resistor.sym} 1400 320 0 0 {name=Rleg4
value=\{rscale*80k\}}
C {lab_pin.sym} 1400 290 0 1 {name=l131 lab=leg4}
C {lab_pin.sym} 1400 350 0 1 {name=l132 lab=tap4}
T {2R leg, 80 kohm: 7 uW at most from the supply} 1510 310 0 0 0.2 0.2 {}
C {resistor.sym} 1400 480 0 0 {name=Rleg3
value=\{rscale*80k\}}
C {lab_pin.sym} 1400 450 0 1 {name=l133 lab=leg3}
C {lab_pin.sym} 1400 510 0 1 {name=l134 lab=tap3}
T {2R leg, 80 kohm: 7 uW at most from the supply} 1510 470 0 0 0.2 0.2 {}
C {resistor.sym} 1400 640 0 0 {name=Rleg2
value=\{rscale*80k\}}
C {lab_pin.sym} 1400 610 0 1 {name=l135 lab=leg2}
C {lab_pin.sym} 1400 670 0 1 {name=l136 lab=tap2}
T {2R leg, 80 kohm: 7 uW at most from the supply} 1510 630 0 0 0.2 0.2 {}
C {resistor.sym} 1400 800 0 0 {name=Rleg1
value=\{rscale*80k\}}
C {lab_pin.sym} 1400 770 0 1 {name=l137 lab=leg1}
C {lab_pin.sym} 1400 830 0 1 {name=l138 lab=tap1}
T {2R leg, 80 kohm: 7 uW at most from the supply} 1510 790 0 0 0.2 0.2 {}
C {resistor.sym} 1400 960 0 0 {name=Rleg0
value=\{rscale*80k\}}
C {lab_pin.sym} 1400 930 0 1 {name=l139 lab=leg0}
C {lab_pin.sym} 1400 990 0 1 {name=l140 lab=tap0}
T {2R leg, 80 kohm: 7 uW at most from the supply} 1510 950 0 0 0.2 0.2 {}
C {resistor.sym} 1400 1120 0 0 {name=Rser5
value=\{rscale*40k\}}
C {lab_pin.sym} 1400 1090 0 1 {name=l141 lab=tap5}
C {lab_pin.sym} 1400 1150 0 1 {name=l142 lab=tap6}
T {R between taps} 1510 1110 0 0 0.2 0.2 {}
C {resistor.sym} 1400 1280 0 0 {name=Rser4
value=\{rscale*40k\}}
C {lab_pin.sym} 1400 1250 0 1 {name=l143 lab=tap4}
C {lab_pin.sym} 1400 1310 0 1 {name=l144 lab=tap5}
T {R between taps} 1510 1270 0 0 0.2 0.2 {}
C {resistor.sym} 1400 1440 0 0 {name=Rser3
value=\{rscale*40k\}}
C {lab_pin.sym} 1400 1410 0 1 {name=l145 lab=tap3}
C {lab_pin.sym} 1400 1470 0 1 {name=l146 lab=tap4}
T {R between taps} 1510 1430 0 0 0.2 0.2 {}
C {resistor.sym} 1400 1600 0 0 {name=Rser2
value=\{rscale*40k\}}
C {lab_pin.sym} 1400 1570 0 1 {name=l147 lab=tap2}
C {lab_pin.sym} 1400 1630 0 1 {name=l148 lab=tap3}
T {R between taps} 1510 1590 0 0 0.2 0.2 {}
C {resistor.sym} 1400 1760 0 0 {name=Rser1
value=\{rscale*40k\}}
C {lab_pin.sym} 1400 1730 0 1 {name=l149 lab=tap1}
C {lab_pin.sym} 1400 1790 0 1 {name=l150 lab=tap2}
T {R between taps} 1510 1750 0 0 0.2 0.2 {}
C {resistor.sym} 1400 1920 0 0 {name=Rser0
value=\{rscale*40k\}}
C {lab_pin.sym} 1400 1890 0 1 {name=l151 lab=tap0}
C {lab_pin.sym} 1400 1950 0 1 {name=l152 lab=tap1}
T {R between taps} 1510 1910 0 0 0.2 0.2 {}
C {resistor.sym} 1400 2080 0 0 {name=Rterm
value=\{rscale*80k\}}
C {lab_pin.sym} 1400 2050 0 1 {name=l153 lab=tap0}
C {lab_pin.sym} 1400 2110 0 1 {name=l154 lab=termination}
T {2R termination} 1510 2070 0 0 0.2 0.2 {}
C {nfet.sym} 1400 2240 0 0 {name=Nterm model=nmos_slvt l=20n nfin=8}
C {lab_pin.sym} 1420 2210 0 1 {name=l155 lab=termination}
C {lab_pin.sym} 1380 2240 0 0 {name=l156 lab=vdd}
C {lab_pin.sym} 1420 2270 0 1 {name=l157 lab=vss}
C {lab_pin.sym} 1420 2240 0 1 {name=l158 lab=vss}
T {always on, as Nnleg, so every leg carries the same switch} 1510 2230 0 0 0.2 0.2 {}
C {cap.sym} 1400 2400 0 0 {name=Cdac
value=\{cscale*5f\}}
C {lab_pin.sym} 1400 2370 0 1 {name=l159 lab=tap6}
C {lab_pin.sym} 1400 2430 0 1 {name=l160 lab=vss}
T {as large as Cclk3; with the ladder's 40 kohm it settles a code step within 1.6 ns} 1510 2390 0 0 0.2 0.2 {}
C {resistor.sym} 1400 2560 0 0 {name=Rdrop
value=\{rscale*10.2meg\}}
C {lab_pin.sym} 1400 2530 0 1 {name=l161 lab=tap6}
C {lab_pin.sym} 1400 2590 0 1 {name=l162 lab=vss}
T {255 times R: lowers the DAC side by the same share} 1510 2550 0 0 0.2 0.2 {}
T {Swap} 2040 -200 0 0 0.3 0.3 {}
C {pfet.sym} 2100 0 0 0 {name=Npswap model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 -30 0 1 {name=l163 lab=swapb}
C {lab_pin.sym} 2080 0 0 0 {name=l164 lab=swap}
C {lab_pin.sym} 2120 30 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 2120 0 0 1 {name=l166 lab=vdd}
T {swap inverter, minimum} 2210 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2100 160 0 0 {name=Nnswap model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 130 0 1 {name=l167 lab=swapb}
C {lab_pin.sym} 2080 160 0 0 {name=l168 lab=swap}
C {lab_pin.sym} 2120 190 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 2120 160 0 1 {name=l170 lab=vss}
T {swap inverter, minimum} 2210 150 0 0 0.2 0.2 {}
C {nfet.sym} 2100 320 0 0 {name=Nnpc model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 290 0 1 {name=l171 lab=clockside}
C {lab_pin.sym} 2080 320 0 0 {name=l172 lab=swapb}
C {lab_pin.sym} 2120 350 0 1 {name=l173 lab=inp}
C {lab_pin.sym} 2120 320 0 1 {name=l174 lab=vss}
T {clock side to inp, swap low} 2210 310 0 0 0.2 0.2 {}
C {pfet.sym} 2100 480 0 0 {name=Nppc model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 450 0 1 {name=l175 lab=clockside}
C {lab_pin.sym} 2080 480 0 0 {name=l176 lab=swap}
C {lab_pin.sym} 2120 510 0 1 {name=l177 lab=inp}
C {lab_pin.sym} 2120 480 0 1 {name=l178 lab=vdd}
T {clock side to inp, swap low} 2210 470 0 0 0.2 0.2 {}
C {nfet.sym} 2100 640 0 0 {name=Nnnd model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 610 0 1 {name=l179 lab=tap6}
C {lab_pin.sym} 2080 640 0 0 {name=l180 lab=swapb}
C {lab_pin.sym} 2120 670 0 1 {name=l181 lab=inn}
C {lab_pin.sym} 2120 640 0 1 {name=l182 lab=vss}
T {DAC side to inn, swap low} 2210 630 0 0 0.2 0.2 {}
C {pfet.sym} 2100 800 0 0 {name=Npnd model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 770 0 1 {name=l183 lab=tap6}
C {lab_pin.sym} 2080 800 0 0 {name=l184 lab=swap}
C {lab_pin.sym} 2120 830 0 1 {name=l185 lab=inn}
C {lab_pin.sym} 2120 800 0 1 {name=l186 lab=vdd}
T {DAC side to inn, swap low} 2210 790 0 0 0.2 0.2 {}
C {nfet.sym} 2100 960 0 0 {name=Nnpd model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 930 0 1 {name=l187 lab=tap6}
C {lab_pin.sym} 2080 960 0 0 {name=l188 lab=swap}
C {lab_pin.sym} 2120 990 0 1 {name=l189 lab=inp}
C {lab_pin.sym} 2120 960 0 1 {name=l190 lab=vss}
T {DAC side to inp, swap high} 2210 950 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1120 0 0 {name=Nppd model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 1090 0 1 {name=l191 lab=tap6}
C {lab_pin.sym} 2080 1120 0 0 {name=l192 lab=swapb}
C {lab_pin.sym} 2120 1150 0 1 {name=l193 lab=inp}
C {lab_pin.sym} 2120 1120 0 1 {name=l194 lab=vdd}
T {DAC side to inp, swap high} 2210 1110 0 0 0.2 0.2 {}
C {nfet.sym} 2100 1280 0 0 {name=Nnnc model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 1250 0 1 {name=l195 lab=clockside}
C {lab_pin.sym} 2080 1280 0 0 {name=l196 lab=swap}
C {lab_pin.sym} 2120 1310 0 1 {name=l197 lab=inn}
C {lab_pin.sym} 2120 1280 0 1 {name=l198 lab=vss}
T {clock side to inn, swap high} 2210 1270 0 0 0.2 0.2 {}
C {pfet.sym} 2100 1440 0 0 {name=Npnc model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2120 1410 0 1 {name=l199 lab=clockside}
C {lab_pin.sym} 2080 1440 0 0 {name=l200 lab=swapb}
C {lab_pin.sym} 2120 1470 0 1 {name=l201 lab=inn}
C {lab_pin.sym} 2120 1440 0 1 {name=l202 lab=vdd}
T {clock side to inn, swap high} 2210 1430 0 0 0.2 0.2 {}
T {Comparator} 2740 -200 0 0 0.3 0.3 {}
C {nfet.sym} 2800 0 0 0 {name=Ntail model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2820 -30 0 1 {name=l203 lab=tail}
C {lab_pin.sym} 2780 0 0 0 {name=l204 lab=sample}
C {lab_pin.sym} 2820 30 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l206 lab=vss}
T {strobed tail} 2910 -10 0 0 0.2 0.2 {}
C {nfet.sym} 2800 160 0 0 {name=Ninp model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2820 130 0 1 {name=l207 lab=dropp}
C {lab_pin.sym} 2780 160 0 0 {name=l208 lab=inp}
C {lab_pin.sym} 2820 190 0 1 {name=l209 lab=tail}
C {lab_pin.sym} 2820 160 0 1 {name=l210 lab=vss}
T {input pair, 10 mV sigma; its offset cancels between the swap states} 2910 150 0 0 0.2 0.2 {}
C {nfet.sym} 2800 320 0 0 {name=Ninn model=nmos_slvt l=20n nfin=4}
C {lab_pin.sym} 2820 290 0 1 {name=l211 lab=dropn}
C {lab_pin.sym} 2780 320 0 0 {name=l212 lab=inn}
C {lab_pin.sym} 2820 350 0 1 {name=l213 lab=tail}
C {lab_pin.sym} 2820 320 0 1 {name=l214 lab=vss}
T {matches Ninp} 2910 310 0 0 0.2 0.2 {}
C {nfet.sym} 2800 480 0 0 {name=Nlatp model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2820 450 0 1 {name=l215 lab=decp}
C {lab_pin.sym} 2780 480 0 0 {name=l216 lab=decn}
C {lab_pin.sym} 2820 510 0 1 {name=l217 lab=dropp}
C {lab_pin.sym} 2820 480 0 1 {name=l218 lab=vss}
T {cross-coupled pair} 2910 470 0 0 0.2 0.2 {}
C {nfet.sym} 2800 640 0 0 {name=Nlatn model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2820 610 0 1 {name=l219 lab=decn}
C {lab_pin.sym} 2780 640 0 0 {name=l220 lab=decp}
C {lab_pin.sym} 2820 670 0 1 {name=l221 lab=dropn}
C {lab_pin.sym} 2820 640 0 1 {name=l222 lab=vss}
T {matches Nlatp} 2910 630 0 0 0.2 0.2 {}
C {pfet.sym} 2800 800 0 0 {name=Nlpp model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2820 770 0 1 {name=l223 lab=decp}
C {lab_pin.sym} 2780 800 0 0 {name=l224 lab=decn}
C {lab_pin.sym} 2820 830 0 1 {name=l225 lab=vdd}
C {lab_pin.sym} 2820 800 0 1 {name=l226 lab=vdd}
T {cross-coupled load} 2910 790 0 0 0.2 0.2 {}
C {pfet.sym} 2800 960 0 0 {name=Nlpn model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 2820 930 0 1 {name=l227 lab=decn}
C {lab_pin.sym} 2780 960 0 0 {name=l228 lab=decp}
C {lab_pin.sym} 2820 990 0 1 {name=l229 lab=vdd}
C {lab_pin.sym} 2820 960 0 1 {name=l230 lab=vdd}
T {matches Nlpp} 2910 950 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1120 0 0 {name=Nrsp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2820 1090 0 1 {name=l231 lab=decp}
C {lab_pin.sym} 2780 1120 0 0 {name=l232 lab=sample}
C {lab_pin.sym} 2820 1150 0 1 {name=l233 lab=vdd}
C {lab_pin.sym} 2820 1120 0 1 {name=l234 lab=vdd}
T {reset while sample is low} 2910 1110 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1280 0 0 {name=Nrsn model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2820 1250 0 1 {name=l235 lab=decn}
C {lab_pin.sym} 2780 1280 0 0 {name=l236 lab=sample}
C {lab_pin.sym} 2820 1310 0 1 {name=l237 lab=vdd}
C {lab_pin.sym} 2820 1280 0 1 {name=l238 lab=vdd}
T {reset while sample is low} 2910 1270 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1440 0 0 {name=Nrdp model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2820 1410 0 1 {name=l239 lab=dropp}
C {lab_pin.sym} 2780 1440 0 0 {name=l240 lab=sample}
C {lab_pin.sym} 2820 1470 0 1 {name=l241 lab=vdd}
C {lab_pin.sym} 2820 1440 0 1 {name=l242 lab=vdd}
T {clears the pair's drains between samples} 2910 1430 0 0 0.2 0.2 {}
C {pfet.sym} 2800 1600 0 0 {name=Nrdn model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 2820 1570 0 1 {name=l243 lab=dropn}
C {lab_pin.sym} 2780 1600 0 0 {name=l244 lab=sample}
C {lab_pin.sym} 2820 1630 0 1 {name=l245 lab=vdd}
C {lab_pin.sym} 2820 1600 0 1 {name=l246 lab=vdd}
T {clears the pair's drains between samples} 2910 1590 0 0 0.2 0.2 {}
T {Latch and output} 3440 -200 0 0 0.3 0.3 {}
C {pfet.sym} 3500 0 0 0 {name=Nq1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 -30 0 1 {name=l247 lab=above}
C {lab_pin.sym} 3480 0 0 0 {name=l248 lab=decp}
C {lab_pin.sym} 3520 30 0 1 {name=l249 lab=vdd}
C {lab_pin.sym} 3520 0 0 1 {name=l250 lab=vdd}
T {NAND latch, holds the decision while sample is low} 3610 -10 0 0 0.2 0.2 {}
C {pfet.sym} 3500 160 0 0 {name=Nq2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 130 0 1 {name=l251 lab=above}
C {lab_pin.sym} 3480 160 0 0 {name=l252 lab=below}
C {lab_pin.sym} 3520 190 0 1 {name=l253 lab=vdd}
C {lab_pin.sym} 3520 160 0 1 {name=l254 lab=vdd}
T {NAND latch} 3610 150 0 0 0.2 0.2 {}
C {nfet.sym} 3500 320 0 0 {name=Nq3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 290 0 1 {name=l255 lab=above}
C {lab_pin.sym} 3480 320 0 0 {name=l256 lab=decp}
C {lab_pin.sym} 3520 350 0 1 {name=l257 lab=qstack}
C {lab_pin.sym} 3520 320 0 1 {name=l258 lab=vss}
T {NAND latch} 3610 310 0 0 0.2 0.2 {}
C {nfet.sym} 3500 480 0 0 {name=Nq4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 450 0 1 {name=l259 lab=qstack}
C {lab_pin.sym} 3480 480 0 0 {name=l260 lab=below}
C {lab_pin.sym} 3520 510 0 1 {name=l261 lab=vss}
C {lab_pin.sym} 3520 480 0 1 {name=l262 lab=vss}
T {NAND latch} 3610 470 0 0 0.2 0.2 {}
C {pfet.sym} 3500 640 0 0 {name=Nb1 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 610 0 1 {name=l263 lab=below}
C {lab_pin.sym} 3480 640 0 0 {name=l264 lab=decn}
C {lab_pin.sym} 3520 670 0 1 {name=l265 lab=vdd}
C {lab_pin.sym} 3520 640 0 1 {name=l266 lab=vdd}
T {matches Nq1} 3610 630 0 0 0.2 0.2 {}
C {pfet.sym} 3500 800 0 0 {name=Nb2 model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 770 0 1 {name=l267 lab=below}
C {lab_pin.sym} 3480 800 0 0 {name=l268 lab=above}
C {lab_pin.sym} 3520 830 0 1 {name=l269 lab=vdd}
C {lab_pin.sym} 3520 800 0 1 {name=l270 lab=vdd}
T {matches Nq2} 3610 790 0 0 0.2 0.2 {}
C {nfet.sym} 3500 960 0 0 {name=Nb3 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 930 0 1 {name=l271 lab=below}
C {lab_pin.sym} 3480 960 0 0 {name=l272 lab=decn}
C {lab_pin.sym} 3520 990 0 1 {name=l273 lab=bstack}
C {lab_pin.sym} 3520 960 0 1 {name=l274 lab=vss}
T {matches Nq3} 3610 950 0 0 0.2 0.2 {}
C {nfet.sym} 3500 1120 0 0 {name=Nb4 model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 1090 0 1 {name=l275 lab=bstack}
C {lab_pin.sym} 3480 1120 0 0 {name=l276 lab=above}
C {lab_pin.sym} 3520 1150 0 1 {name=l277 lab=vss}
C {lab_pin.sym} 3520 1120 0 1 {name=l278 lab=vss}
T {matches Nq4} 3610 1110 0 0 0.2 0.2 {}
C {nfet.sym} 3500 1280 0 0 {name=Nna model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 1250 0 1 {name=l279 lab=above}
C {lab_pin.sym} 3480 1280 0 0 {name=l280 lab=swap}
C {lab_pin.sym} 3520 1310 0 1 {name=l281 lab=resultb}
C {lab_pin.sym} 3520 1280 0 1 {name=l282 lab=vss}
T {swap high: DAC above the clock means result low} 3610 1270 0 0 0.2 0.2 {}
C {pfet.sym} 3500 1440 0 0 {name=Npa model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 1410 0 1 {name=l283 lab=above}
C {lab_pin.sym} 3480 1440 0 0 {name=l284 lab=swapb}
C {lab_pin.sym} 3520 1470 0 1 {name=l285 lab=resultb}
C {lab_pin.sym} 3520 1440 0 1 {name=l286 lab=vdd}
T {swap high} 3610 1430 0 0 0.2 0.2 {}
C {nfet.sym} 3500 1600 0 0 {name=Nnb model=nmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 1570 0 1 {name=l287 lab=below}
C {lab_pin.sym} 3480 1600 0 0 {name=l288 lab=swapb}
C {lab_pin.sym} 3520 1630 0 1 {name=l289 lab=resultb}
C {lab_pin.sym} 3520 1600 0 1 {name=l290 lab=vss}
T {swap low} 3610 1590 0 0 0.2 0.2 {}
C {pfet.sym} 3500 1760 0 0 {name=Npb model=pmos_slvt l=20n nfin=1}
C {lab_pin.sym} 3520 1730 0 1 {name=l291 lab=below}
C {lab_pin.sym} 3480 1760 0 0 {name=l292 lab=swap}
C {lab_pin.sym} 3520 1790 0 1 {name=l293 lab=resultb}
C {lab_pin.sym} 3520 1760 0 1 {name=l294 lab=vdd}
T {swap low} 3610 1750 0 0 0.2 0.2 {}
C {pfet.sym} 3500 1920 0 0 {name=Npout model=pmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3520 1890 0 1 {name=l295 lab=result}
C {lab_pin.sym} 3480 1920 0 0 {name=l296 lab=resultb}
C {lab_pin.sym} 3520 1950 0 1 {name=l297 lab=vdd}
C {lab_pin.sym} 3520 1920 0 1 {name=l298 lab=vdd}
T {output inverter} 3610 1910 0 0 0.2 0.2 {}
C {nfet.sym} 3500 2080 0 0 {name=Nnout model=nmos_slvt l=20n nfin=2}
C {lab_pin.sym} 3520 2050 0 1 {name=l299 lab=result}
C {lab_pin.sym} 3480 2080 0 0 {name=l300 lab=resultb}
C {lab_pin.sym} 3520 2110 0 1 {name=l301 lab=vss}
C {lab_pin.sym} 3520 2080 0 1 {name=l302 lab=vss}
T {output inverter} 3610 2070 0 0 0.2 0.2 {}
C {iopin.sym} -400 -160 0 0 {name=p1 lab=clkp}
C {iopin.sym} -400 -140 0 0 {name=p2 lab=swap}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=code6}
C {iopin.sym} -400 -100 0 0 {name=p4 lab=code5}
C {iopin.sym} -400 -80 0 0 {name=p5 lab=code4}
C {iopin.sym} -400 -60 0 0 {name=p6 lab=code3}
C {iopin.sym} -400 -40 0 0 {name=p7 lab=code2}
C {iopin.sym} -400 -20 0 0 {name=p8 lab=code1}
C {iopin.sym} -400 0 0 0 {name=p9 lab=code0}
C {iopin.sym} -400 20 0 0 {name=p10 lab=sample}
C {iopin.sym} -400 40 0 0 {name=p11 lab=result}
C {iopin.sym} -400 60 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 80 0 0 {name=p13 lab=vss}
