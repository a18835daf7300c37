* valset_zcd: zero-crossing detector, three preamplifiers, hysteresis comparator, output inverter
.subckt valset_zcd vxp vxn en en1 zcd bias vdda vss
* preamplifier 1, on with en1
XM1a o1n vxp t1 vss sg13_lv_nmos w=4.5u l=0.18u ng=2 ; Cin 12 fF (max 15), gm/Id 12, L 0.18: lower Vt, tail headroom
XM1b o1p vxn t1 vss sg13_lv_nmos w=4.5u l=0.18u ng=2 ; matched to XM1a
XR1a vdda o1n vss rppd w=0.5u l=9.98u b=0 ; 5.2 kohm, 0.26 V drop: gain 2.9, CM for preamp 2
XR1b vdda o1p vss rppd w=0.5u l=9.98u b=0 ; matched to XR1a
XS1 t1 en1 s1 vss sg13_lv_nmos w=5u l=0.13u ng=2 ; tail switch, under 20 mV at 100 uA
XT1 s1 bias vss vss sg13_lv_nmos w=20u l=1u ng=10 ; 100 uA tail, 10 x the 10 uA reference
* preamplifier 2, on with en
XM2a o2n o1p t2 vss sg13_lv_nmos w=3u l=0.13u ng=2 ; small Cin loads preamp 1 lightly
XM2b o2p o1n t2 vss sg13_lv_nmos w=3u l=0.13u ng=2 ; matched to XM2a
XR2a vdda o2n vss rppd w=0.5u l=5.61u b=0 ; 2.95 kohm, 0.31 V drop, gain 2.8
XR2b vdda o2p vss rppd w=0.5u l=5.61u b=0 ; matched to XR2a
XS2 t2 en s2 vss sg13_lv_nmos w=10.5u l=0.13u ng=2 ; tail switch, under 20 mV at 210 uA
XT2 s2 bias vss vss sg13_lv_nmos w=42u l=1u ng=21 ; 210 uA tail, 21 x reference
* preamplifier 3, on with en
XM3a o3n o2p t3 vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ; bandwidth first, gm/Id 8
XM3b o3p o2n t3 vss sg13_lv_nmos w=3.5u l=0.13u ng=2 ; matched to XM3a
XR3a vdda o3n vss rppd w=0.5u l=4.17u b=0 ; 2.21 kohm, 0.31 V drop, gain 2.4
XR3b vdda o3p vss rppd w=0.5u l=4.17u b=0 ; matched to XR3a
XS3 t3 en s3 vss sg13_lv_nmos w=14u l=0.13u ng=2 ; tail switch, under 20 mV at 280 uA
XT3 s3 bias vss vss sg13_lv_nmos w=56u l=1u ng=28 ; 280 uA tail, 28 x reference
* hysteresis comparator
XMca ca o3p tc vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ; small gate load on preamp 3, steers 400 uA
XMcb cb o3n tc vss sg13_lv_nmos w=4.5u l=0.13u ng=2 ; matched to XMca
XSc tc en sc vss sg13_lv_nmos w=20u l=0.13u ng=2 ; tail switch, under 20 mV at 400 uA
XTc sc bias vss vss sg13_lv_nmos w=80u l=1u ng=40 ; 400 uA tail, 40 x reference
XMda ca ca vdda vdda sg13_lv_pmos w=1.6u l=0.13u ng=1 ; diode load, small for low node C
XMdb cb cb vdda vdda sg13_lv_pmos w=1.6u l=0.13u ng=1 ; matched to XMda
XMxa ca cb vdda vdda sg13_lv_pmos w=1.9u l=0.13u ng=1 ; cross-coupled, 1.19 x diode: regeneration, no latch
XMxb cb ca vdda vdda sg13_lv_pmos w=1.9u l=0.13u ng=1 ; matched to XMxa
XRab ca cb vss rppd w=0.5u l=20u b=0 ; 10.3 kohm clamp, limits swing for fast recovery
* static hysteresis: the output steers a small current into the preamp 3 load
* on the side that holds the present state
XH1 o3n zcd th vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; zcd high: lowers o3n, holds high
XH2 o3p out th vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; zcd low: lowers o3p, holds low
XSh th en sh vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ; off with en
XTh sh bias vss vss sg13_lv_nmos w=1.45u l=1u ng=1 ; 7 uA: hysteresis 3 x input noise
* current-mode output stage
XMoa na ca vdda vdda sg13_lv_pmos w=2.8u l=0.13u ng=1 ; copies side a, 1.7 x diode
XMob out cb vdda vdda sg13_lv_pmos w=2.8u l=0.13u ng=1 ; copies side b, equal load on ca and cb
XMn1 na na vss vss sg13_lv_nmos w=3.1u l=0.13u ng=1 ; mirror input, low na capacitance
XMn2 out na vss vss sg13_lv_nmos w=3.1u l=0.13u ng=1 ; pull-down, 1:1 mirror
XMpu out en vdda vdda sg13_lv_pmos w=0.5u l=0.13u ng=1 ; holds out high, zcd low, when off
* output inverter
XMin zcd out vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ; drives one kit input and wire
XMip zcd out vdda vdda sg13_lv_pmos w=2u l=0.13u ng=1 ; 2 x NMOS for equal edges
* bias charge compensation: MOS caps on bias that take back the channel charge
* the tail mirrors release when their drains rise at enable
XIna enb en vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; enb edge as fast as the tail nodes
XIpa enb en vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ; 2 x NMOS
XInb en1b en1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ; en1b edge as fast as tail 1
XIpb en1b en1 vdda vdda sg13_lv_pmos w=4u l=0.13u ng=2 ; 2 x NMOS
XK1 en1b bias en1b vss sg13_lv_nmos w=5.6u l=1u ng=3 ; 28% of tail 1 area nulls its kick
XK2 enb bias enb vss sg13_lv_nmos w=37.4u l=1u ng=19 ; 21% of tails 2, 3, c nulls their kick
* estimated wire loads
Cw_o1p o1p vss 1f ; est. wire
Cw_o1n o1n vss 1f ; est. wire
Cw_o2p o2p vss 1f ; est. wire
Cw_o2n o2n vss 1f ; est. wire
Cw_o3p o3p vss 1f ; est. wire
Cw_o3n o3n vss 1f ; est. wire
Cw_ca ca vss 1f ; est. wire
Cw_cb cb vss 1f ; est. wire
Cw_na na vss 0.5f ; est. wire
Cw_th th vss 0.5f ; est. wire
Cw_out out vss 1f ; est. wire
Cw_zcd zcd vss 1f ; est. wire
.ends valset_zcd
