* Design 3, one pair with trimmed loads and load modulation

* The trim is modelled by the drawn length of each bottom load segment (l_bottom),
* which the study chooses per corner from a measured load drop. Trim switches are
* left out, which favours this design.
.subckt design3 vdd vss inp inn outp outn vctl iref sensep sensen gatep gaten tail_units=47 l_bottom=2.42u

* pair A, 8 units of Nx = 2 per side
XQA1 outn inp ea vss npn13G2 Nx=2
XQA2 outn inp ea vss npn13G2 Nx=2
XQA3 outn inp ea vss npn13G2 Nx=2
XQA4 outn inp ea vss npn13G2 Nx=2
XQA5 outn inp ea vss npn13G2 Nx=2
XQA6 outn inp ea vss npn13G2 Nx=2
XQA7 outn inp ea vss npn13G2 Nx=2
XQA8 outn inp ea vss npn13G2 Nx=2
XQA9 outp inn ea vss npn13G2 Nx=2
XQA10 outp inn ea vss npn13G2 Nx=2
XQA11 outp inn ea vss npn13G2 Nx=2
XQA12 outp inn ea vss npn13G2 Nx=2
XQA13 outp inn ea vss npn13G2 Nx=2
XQA14 outp inn ea vss npn13G2 Nx=2
XQA15 outp inn ea vss npn13G2 Nx=2
XQA16 outp inn ea vss npn13G2 Nx=2

* pair B, cross-coupled, 4 units per side
XQB1 outp inp eb vss npn13G2 Nx=2
XQB2 outp inp eb vss npn13G2 Nx=2
XQB3 outp inp eb vss npn13G2 Nx=2
XQB4 outp inp eb vss npn13G2 Nx=2
XQB5 outn inn eb vss npn13G2 Nx=2
XQB6 outn inn eb vss npn13G2 Nx=2
XQB7 outn inn eb vss npn13G2 Nx=2
XQB8 outn inn eb vss npn13G2 Nx=2

* loads, a top segment bridged by a triode pmos and a trimmed bottom segment
XRTP vdd topp vss rppd w=2u l=1.27u
XRTN vdd topn vss rppd w=2u l=1.27u
XRBP topp outp vss rppd w=2u l={l_bottom}
XRBN topn outn vss rppd w=2u l={l_bottom}
XMLP topp eada vdd vdd sg13_hv_pmos w=100u l=0.5u ng=10 m=1
XMLN topn eadb vdd vdd sg13_hv_pmos w=100u l=0.5u ng=10 m=1

* reference diode and tails, 10 uA units
XMR iref iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMTA ea iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m={tail_units}
XMTE es iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1

* pmos copy of the reference
XMCN pref iref vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMP0 pref pref vdd vdd sg13_hv_pmos w=160u l=2u ng=16 m=1
XMPT cs pref vdd vdd sg13_hv_pmos w=160u l=2u ng=16 m=1
XMPV vref pref vdd vdd sg13_hv_pmos w=160u l=2u ng=16 m=1
XRV vref vss vss rppd w=0.5u l=72u

* gain control pair, vctl high steers the current to pair A
XMCA na vref cs vdd sg13_hv_pmos w=80u l=1u ng=8 m=1
XMCB nb vctl cs vdd sg13_hv_pmos w=80u l=1u ng=8 m=1
XMDA na na vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMDB nb nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m=1
XMSA ea na vss vss sg13_hv_nmos w=10u l=1u ng=2 m={tail_units}
XMSB eb nb vss vss sg13_hv_nmos w=10u l=1u ng=2 m={tail_units*11/12}

* offset loop lowpass
XRSP outp sensep vss rhigh w=0.5u l=360u
XRSN outn sensen vss rhigh w=0.5u l=360u
XCS sensep sensen cap_cmim w=23u l=23u

* error amplifier, its outputs biased near the pmos threshold below vdd
XME1 eada gatep es vss sg13_hv_nmos w=68u l=1u ng=8 m=1
XME2 eadb gaten es vss sg13_hv_nmos w=68u l=1u ng=8 m=1
XRE1 vdd eada vss rhigh w=0.5u l=55u
XRE2 vdd eadb vss rhigh w=0.5u l=55u
.ends design3
