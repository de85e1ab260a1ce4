v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {vga_stage.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -110 0 0 {name=l1 lab=supply}
C {lab_pin.sym} 0 110 0 0 {name=l2 lab=0}
C {lab_pin.sym} -150 -40 0 0 {name=l3 lab=in_p}
C {lab_pin.sym} -150 -20 0 0 {name=l4 lab=in_n}
C {lab_pin.sym} 150 -20 0 1 {name=l5 lab=out_p}
C {lab_pin.sym} 150 20 0 1 {name=l6 lab=out_n}
C {lab_pin.sym} -150 20 0 0 {name=l7 lab=control}
C {lab_pin.sym} -150 40 0 0 {name=l8 lab=reference}
