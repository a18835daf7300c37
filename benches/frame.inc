* VALSET bench frame: supplies, references, clocks and the next stage
* t = 0 starts in PHI1; conversion k has PHI2 rising at 25 + 50k ns and the reset is released at
* 12 ns. The caller defines the supplies vdda, vddd and vbuf (bench drivers, outside the supply
* current), IREF, the input sources vip0 and vin0 (ideal levels), and instantiates the stage
* through Xtop. The first conversion after the supply ramp is not a valid one (its estimation
* phase is slow and its LS comes from the timeout, 3.8 mV off at a D = 0 input at tt), so every
* bench but the start-up one spends conversion 0 as a warm-up and measures from conversion 1.

* KLU runs these transients about 1.4 times faster (it is kept out of .noise)
.option klu

* With the supplies at 0 V at the start some device nodes carry no current at all, and at ss_cold
* the matrix goes singular there; gmin and source stepping then fail and the operating point
* would come from the transient fallback. A 1 Tohm shunt on every node (0.6 pA at the common
* mode, 0.1 uV on 0.5 pF over a run) gives those nodes a DC path.
.option rshunt=1e12

* references, common modes and the input ramp with the supplies (0 to 10 ns): with every source at
* 0 V at the start the operating point is the trivial one at every corner, where levels on pins of
* an unpowered stage forward-bias its wells and the DC solution fails at ss_cold
Vramp ramp 0 PWL(0 0 10n 1)
* references and common modes, each through its pin resistance
Brp rp0 0 V=0.8*v(ramp)
Rrp rp0 vrefp 25
Brn rn0 0 V=0.4*v(ramp)
Rrn rn0 vrefn 25

* sub-ADC ladder references, own pins
Rrpa rp0 vrefpa 25
Rrna rn0 vrefna 25

Bcm cm0 0 V=0.6*v(ramp)
Rcm cm0 vcm 25
Bcmi cmi0 0 V=0.60*v(ramp)
Rcmi cmi0 vcmi 25

* input through 100 ohm a side
Rip vip0 vinp 100
Rin vin0 vinn 100

* clocks with real edges through kit buffers; the next stage's two edges drive bootstrap cells,
* so their buffers are large enough to keep the edges apart at ss
Vp1 p1s 0 PULSE({vddd} 0 23.5n 0.1n 0.1n 24.9n 50n)
Vp1e p1es 0 PULSE({vddd} 0 23.0n 0.1n 0.1n 25.4n 50n)
Vp2 p2s 0 PULSE(0 {vddd} 25n 0.1n 0.1n 22.3n 50n)
Vp2n p2ns 0 PULSE(0 {vddd} 25n 0.1n 0.1n 21.9n 50n)
Vp2s p2ss 0 PULSE(0 {vddd} 25n 0.1n 0.1n 22.1n 50n)
Vclk clks 0 PULSE(0 {vddd} 1.5625n 0.1n 0.1n 1.4625n 3.125n)
Vrst rsts 0 PWL(0 0 12n 0 12.1n {vddd})
Xb1 phi1 p1s vbuf 0 sg13g2_buf_2
Xb2 phi1e p1es vbuf 0 sg13g2_buf_2
Xb3 phi2 p2s vbuf 0 sg13g2_buf_2
Xb4 phi2n p2ns vbuf 0 sg13g2_buf_8
Xb5 clk320 clks vbuf 0 sg13g2_buf_2
Xb6 rst_n rsts vbuf 0 sg13g2_buf_2
Xb10 phi2s p2ss vbuf 0 sg13g2_buf_8
Xb11 phi2sb phi2s vbuf 0 sg13g2_inv_4
Xb7 phi1n phi1 vbuf 0 sg13g2_inv_2
Xb8 phi2nb phi2n vbuf 0 sg13g2_inv_4
Xb9 phi2b phi2 vbuf 0 sg13g2_inv_2

* the code's load: the digital correction's input, one kit buffer a bit
Xbdp dpo dp vbuf 0 sg13g2_buf_1
Xbdn dno dn vbuf 0 sg13g2_buf_1

* static pins
Vdc2 dcnt2 0 0
Vdc1 dcnt1 0 0
Vdc0 dcnt0 0 0

* next stage: 0.5 pF per output, bottom-plate sampled. Its summing-side plate (to VCM) opens at
* phi2n falling (22.0 ns), which freezes its charge; its input side opens on its own edge, phi2s
* falling (22.2 ns), before PHI2 opens the stage's switches (22.4 ns). The residue is read between
* the two edges. Top plate and bottom plate reset while it would amplify.
* Its sampling switches are NMOS with bootstrapped gates, as this stage's own: a transmission gate
* at mid-rail lags the output by 5 to 13 mV at ss_cold.
Xbnsp voutp gnsp phi2s phi2sb vbuf vss_ns valset_swnet_boot wc=11.5u
Xbnsn voutn gnsn phi2s phi2sb vbuf vss_ns valset_swnet_boot wc=11.5u
XMnsp nsp gnsp voutp vss_ns sg13_lv_nmos w=6u l=0.13u ng=2
XMnsn nsn gnsn voutn vss_ns sg13_lv_nmos w=6u l=0.13u ng=2
XCnp nsp nbp cap_cmim w=18.26u l=18.26u
XCnn nsn nbn cap_cmim w=18.26u l=18.26u
Xbnb vcm gnb phi2n phi2nb vbuf vss_ns valset_swnet_boot wc=11.5u
XMnbp nbp gnb vcm vss_ns sg13_lv_nmos w=6u l=0.13u ng=2
XMnbn nbn gnb vcm vss_ns sg13_lv_nmos w=6u l=0.13u ng=2
XRnp nsp phi1 phi1n vcm vbuf vss_ns valset_bench_tg
XRnn nsn phi1 phi1n vcm vbuf vss_ns valset_bench_tg
XQnp nbp phi1 phi1n vcm vbuf vss_ns valset_bench_tg
XQnn nbn phi1 phi1n vcm vbuf vss_ns valset_bench_tg
Vns vss_ns 0 0

.subckt valset_bench_tg a en enb b vpos vneg
XMn a en b vneg sg13_lv_nmos w=4u l=0.13u ng=1
XMp a enb b vpos sg13_lv_pmos w=8u l=0.13u ng=1
.ends valset_bench_tg
