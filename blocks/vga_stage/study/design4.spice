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
.param injector_nx=1 tail2_units=26 copy_width=160u copy_fingers=16 vref_length=72u
.param control_width=160u control_fingers=16 bridge=1 ideal_tails=0 i_tail1=0 i_tail2=0
.param bias=2 r1_length=7.95u degeneration=0 degeneration_length=19.19u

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
XR1P vdd x1p vss rppd w=1u l={r1_length}
XR1N vdd x1n vss rppd w=1u l={r1_length}

* sub-stage 2, 2 units per side
XQC1 outn x1p e2 vss npn13G2 Nx=2
XQC2 outn x1p e2 vss npn13G2 Nx=2
XQC3 outp x1n e2 vss npn13G2 Nx=2
XQC4 outp x1n e2 vss npn13G2 Nx=2

* sub-stage 2 loads R2
XR2P vdd outp vss rppd w=2u l=2.045u
XR2N vdd outn vss rppd w=2u l=2.045u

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
XMTE es iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1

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
.else
XMCA na vref cs vdd sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
XMCB nb vctl cs vdd sg13_hv_pmos w={control_width} l=1u ng={control_fingers} m=1
.endif

* Long-channel mirrors of six times for the tails of sub-stage 1. The steered current
* cancels pair A's fixed half at the minimum-gain end, so their ratio sets k there.
XMDA na na vss vss sg13_hv_nmos w=10u l=4u ng=2 m=3
XMDB nb nb vss vss sg13_hv_nmos w=10u l=4u ng=2 m=3
.if (ideal_tails == 0)
XMSA ea na vss vss sg13_hv_nmos w=10u l=4u ng=2 m=18
.endif
XMSB eb nb vss vss sg13_hv_nmos w=10u l=4u ng=2 m=17
.endif

* offset loop lowpass
XRSP outp sensep vss rhigh w=0.5u l=360u
XRSN outn sensen vss rhigh w=0.5u l=360u
XCS sensep sensen cap_cmim w=23u l=23u

* error amplifier
XME1 eada gatep es vss sg13_hv_nmos w=68u l=1u ng=8 m=1
XME2 eadb gaten es vss sg13_hv_nmos w=68u l=1u ng=8 m=1
XRE1 vdd eada vss rhigh w=0.5u l=18u
XRE2 vdd eadb vss rhigh w=0.5u l=18u

* Bridge the injector bases at the IF, because the injector's collector-base
* capacitance couples the outputs of sub-stage 1 back into them.
.if (bridge == 1)
XCEA eada eadb cap_cmim w=7u l=7u
.endif
.ends design4
