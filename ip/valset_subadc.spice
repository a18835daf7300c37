* valset_subadc: 1.5-bit sub-ADC with crossing-direction latches
* StrongARM latch, four inputs: x side gates inp and rlo, y side inn and rhi.
* outp high when inp - inn > rhi - rlo. clk and arm both high: evaluate;
* clk low: both outputs high. t starts each precharge at 0: no memory.
.subckt valset_subadc_sa inp inn rhi rlo clk arm outp outn vdd vss
* tails, one a pair: no current steering between the pairs
* clk switches, arm cuts them outside the strobe window
XM0 t clk ta vss sg13_lv_nmos w=8u l=0.13u ng=4 ; input pair strobe: fast collapse of t
XM0a ta arm vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; window, static at the strobe: wide
XM0r tr clk tb vss sg13_lv_nmos w=8u l=0.13u ng=4 ; reference pair strobe, as XM0
XM0b tb arm vss vss sg13_lv_nmos w=12u l=0.13u ng=6 ; window, as XM0a
* input pairs
XM1 x inp t vss sg13_lv_nmos w=16u l=0.25u ng=8 ; 4 um^2: 2 mV sigma a device; short L for speed
XM2 y inn t vss sg13_lv_nmos w=16u l=0.25u ng=8 ; matches XM1
XM3 x rlo tr vss sg13_lv_nmos w=16u l=0.25u ng=8 ; reference pair, same as XM1
XM4 y rhi tr vss sg13_lv_nmos w=16u l=0.25u ng=8 ; matches XM3
* cross-coupled latch
XM5 outn outp x vss sg13_lv_nmos w=6u l=0.18u ng=3 ; latch gm; 1.1 um^2 for offset, L=0.18 faster than 0.13
XM6 outp outn y vss sg13_lv_nmos w=6u l=0.18u ng=3 ; matches XM5
XM7 outn outp vdd vdd sg13_lv_pmos w=4u l=0.18u ng=2 ; pull-up, lifts the mid-rail point
XM8 outp outn vdd vdd sg13_lv_pmos w=4u l=0.18u ng=2 ; matches XM7
* precharge while phi1e is high; the decision holds through phi2
XM9 outn clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; output reset in 24 ns; small load
XM10 outp clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; matches XM9
XM11 x clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; clears x: no memory
XM12 y clk vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 ; matches XM11
* wire loads
Cw_x x vss 1f ; est. wire
Cw_ta ta vss 1f ; est. wire
Cw_tb tb vss 1f ; est. wire
Cw_y y vss 1f ; est. wire
Cw_op outp vss 1f ; est. wire
Cw_on outn vss 1f ; est. wire
.ends valset_subadc_sa

* dp: Vin > +Vref/4; dn: Vin < -Vref/4; dir: sign(2 Vin - D Vref).
.subckt valset_subadc vinp vinn vrefp vrefn phi1e phi2 dp dn dir vdda vddd vss
* reference ladder, 8 equal rppd units
XR1 vrefn r45 vss rppd w=0.5u l=9.5u b=0 ; 5 kohm unit: 10 uA from Vref
XR2 r45 r50 vss rppd w=0.5u l=9.5u b=0 ; unit
XR3 r50 r55 vss rppd w=0.5u l=9.5u b=0 ; unit
XR4 r55 r60 vss rppd w=0.5u l=9.5u b=0 ; unit
XR5 r60 r65 vss rppd w=0.5u l=9.5u b=0 ; unit
XR6 r65 r70 vss rppd w=0.5u l=9.5u b=0 ; unit
XR7 r70 r75 vss rppd w=0.5u l=9.5u b=0 ; unit
XR8 r75 vrefp vss rppd w=0.5u l=9.5u b=0 ; unit
* tap decoupling
XC50 r50 vss cap_cmim w=17u l=17u ; 0.44 pF: tap kick matches the input kick
XC55 r55 vss cap_cmim w=17u l=17u ; 0.44 pF
XC60 r60 vss cap_cmim w=17u l=17u ; 0.44 pF
XC65 r65 vss cap_cmim w=17u l=17u ; 0.44 pF
XC70 r70 vss cap_cmim w=17u l=17u ; 0.44 pF
* strobe: armed from phi1e high to phi2 high
Xarm1 armb phi1e arm vddd vss sg13g2_nor2_1 ; state latch, light load
Xarm2 arm phi2 armb vddd vss sg13g2_nor2_1 ; state latch
Xarmd armd arm vddd vss sg13g2_buf_2 ; drives 5 window switches
* The strobe waits a kit delay cell after PHI1E, so the latches' kickback reaches the input only
* after the top-plate switches have opened and the sample is frozen.
Xdly phi1ed phi1e vddd vss sg13g2_dlygate4sd1_1
Xclk clk phi1ed vddd vss sg13g2_inv_16 ; 10 tails, 20 precharge gates
* latches: thresholds +0.2, +0.1, 0, -0.1, -0.2 V
Xsp2 vinp vinn r70 r50 clk armd op2 on2 vdda vss valset_subadc_sa ; +Vref/2
Xsp1 vinp vinn r65 r55 clk armd op1 on1 vdda vss valset_subadc_sa ; +Vref/4
Xs0 vinp vinn r60 r60 clk armd op0 on0 vdda vss valset_subadc_sa ; zero
Xsm1 vinp vinn r55 r65 clk armd om1 onm1 vdda vss valset_subadc_sa ; -Vref/4
Xsm2 vinp vinn r50 r70 clk armd om2 onm2 vdda vss valset_subadc_sa ; -Vref/2
* output inverters: equal, state-free loads on the latch outputs
* sn high: decided above; sp high: decided below; both low in precharge
Xinp2 snp2 on2 vddd vss sg13g2_inv_1 ; above +Vref/2
Xipp2 spp2 op2 vddd vss sg13g2_inv_1 ; below +Vref/2
Xinp1 snp1 on1 vddd vss sg13g2_inv_1 ; above +Vref/4
Xipp1 spp1 op1 vddd vss sg13g2_inv_1 ; below +Vref/4
Xin0 sn0 on0 vddd vss sg13g2_inv_1 ; above zero
Xip0 sp0 op0 vddd vss sg13g2_inv_1 ; below zero
Xinm1 snm1 onm1 vddd vss sg13g2_inv_1 ; above -Vref/4
Xipm1 spm1 om1 vddd vss sg13g2_inv_1 ; below -Vref/4
Xinm2 snm2 onm2 vddd vss sg13g2_inv_1 ; above -Vref/2
Xipm2 spm2 om2 vddd vss sg13g2_inv_1 ; below -Vref/2
* D: SR latches on +-Vref/4, held until the next strobe
Xqp1a cp1 spp1 cp1b vddd vss sg13g2_nor2_2 ; reset by below
Xqp1b cp1b snp1 cp1 vddd vss sg13g2_nor2_2 ; set by above
Xqm1a cm1 spm1 cm1b vddd vss sg13g2_nor2_2 ; reset by below
Xqm1b cm1b snm1 cm1 vddd vss sg13g2_nor2_2 ; set by above
Xdp dp cp1b vddd vss sg13g2_inv_4 ; Vin above +Vref/4; 20 fF load
Xdn dn cm1 vddd vss sg13g2_inv_4 ; Vin below -Vref/4; 20 fF load
* direction, selected from the strobe results, then latched:
* D=+1 takes +Vref/2, D=0 takes zero, D=-1 takes -Vref/2
Xdset dsb sn0 spp1 snm2 spm1 snp2 vddd vss sg13g2_a221oi_1 ; low: above 0 with D=0, above -Vref/2 with D=-1, or above +Vref/2
Xdrst drb spp2 snp1 sp0 snm1 spm2 vddd vss sg13g2_a221oi_1 ; low: below +Vref/2 with D=+1, below 0 with D=0, or below -Vref/2
Xqda dir dsb dirq vddd vss sg13g2_nand2_2 ; set; 20 fF load
Xqdb dirq drb dir vddd vss sg13g2_nand2_2 ; reset; as strong as the set side
* wire loads
Cw_clk clk vss 10f ; est. wire, across five latches
Cw_arm armd vss 10f ; est. wire
Cw_r50 r50 vss 3f ; est. wire
Cw_r55 r55 vss 3f ; est. wire
Cw_r60 r60 vss 3f ; est. wire
Cw_r65 r65 vss 3f ; est. wire
Cw_r70 r70 vss 3f ; est. wire
Cw_inp vinp vss 5f ; est. wire
Cw_inn vinn vss 5f ; est. wire
.ends valset_subadc
