v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vga_stage spot noise figure at 70 MHz and maximum gain, 50 ohm source per side} -820 -300 0 0 0.4 0.4 {}
C {vga_stage.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -110 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 110 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} -150 -40 0 0 {name=l3 sig_type=std_logic lab=dutp}
C {lab_pin.sym} -150 -20 0 0 {name=l4 sig_type=std_logic lab=dutn}
C {lab_pin.sym} -150 20 0 0 {name=l5 sig_type=std_logic lab=vctl}
C {lab_pin.sym} -150 40 0 0 {name=l6 sig_type=std_logic lab=iref}
C {lab_pin.sym} 150 -20 0 1 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} 150 20 0 1 {name=l8 sig_type=std_logic lab=outn}
C {vsource.sym} -820 0 0 0 {name=Vdd value=\{vdd\} savecurrent=false}
C {lab_pin.sym} -820 -30 0 0 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -820 30 0 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} -720 0 0 0 {name=Vctl value=CACE\{vctl_max\} savecurrent=false}
C {lab_pin.sym} -720 -30 0 0 {name=l11 sig_type=std_logic lab=vctl}
C {lab_pin.sym} -720 30 0 0 {name=l12 sig_type=std_logic lab=0}
C {bsource.sym} -620 0 0 0 {name=Biref VAR=I FUNC=10u*(temper+273.15)/300.15*min(1,max(0,v(vdd)/\{vdd\})) m=1}
C {lab_pin.sym} -620 -30 0 0 {name=l13 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -620 30 0 0 {name=l14 sig_type=std_logic lab=iref}
C {bsource.sym} -620 200 0 0 {name=Bcm VAR=V FUNC=(v(outp)+v(outn))/2 m=1}
C {lab_pin.sym} -620 170 0 0 {name=l15 sig_type=std_logic lab=cm}
C {lab_pin.sym} -620 230 0 0 {name=l16 sig_type=std_logic lab=0}
C {vcvs.sym} -420 200 0 0 {name=Ein value=-1}
C {lab_pin.sym} -420 170 0 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} -420 230 0 0 {name=l18 sig_type=std_logic lab=cm}
C {lab_pin.sym} -460 180 0 0 {name=l19 sig_type=std_logic lab=inp}
C {lab_pin.sym} -460 220 0 0 {name=l20 sig_type=std_logic lab=cm}
C {capa.sym} 260 0 0 0 {name=Cl1 m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 260 -30 0 0 {name=l21 sig_type=std_logic lab=outp}
C {lab_pin.sym} 260 30 0 0 {name=l22 sig_type=std_logic lab=0}
C {capa.sym} 360 0 0 0 {name=Cl2 m=1 value=1p footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 360 -30 0 0 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 360 30 0 0 {name=l24 sig_type=std_logic lab=0}
C {vsource.sym} -340 0 0 0 {name=Vdiff value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -340 -30 0 0 {name=l25 sig_type=std_logic lab=inp}
C {lab_pin.sym} -340 30 0 0 {name=l26 sig_type=std_logic lab=cm}
C {res.sym} -240 -100 0 0 {name=Rsp value=50 m=1 footprint=1206 device=resistor}
C {lab_pin.sym} -240 -130 0 0 {name=l27 sig_type=std_logic lab=inp}
C {lab_pin.sym} -240 -70 0 0 {name=l28 sig_type=std_logic lab=dutp}
C {res.sym} -160 -100 0 0 {name=Rsn value=50 m=1 footprint=1206 device=resistor}
C {lab_pin.sym} -160 -130 0 0 {name=l29 sig_type=std_logic lab=inn}
C {lab_pin.sym} -160 -70 0 0 {name=l30 sig_type=std_logic lab=dutn}
C {bsource.sym} -240 200 0 0 {name=Btemp VAR=V FUNC=temper m=1}
C {lab_pin.sym} -240 170 0 0 {name=l31 sig_type=std_logic lab=celsius}
C {lab_pin.sym} -240 230 0 0 {name=l32 sig_type=std_logic lab=0}
C {res.sym} -160 200 0 0 {name=Rtemp value=1meg m=1 footprint=1206 device=resistor}
C {lab_pin.sym} -160 170 0 0 {name=l33 sig_type=std_logic lab=celsius}
C {lab_pin.sym} -160 230 0 0 {name=l34 sig_type=std_logic lab=0}
C {code_shown.sym} -820 340 0 0 {name=SETUP only_toplevel=false value="
* models and supply of the corner, and the stage
.include CACE\{root\}/build/cace/corners/CACE\{corner\}.inc
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
"}
C {code_shown.sym} -820 520 0 0 {name=NODESET only_toplevel=false value="
* start the operating point near its solution
.nodeset v(outp)=\{vdd-0.04\} v(outn)=\{vdd-0.04\} v(xdut.x1p)=\{vdd-0.3\} v(xdut.x1n)=\{vdd-0.3\} v(cm)=\{vdd-0.04\}
"}
C {code_shown.sym} 500 -300 0 0 {name=CONTROL only_toplevel=false value="
* noise of the stage, referred to vdiff
.control
op
let kelvin = v(celsius) + 273.15
set kelvin = \"$&kelvin\"
noise v(outp,outn) vdiff lin 1 70e6 70e6
setplot noise1
let input_noise = inoise_spectrum

* Referred to vdiff, which drives the inputs apart by twice its value, the two
* 50 ohm resistors give 2 x 4kT 50 / 4 = 100 kT.
let source_noise = 100*1.380649e-23*$kelvin
let nf_db = 10*log10(input_noise^2/source_noise)
echo $&nf_db > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc
"}
