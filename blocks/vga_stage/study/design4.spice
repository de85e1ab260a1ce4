* Design 4, two gain sub-stages with the thesis injector

* The study ports x1p, x1n, sensep, sensen, gatep and gaten reach the outputs of
* sub-stage 1 and the two ends of the offset loop's break point, so that the
* benches can add wiring and open the loop.

* Sizes that the study's earlier attempts override, and the ideal tails of its split
* search. With bias = 1 the tails of sub-stage 1 are those of the attempts before the
* gain range was held over mismatch: a fixed tail on the iref gate and single-unit
* diodes. With bias = 2 both halves of pair A's tail and pair B's come from matched
* pmos copies of one reference, through one pair of long-channel mirrors. With
* degeneration = 1 an rppd of degeneration_length sits in each source of the
* control pair, an attempt at a wider control law.
*
* The defaults draw the devices that the layout places. Each load R1 and R2 is
* r1_units or r2_units parallel units (m), and each error amplifier load is
* ea_load_units parallel units, or two such groups in series with ea_load_series = 2.
* Each side of the lowpass is a chain of lowpass_units units (1, 4 or 8), and the
* injector has injector_units units per side (1 or 2). The design as first repaired
* had single loads, one 360 um lowpass unit, one injector unit per side, one error
* amplifier tail unit, the control pair's well on vdd and mirrors of l = 4 um.
* Sub-stage 2's tail was 26 units up to the first layout, and is 28 since its
* extraction fell short of the max gain over mismatch at res_low.
.param injector_nx=1 injector_units=2 tail2_units=28 copy_width=160u copy_fingers=16 vref_length=72u
.param control_width=160u control_fingers=16 well_on_source=1 bridge=1 ideal_tails=0 i_tail1=0 i_tail2=0
.param bias=2 mirror_length=2u degeneration=0 degeneration_length=19.19u
.param r1_width=0.5u r1_length=8.05u r1_units=2 r2_width=1u r2_units=2
.param lowpass_units=4 lowpass_length=45u sense_cap=32.5u
.param ea_load_length=18u ea_load_units=2 ea_load_series=1 ea_tail_units=2

.subckt design4 vdd vss inp inn outp outn vctl iref x1p x1n sensep sensen gatep gaten

* sub-stage 1, pair A, 4 units of Nx = 2 per side
XQA1 x1n inp ea vss npn13G2 Nx=2
XQA2 x1n inp ea vss npn13G2 Nx=2
XQA3 x1n inp ea vss npn13G2 Nx=2
XQA4 x1n inp ea vss npn13G2 Nx=2
XQA5 x1p inn ea vss npn13G2 Nx=2
XQA6 x1p inn ea vss npn13G2 Nx=2
XQA7 x1p inn ea vss npn13G2 Nx=2
XQA8 x1p inn ea vss npn13G2 Nx=2

* sub-stage 1, pair B, cross-coupled, 2 units per side
XQB1 x1p inp eb vss npn13G2 Nx=2
XQB2 x1p inp eb vss npn13G2 Nx=2
XQB3 x1n inn eb vss npn13G2 Nx=2
XQB4 x1n inn eb vss npn13G2 Nx=2

* sub-stage 1 loads R1
XR1P vdd x1p vss rppd w={r1_width} l={r1_length} m={r1_units}
XR1N vdd x1n vss rppd w={r1_width} l={r1_length} m={r1_units}

* sub-stage 2, 2 units per side
XQC1 outn x1p e2 vss npn13G2 Nx=2
XQC2 outn x1p e2 vss npn13G2 Nx=2
XQC3 outp x1n e2 vss npn13G2 Nx=2
XQC4 outp x1n e2 vss npn13G2 Nx=2

* sub-stage 2 loads R2
XR2P vdd outp vss rppd w={r2_width} l=2.045u m={r2_units}
XR2N vdd outn vss rppd w={r2_width} l=2.045u m={r2_units}

* injector, collectors on sub-stage 1's outputs
XQI1 x1p eadb ei vss npn13G2 Nx={injector_nx}
XQI2 x1n eada ei vss npn13G2 Nx={injector_nx}

* reference diode and fixed tails, 10 uA units
XMR iref iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
* ideal sources i_tail2 and i_tail1 in place of the tails, for the split search
.if (ideal_tails == 1)
IT2 e2 vss {i_tail2}
IT1 ea vss {i_tail1}
.else
XMT2 e2 iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m={tail2_units}
.endif
XMTI ei iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m=5
XMTE es iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m={ea_tail_units}

.if (bias == 1)
* earlier attempts: pair A's fixed half on the iref gate, a 10 uA pmos copy
.if (ideal_tails == 0)
XMTA ea iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m=12
.endif
XMCN pref iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMP0 pref pref vdd vdd sg13_hv_pmos w={copy_width} l=2u ng={copy_fingers} m=1
XMPT cs pref vdd vdd sg13_hv_pmos w={copy_width} l=2u ng={copy_fingers} m=1
XMPV vref pref vdd vdd sg13_hv_pmos w={copy_width} l=2u ng={copy_fingers} m=1
XRV vref vss vss rppd w=0.5u l={vref_length}
XMCA na vref cs vdd sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
XMCB nb vctl cs vdd sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
XMDA na na vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMDB nb nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
.if (ideal_tails == 0)
XMSA ea na vss vss sg13_hv_nmos w=10u l=1u ng=2 m=12
.endif
XMSB eb nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=11
.else
* a 20 uA pmos reference, copied into pair A's fixed half (MPF) and the control tail (MPT)
XMCN pref iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m=2
XMP0 pref pref vdd vdd sg13_hv_pmos w=160u l=2u ng=16 m=1
XMPF na pref vdd vdd sg13_hv_pmos w=160u l=2u ng=16 m=1
XMPT cs pref vdd vdd sg13_hv_pmos w=160u l=2u ng=16 m=1

* control reference at 2/7 of vdd, five units above the tap and two below
XRV1 vdd vd1 vss rhigh w=0.5u l=18u
XRV2 vd1 vd2 vss rhigh w=0.5u l=18u
XRV3 vd2 vd3 vss rhigh w=0.5u l=18u
XRV4 vd3 vd4 vss rhigh w=0.5u l=18u
XRV5 vd4 vref vss rhigh w=0.5u l=18u
XRV6 vref vd6 vss rhigh w=0.5u l=18u
XRV7 vd6 vss vss rhigh w=0.5u l=18u

* gain control pair, vctl high steers its current to pair A
.if (degeneration == 1)
* an attempt with an rppd in each source, to spread the control law
XMCA na vref csa vdd sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
XMCB nb vctl csb vdd sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
XRCA cs csa vss rppd w=1u l={degeneration_length}
XRCB cs csb vss rppd w=1u l={degeneration_length}
.elseif (well_on_source == 0)
XMCA na vref cs vdd sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
XMCB nb vctl cs vdd sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
.endif

* Long-channel mirrors of six times for the tails of sub-stage 1. The steered current
* cancels pair A's fixed half at the minimum-gain end, so their ratio sets k there.
XMDA na na vss vss sg13_hv_nmos w=10u l={mirror_length} ng=2 m=3
XMDB nb nb vss vss sg13_hv_nmos w=10u l={mirror_length} ng=2 m=3
.if (ideal_tails == 0)
XMSA ea na vss vss sg13_hv_nmos w=10u l={mirror_length} ng=2 m=18
.endif
XMSB eb nb vss vss sg13_hv_nmos w=10u l={mirror_length} ng=2 m=17
.endif

* offset loop lowpass, the chains of units below
.if (lowpass_units == 1)
XRSP outp sensep vss rhigh w=0.5u l={lowpass_length}
XRSN outn sensen vss rhigh w=0.5u l={lowpass_length}
.endif
XCS sensep sensen cap_cmim w={sense_cap} l={sense_cap}

* error amplifier
XME1 eada gatep es vss sg13_hv_nmos w=68u l=1u ng=8 m=1
XME2 eadb gaten es vss sg13_hv_nmos w=68u l=1u ng=8 m=1
.if (ea_load_series == 1)
XRE1 vdd eada vss rhigh w=0.5u l={ea_load_length} m={ea_load_units}
XRE2 vdd eadb vss rhigh w=0.5u l={ea_load_length} m={ea_load_units}
.endif

* Bridge the injector bases at the IF, because the injector's collector-base
* capacitance couples the outputs of sub-stage 1 back into them.
.if (bridge == 1)
XCEA eada eadb cap_cmim w=7u l=7u
.endif

* Devices added after the design was first repaired. ngspice draws mismatch for
* the instances of a branch not taken too, so every one of them sits below the
* earlier devices, which then keep the mismatch samples of the earlier designs.

* second injector unit per side
.if (injector_units == 2)
XQI3 x1p eadb ei vss npn13G2 Nx={injector_nx}
XQI4 x1n eada ei vss npn13G2 Nx={injector_nx}
.endif

* Lowpass as a chain of units. A chain adds distributed capacitance, which raises
* the passband peaking, so four units of 45 um are drawn and not eight.
.if (lowpass_units == 4)
XRSP1 outp rsp1 vss rhigh w=0.5u l={lowpass_length}
XRSP2 rsp1 rsp2 vss rhigh w=0.5u l={lowpass_length}
XRSP3 rsp2 rsp3 vss rhigh w=0.5u l={lowpass_length}
XRSP4 rsp3 sensep vss rhigh w=0.5u l={lowpass_length}
XRSN1 outn rsn1 vss rhigh w=0.5u l={lowpass_length}
XRSN2 rsn1 rsn2 vss rhigh w=0.5u l={lowpass_length}
XRSN3 rsn2 rsn3 vss rhigh w=0.5u l={lowpass_length}
XRSN4 rsn3 sensen vss rhigh w=0.5u l={lowpass_length}
.elseif (lowpass_units == 8)
XRSP1 outp rsp1 vss rhigh w=0.5u l={lowpass_length}
XRSP2 rsp1 rsp2 vss rhigh w=0.5u l={lowpass_length}
XRSP3 rsp2 rsp3 vss rhigh w=0.5u l={lowpass_length}
XRSP4 rsp3 rsp4 vss rhigh w=0.5u l={lowpass_length}
XRSP5 rsp4 rsp5 vss rhigh w=0.5u l={lowpass_length}
XRSP6 rsp5 rsp6 vss rhigh w=0.5u l={lowpass_length}
XRSP7 rsp6 rsp7 vss rhigh w=0.5u l={lowpass_length}
XRSP8 rsp7 sensep vss rhigh w=0.5u l={lowpass_length}
XRSN1 outn rsn1 vss rhigh w=0.5u l={lowpass_length}
XRSN2 rsn1 rsn2 vss rhigh w=0.5u l={lowpass_length}
XRSN3 rsn2 rsn3 vss rhigh w=0.5u l={lowpass_length}
XRSN4 rsn3 rsn4 vss rhigh w=0.5u l={lowpass_length}
XRSN5 rsn4 rsn5 vss rhigh w=0.5u l={lowpass_length}
XRSN6 rsn5 rsn6 vss rhigh w=0.5u l={lowpass_length}
XRSN7 rsn6 rsn7 vss rhigh w=0.5u l={lowpass_length}
XRSN8 rsn7 sensen vss rhigh w=0.5u l={lowpass_length}
.endif

* an attempt with error amplifier loads of two units in series
.if (ea_load_series == 2)
XRE1 vdd rea vss rhigh w=0.5u l={ea_load_length} m={ea_load_units}
XRE3 rea eada vss rhigh w=0.5u l={ea_load_length} m={ea_load_units}
XRE2 vdd reb vss rhigh w=0.5u l={ea_load_length} m={ea_load_units}
XRE4 reb eadb vss rhigh w=0.5u l={ea_load_length} m={ea_load_units}
.endif

* control pair with its n-well on its source, as the pmos array ties it
.if (bias == 2)
.if (degeneration == 0)
.if (well_on_source == 1)
XMCA na vref cs cs sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
XMCB nb vctl cs cs sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
.endif
.endif
.endif
.ends design4
