v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -570 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -540 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -510 0 0 {name=p4 lab=inn}
C {opin.sym} -400 -480 0 0 {name=p5 lab=outp}
C {opin.sym} -400 -450 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 -420 0 0 {name=p7 lab=vctl}
C {ipin.sym} -400 -390 0 0 {name=p8 lab=iref}
T {sub-stage 1: pair A, 4 units of Nx = 2 per side} 0 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 -600 0 0 {name=QA1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -630 0 1 {name=l1 sig_type=std_logic lab=x1n}
C {lab_pin.sym} -20 -600 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -570 0 1 {name=l3 sig_type=std_logic lab=ea}
C {lab_pin.sym} 20 -600 0 1 {name=l4 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 -600 0 0 {name=QA2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 170 -630 0 1 {name=l5 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 130 -600 0 0 {name=l6 sig_type=std_logic lab=inp}
C {lab_pin.sym} 170 -570 0 1 {name=l7 sig_type=std_logic lab=ea}
C {lab_pin.sym} 170 -600 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -600 0 0 {name=QA3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -630 0 1 {name=l9 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 280 -600 0 0 {name=l10 sig_type=std_logic lab=inp}
C {lab_pin.sym} 320 -570 0 1 {name=l11 sig_type=std_logic lab=ea}
C {lab_pin.sym} 320 -600 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 -600 0 0 {name=QA4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 470 -630 0 1 {name=l13 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 430 -600 0 0 {name=l14 sig_type=std_logic lab=inp}
C {lab_pin.sym} 470 -570 0 1 {name=l15 sig_type=std_logic lab=ea}
C {lab_pin.sym} 470 -600 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 600 -600 0 0 {name=QA5 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 620 -630 0 1 {name=l17 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 580 -600 0 0 {name=l18 sig_type=std_logic lab=inn}
C {lab_pin.sym} 620 -570 0 1 {name=l19 sig_type=std_logic lab=ea}
C {lab_pin.sym} 620 -600 0 1 {name=l20 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 750 -600 0 0 {name=QA6 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 770 -630 0 1 {name=l21 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 730 -600 0 0 {name=l22 sig_type=std_logic lab=inn}
C {lab_pin.sym} 770 -570 0 1 {name=l23 sig_type=std_logic lab=ea}
C {lab_pin.sym} 770 -600 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 900 -600 0 0 {name=QA7 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 920 -630 0 1 {name=l25 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 880 -600 0 0 {name=l26 sig_type=std_logic lab=inn}
C {lab_pin.sym} 920 -570 0 1 {name=l27 sig_type=std_logic lab=ea}
C {lab_pin.sym} 920 -600 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1050 -600 0 0 {name=QA8 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1070 -630 0 1 {name=l29 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1030 -600 0 0 {name=l30 sig_type=std_logic lab=inn}
C {lab_pin.sym} 1070 -570 0 1 {name=l31 sig_type=std_logic lab=ea}
C {lab_pin.sym} 1070 -600 0 1 {name=l32 sig_type=std_logic lab=vss}
T {sub-stage 1: pair B, cross-coupled, 2 units per side} 0 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QB1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 20 -330 0 1 {name=l33 sig_type=std_logic lab=x1p}
C {lab_pin.sym} -20 -300 0 0 {name=l34 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 -270 0 1 {name=l35 sig_type=std_logic lab=eb}
C {lab_pin.sym} 20 -300 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 150 -300 0 0 {name=QB2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 170 -330 0 1 {name=l37 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 130 -300 0 0 {name=l38 sig_type=std_logic lab=inp}
C {lab_pin.sym} 170 -270 0 1 {name=l39 sig_type=std_logic lab=eb}
C {lab_pin.sym} 170 -300 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 300 -300 0 0 {name=QB3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 320 -330 0 1 {name=l41 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 280 -300 0 0 {name=l42 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 -270 0 1 {name=l43 sig_type=std_logic lab=eb}
C {lab_pin.sym} 320 -300 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 450 -300 0 0 {name=QB4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 470 -330 0 1 {name=l45 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 430 -300 0 0 {name=l46 sig_type=std_logic lab=inn}
C {lab_pin.sym} 470 -270 0 1 {name=l47 sig_type=std_logic lab=eb}
C {lab_pin.sym} 470 -300 0 1 {name=l48 sig_type=std_logic lab=vss}
T {loads R1} 700 -460 0 0 0.4 0.4 {}
C {sg13g2_pr/rppd.sym} 700 -300 0 0 {name=R1P w=0.5u l=8.05u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 700 -330 0 0 {name=l49 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 700 -270 0 0 {name=l50 sig_type=std_logic lab=x1p}
C {sg13g2_pr/rppd.sym} 850 -300 0 0 {name=R1N w=0.5u l=8.05u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 850 -330 0 0 {name=l51 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 850 -270 0 0 {name=l52 sig_type=std_logic lab=x1n}
T {sub-stage 2, 2 units per side, and loads R2} 1300 -760 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1300 -600 0 0 {name=QC1 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1320 -630 0 1 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1280 -600 0 0 {name=l54 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1320 -570 0 1 {name=l55 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1320 -600 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 -600 0 0 {name=QC2 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1470 -630 0 1 {name=l57 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1430 -600 0 0 {name=l58 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1470 -570 0 1 {name=l59 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1470 -600 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1600 -600 0 0 {name=QC3 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1620 -630 0 1 {name=l61 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1580 -600 0 0 {name=l62 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1620 -570 0 1 {name=l63 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1620 -600 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1750 -600 0 0 {name=QC4 model=npn13G2 spiceprefix=X Nx=2}
C {lab_pin.sym} 1770 -630 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} 1730 -600 0 0 {name=l66 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1770 -570 0 1 {name=l67 sig_type=std_logic lab=e2}
C {lab_pin.sym} 1770 -600 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 1300 -300 0 0 {name=R2P w=1u l=2.045u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1300 -330 0 0 {name=l69 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 -270 0 0 {name=l70 sig_type=std_logic lab=outp}
C {sg13g2_pr/rppd.sym} 1450 -300 0 0 {name=R2N w=1u l=2.045u model=rppd body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1450 -330 0 0 {name=l71 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1450 -270 0 0 {name=l72 sig_type=std_logic lab=outn}
T {injector} 1300 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QI1 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l73 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1280 0 0 0 {name=l74 sig_type=std_logic lab=eadb}
C {lab_pin.sym} 1320 30 0 1 {name=l75 sig_type=std_logic lab=ei}
C {lab_pin.sym} 1320 0 0 1 {name=l76 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 0 0 0 {name=QI2 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1470 -30 0 1 {name=l77 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1430 0 0 0 {name=l78 sig_type=std_logic lab=eada}
C {lab_pin.sym} 1470 30 0 1 {name=l79 sig_type=std_logic lab=ei}
C {lab_pin.sym} 1470 0 0 1 {name=l80 sig_type=std_logic lab=vss}
T {reference and fixed tails, 10 uA units} 0 -160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MR l=1u w=10u ng=2 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l81 sig_type=std_logic lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l82 sig_type=std_logic lab=iref}
C {lab_pin.sym} 20 30 0 1 {name=l83 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 150 0 0 0 {name=MT2 l=1u w=10u ng=2 m=28 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 170 -30 0 1 {name=l85 sig_type=std_logic lab=e2}
C {lab_pin.sym} 130 0 0 0 {name=l86 sig_type=std_logic lab=iref}
C {lab_pin.sym} 170 30 0 1 {name=l87 sig_type=std_logic lab=vss}
C {lab_pin.sym} 170 0 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 450 0 0 0 {name=MTI l=1u w=10u ng=2 m=5 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 470 -30 0 1 {name=l93 sig_type=std_logic lab=ei}
C {lab_pin.sym} 430 0 0 0 {name=l94 sig_type=std_logic lab=iref}
C {lab_pin.sym} 470 30 0 1 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 470 0 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MTE l=1u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 620 -30 0 1 {name=l97 sig_type=std_logic lab=es}
C {lab_pin.sym} 580 0 0 0 {name=l98 sig_type=std_logic lab=iref}
C {lab_pin.sym} 620 30 0 1 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 750 0 0 0 {name=MCN l=1u w=10u ng=2 m=2 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 770 -30 0 1 {name=l101 sig_type=std_logic lab=pref}
C {lab_pin.sym} 730 0 0 0 {name=l102 sig_type=std_logic lab=iref}
C {lab_pin.sym} 770 30 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l104 sig_type=std_logic lab=vss}
T {pmos copies of a 20 uA reference: pair A fixed half (MPF) and control tail (MPT)} 0 160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 300 0 0 {name=MP0 l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l105 sig_type=std_logic lab=pref}
C {lab_pin.sym} -20 300 0 0 {name=l106 sig_type=std_logic lab=pref}
C {lab_pin.sym} 20 270 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 1 {name=l108 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_hv_pmos.sym} 150 300 0 0 {name=MPT l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 170 330 0 1 {name=l109 sig_type=std_logic lab=cs}
C {lab_pin.sym} 130 300 0 0 {name=l110 sig_type=std_logic lab=pref}
C {lab_pin.sym} 170 270 0 1 {name=l111 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 170 300 0 1 {name=l112 sig_type=std_logic lab=vdd}
T {gain control, vctl high steers to pair A, and the tails of sub-stage 1} 700 160 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 300 0 0 {name=MCA l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l119 sig_type=std_logic lab=na}
C {lab_pin.sym} 680 300 0 0 {name=l120 sig_type=std_logic lab=vref}
C {lab_pin.sym} 720 270 0 1 {name=l121 sig_type=std_logic lab=cs}
C {lab_pin.sym} 720 300 0 1 {name=l122 sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_hv_pmos.sym} 850 300 0 0 {name=MCB l=1u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 870 330 0 1 {name=l123 sig_type=std_logic lab=nb}
C {lab_pin.sym} 830 300 0 0 {name=l124 sig_type=std_logic lab=vctl}
C {lab_pin.sym} 870 270 0 1 {name=l125 sig_type=std_logic lab=cs}
C {lab_pin.sym} 870 300 0 1 {name=l126 sig_type=std_logic lab=cs}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 500 0 0 {name=MDA l=2u w=10u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 720 470 0 1 {name=l127 sig_type=std_logic lab=na}
C {lab_pin.sym} 680 500 0 0 {name=l128 sig_type=std_logic lab=na}
C {lab_pin.sym} 720 530 0 1 {name=l129 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 500 0 1 {name=l130 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 850 500 0 0 {name=MDB l=2u w=10u ng=2 m=3 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 870 470 0 1 {name=l131 sig_type=std_logic lab=nb}
C {lab_pin.sym} 830 500 0 0 {name=l132 sig_type=std_logic lab=nb}
C {lab_pin.sym} 870 530 0 1 {name=l133 sig_type=std_logic lab=vss}
C {lab_pin.sym} 870 500 0 1 {name=l134 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 500 0 0 {name=MSA l=2u w=10u ng=2 m=18 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 470 0 1 {name=l135 sig_type=std_logic lab=ea}
C {lab_pin.sym} 980 500 0 0 {name=l136 sig_type=std_logic lab=na}
C {lab_pin.sym} 1020 530 0 1 {name=l137 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 500 0 1 {name=l138 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 500 0 0 {name=MSB l=2u w=10u ng=2 m=17 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1170 470 0 1 {name=l139 sig_type=std_logic lab=eb}
C {lab_pin.sym} 1130 500 0 0 {name=l140 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1170 530 0 1 {name=l141 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1170 500 0 1 {name=l142 sig_type=std_logic lab=vss}
T {offset loop: error amplifier and its capacitors} 1300 160 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1600 300 0 0 {name=CS model=cap_cmim w=32.5u l=32.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l147 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 1600 330 0 0 {name=l148 sig_type=std_logic lab=sensen}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 500 0 0 {name=ME1 l=1u w=68u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l149 sig_type=std_logic lab=eada}
C {lab_pin.sym} 1280 500 0 0 {name=l150 sig_type=std_logic lab=sensep}
C {lab_pin.sym} 1320 530 0 1 {name=l151 sig_type=std_logic lab=es}
C {lab_pin.sym} 1320 500 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_hv_nmos.sym} 1450 500 0 0 {name=ME2 l=1u w=68u ng=8 m=1 model=sg13_hv_nmos spiceprefix=X}
C {lab_pin.sym} 1470 470 0 1 {name=l153 sig_type=std_logic lab=eadb}
C {lab_pin.sym} 1430 500 0 0 {name=l154 sig_type=std_logic lab=sensen}
C {lab_pin.sym} 1470 530 0 1 {name=l155 sig_type=std_logic lab=es}
C {lab_pin.sym} 1470 500 0 1 {name=l156 sig_type=std_logic lab=vss}
T {bridge of the injector bases at the IF} 1300 620 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1600 700 0 0 {name=CEA model=cap_cmim w=7u l=7u m=1 spiceprefix=X}
C {lab_pin.sym} 1600 670 0 0 {name=l161 sig_type=std_logic lab=eada}
C {lab_pin.sym} 1600 730 0 0 {name=l162 sig_type=std_logic lab=eadb}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 300 0 0 {name=MPF l=2u w=160u ng=16 m=1 model=sg13_hv_pmos spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l201 sig_type=std_logic lab=na}
C {lab_pin.sym} 280 300 0 0 {name=l202 sig_type=std_logic lab=pref}
C {lab_pin.sym} 320 270 0 1 {name=l203 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l204 sig_type=std_logic lab=vdd}
T {lowpass: four rhigh units in series on each side} 0 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1200 0 0 {name=RSP1 w=0.5u l=45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1170 0 0 {name=l300 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 1230 0 0 {name=l301 sig_type=std_logic lab=rsp1}
C {sg13g2_pr/rhigh.sym} 150 1200 0 0 {name=RSP2 w=0.5u l=45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1170 0 0 {name=l302 sig_type=std_logic lab=rsp1}
C {lab_pin.sym} 150 1230 0 0 {name=l303 sig_type=std_logic lab=rsp2}
C {sg13g2_pr/rhigh.sym} 300 1200 0 0 {name=RSP3 w=0.5u l=45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1170 0 0 {name=l304 sig_type=std_logic lab=rsp2}
C {lab_pin.sym} 300 1230 0 0 {name=l305 sig_type=std_logic lab=rsp3}
C {sg13g2_pr/rhigh.sym} 450 1200 0 0 {name=RSP4 w=0.5u l=45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 1170 0 0 {name=l306 sig_type=std_logic lab=rsp3}
C {lab_pin.sym} 450 1230 0 0 {name=l307 sig_type=std_logic lab=sensep}
C {sg13g2_pr/rhigh.sym} 0 1400 0 0 {name=RSN1 w=0.5u l=45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 0 {name=l320 sig_type=std_logic lab=outn}
C {lab_pin.sym} 0 1430 0 0 {name=l321 sig_type=std_logic lab=rsn1}
C {sg13g2_pr/rhigh.sym} 150 1400 0 0 {name=RSN2 w=0.5u l=45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1370 0 0 {name=l322 sig_type=std_logic lab=rsn1}
C {lab_pin.sym} 150 1430 0 0 {name=l323 sig_type=std_logic lab=rsn2}
C {sg13g2_pr/rhigh.sym} 300 1400 0 0 {name=RSN3 w=0.5u l=45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1370 0 0 {name=l324 sig_type=std_logic lab=rsn2}
C {lab_pin.sym} 300 1430 0 0 {name=l325 sig_type=std_logic lab=rsn3}
C {sg13g2_pr/rhigh.sym} 450 1400 0 0 {name=RSN4 w=0.5u l=45u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 1370 0 0 {name=l326 sig_type=std_logic lab=rsn3}
C {lab_pin.sym} 450 1430 0 0 {name=l327 sig_type=std_logic lab=sensen}
T {error amplifier loads, two rhigh units in parallel on each side} 1300 1060 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 1300 1200 0 0 {name=RE1 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1300 1170 0 0 {name=l340 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1230 0 0 {name=l341 sig_type=std_logic lab=eada}
C {sg13g2_pr/rhigh.sym} 1300 1400 0 0 {name=RE2 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=2}
C {lab_pin.sym} 1300 1370 0 0 {name=l344 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1300 1430 0 0 {name=l345 sig_type=std_logic lab=eadb}
T {injector, two units per side} 1300 1560 0 0 0.4 0.4 {}
C {sg13g2_pr/npn13G2.sym} 1300 1700 0 0 {name=QI3 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 1670 0 1 {name=l390 sig_type=std_logic lab=x1p}
C {lab_pin.sym} 1280 1700 0 0 {name=l391 sig_type=std_logic lab=eadb}
C {lab_pin.sym} 1320 1730 0 1 {name=l392 sig_type=std_logic lab=ei}
C {lab_pin.sym} 1320 1700 0 1 {name=l393 sig_type=std_logic lab=vss}
C {sg13g2_pr/npn13G2.sym} 1450 1700 0 0 {name=QI4 model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1470 1670 0 1 {name=l394 sig_type=std_logic lab=x1n}
C {lab_pin.sym} 1430 1700 0 0 {name=l395 sig_type=std_logic lab=eada}
C {lab_pin.sym} 1470 1730 0 1 {name=l396 sig_type=std_logic lab=ei}
C {lab_pin.sym} 1470 1700 0 1 {name=l397 sig_type=std_logic lab=vss}

T {control reference at 2/7 of vdd, five units above the tap and two below} 0 1560 0 0 0.4 0.4 {}
C {sg13g2_pr/rhigh.sym} 0 1700 0 0 {name=RV1 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1670 0 0 {name=l350 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 1730 0 0 {name=l351 sig_type=std_logic lab=vd1}
C {sg13g2_pr/rhigh.sym} 150 1700 0 0 {name=RV2 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 1670 0 0 {name=l352 sig_type=std_logic lab=vd1}
C {lab_pin.sym} 150 1730 0 0 {name=l353 sig_type=std_logic lab=vd2}
C {sg13g2_pr/rhigh.sym} 300 1700 0 0 {name=RV3 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 1670 0 0 {name=l354 sig_type=std_logic lab=vd2}
C {lab_pin.sym} 300 1730 0 0 {name=l355 sig_type=std_logic lab=vd3}
C {sg13g2_pr/rhigh.sym} 450 1700 0 0 {name=RV4 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 1670 0 0 {name=l356 sig_type=std_logic lab=vd3}
C {lab_pin.sym} 450 1730 0 0 {name=l357 sig_type=std_logic lab=vd4}
C {sg13g2_pr/rhigh.sym} 600 1700 0 0 {name=RV5 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 1670 0 0 {name=l358 sig_type=std_logic lab=vd4}
C {lab_pin.sym} 600 1730 0 0 {name=l359 sig_type=std_logic lab=vref}
C {sg13g2_pr/rhigh.sym} 750 1700 0 0 {name=RV6 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 1670 0 0 {name=l360 sig_type=std_logic lab=vref}
C {lab_pin.sym} 750 1730 0 0 {name=l361 sig_type=std_logic lab=vd6}
C {sg13g2_pr/rhigh.sym} 900 1700 0 0 {name=RV7 w=0.5u l=18u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 1670 0 0 {name=l362 sig_type=std_logic lab=vd6}
C {lab_pin.sym} 900 1730 0 0 {name=l363 sig_type=std_logic lab=vss}
