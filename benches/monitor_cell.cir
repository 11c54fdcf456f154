* stagerect rail monitor (brown-out detector) cell, filled by analysis/monitor.py
* Ports: vdd (rectified rail), pg (power good, high = rail above threshold), vss.
* Bias: subthreshold beta multiplier (PTAT current I = n*UT*ln(kb)/R1), started by MS1..MS3.
* Reference: vr = Vgs(MN3 at I) + I*R2 (CTAT + PTAT, resistor ratio R2/R1 sets the temperature slope).
* Divider RT / RA / RS from the rail; MH shorts RS while PG is low (pgb high): rising threshold
* vr*(RT+RA)/RA, falling threshold vr*(RT+RA+RS)/(RA+RS).
* Comparator: nmos pair (MN4 at vr, MN5 at tap), pmos mirror load, tail MN6 mirrored from MN1;
* second stage MP6 / sink MN7 (o2 high = good); two inverters give pgb and pg.
* Reference-ready lock: MPR (bias mirror) against MNR (gate vr) makes nr high until vr has
* charged (rhigh R2 is slow), and MNQ then holds o2 (so PG) low.
* rhigh: w=0.5u, each resistor drawn as one body of length l with b bends (leff ~ (b+1)*l).
.subckt {name}_mon vdd pg vss
XMP1 n1 pb vdd vdd sg13_hv_pmos w={pw}u l={pl}u ng=1 m=1
XMP2 pb pb vdd vdd sg13_hv_pmos w={pw}u l={pl}u ng=1 m=1
XMN1 n1 n1 vss vss sg13_hv_nmos w={nw}u l={nl}u ng=1 m=1
XMN2 pb n1 ns vss sg13_hv_nmos w={nw}u l={nl}u ng=1 m={kb}
XR1 ns vss vss rhigh w=0.5u l={r1_seg}u b={rb} m=1
XMS1A su vss sa vdd sg13_hv_pmos w=0.3u l={su_l}u ng=1 m=1
XMS1B sa vss vdd vdd sg13_hv_pmos w=0.3u l={su_l}u ng=1 m=1
XMS2 su n1 vss vss sg13_hv_nmos w=10u l=0.5u ng=1 m=2
XMS3 pb su vss vss sg13_hv_nmos w=0.3u l=2u ng=1 m=1
XMP3 vr pb vdd vdd sg13_hv_pmos w={pw}u l={pl}u ng=1 m=1
XR2 vr vr2 vss rhigh w=0.5u l={r2_seg}u b={rb} m=1
XMN3 vr2 vr2 vss vss sg13_hv_nmos w={nw}u l={nl}u ng=1 m=1
XRT vdd tap vss rhigh w=0.5u l={rt_seg}u b={rb} m=1
XRA tap h vss rhigh w=0.5u l={ra_seg}u b={rb} m=1
XRS h vss vss rhigh w=0.5u l={rs_seg}u b={rb} m=1
XMH h pgb vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMN4 d4 vr tl vss sg13_hv_nmos w={nw}u l={nl}u ng=1 m=2
XMN5 o1 tap tl vss sg13_hv_nmos w={nw}u l={nl}u ng=1 m=2
XMN6 tl n1 vss vss sg13_hv_nmos w={nw}u l={nl}u ng=1 m=1
XMP4 d4 d4 vdd vdd sg13_hv_pmos w={pw}u l={pl}u ng=1 m=1
XMP5 o1 d4 vdd vdd sg13_hv_pmos w={pw}u l={pl}u ng=1 m=1
XMP6 o2 o1 vdd vdd sg13_hv_pmos w={pw}u l={pl}u ng=1 m=1
XMPR nr pb vdd vdd sg13_hv_pmos w={pw}u l={rdy_pl}u ng=1 m=1
XMNR nr vr vss vss sg13_hv_nmos w=0.5u l={rdy_nl}u ng=1 m=1
XMNQ o2 nr vss vss sg13_hv_nmos w=1u l=1u ng=1 m=1
XMN7 o2 n1 vss vss sg13_hv_nmos w={nw}u l={nl}u ng=1 m=1
XMP8 pgb o2 vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMN8 pgb o2 vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1
XMP9 pg pgb vdd vdd sg13_hv_pmos w=0.5u l=1u ng=1 m=1
XMN9 pg pgb vss vss sg13_hv_nmos w=0.5u l=1u ng=1 m=1
.ends
