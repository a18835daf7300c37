* valset_subadc: 1.5-bit sub-ADC with crossing-direction latches
* StrongARM latch, four inputs: x side gates inp and rlo, y side inn and rhi.
* outp high when inp - inn > rhi - rlo. Both outputs high while clk is low;
* the decision stays on the outputs until clk falls.
.subckt valset_subadc_sa inp inn rhi rlo clk arm outp outn vdd vss
* tail: clk switches, arm cuts it outside the strobe window
XM0 t clk ta vss sg13_lv_nmos w=8u l=0.13u ng=4 ; strobe switch, 2x for the stack
XM0a ta arm vss vss sg13_lv_nmos w=8u l=0.13u ng=4 ; window, static at the strobe
* input pairs
XM1 x inp t vss sg13_lv_nmos w=4u l=0.5u ng=2 ; 2 um^2: 2.8 mV sigma a device
XM2 y inn t vss sg13_lv_nmos w=4u l=0.5u ng=2 ; matches XM1
XM3 x rlo t vss sg13_lv_nmos w=4u l=0.5u ng=2 ; reference pair, same as XM1
XM4 y rhi t vss sg13_lv_nmos w=4u l=0.5u ng=2 ; matches XM3
* cross-coupled latch
XM5 outn outp x vss sg13_lv_nmos w=2u l=0.13u ng=1 ; latch gm, regeneration
XM6 outp outn y vss sg13_lv_nmos w=2u l=0.13u ng=1 ; matches XM5
XM7 outn outp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; latch gm, pull-up
XM8 outp outn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ; matches XM7
* precharge
XM9 outn clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; output reset in the hold phase
XM10 outp clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches XM9
XM11 x clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; clears x: no memory
XM12 y clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ; matches XM11
* wire loads
Cw_x x vss 1f ; est. wire
Cw_ta ta vss 1f ; est. wire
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
XC50 r50 vss cap_cmim w=19u l=19u ; 0.55 pF: tap kick matches the input kick
XC55 r55 vss cap_cmim w=19u l=19u ; 0.55 pF
XC60 r60 vss cap_cmim w=19u l=19u ; 0.55 pF
XC65 r65 vss cap_cmim w=19u l=19u ; 0.55 pF
XC70 r70 vss cap_cmim w=19u l=19u ; 0.55 pF
* strobe: armed from phi1e high to phi2 high
Xarm1 armb phi1e arm vddd vss sg13g2_nor2_1 ; state latch, light load
Xarm2 arm phi2 armb vddd vss sg13g2_nor2_1 ; state latch
Xarmd armd arm vddd vss sg13g2_buf_2 ; drives 5 window switches
Xclk clk phi1e vddd vss sg13g2_inv_8 ; one stage from phi1e: 5 tails, 20 precharge gates
* latches: thresholds +0.2, +0.1, 0, -0.1, -0.2 V
Xsp2 vinp vinn r70 r50 clk armd op2 on2 vdda vss valset_subadc_sa ; +Vref/2
Xsp1 vinp vinn r65 r55 clk armd op1 on1 vdda vss valset_subadc_sa ; +Vref/4
Xs0 vinp vinn r60 r60 clk armd op0 on0 vdda vss valset_subadc_sa ; zero
Xsm1 vinp vinn r55 r65 clk armd om1 onm1 vdda vss valset_subadc_sa ; -Vref/4
Xsm2 vinp vinn r50 r70 clk armd om2 onm2 vdda vss valset_subadc_sa ; -Vref/2
* SR latches, latch outputs on the lower NMOS (pin B): equal loads in either state
* c high when Vin is above the threshold
Xqp2a cp2 cp2b on2 vddd vss sg13g2_nand2_1 ; set by on2 low
Xqp2b cp2b cp2 op2 vddd vss sg13g2_nand2_1 ; reset by op2 low
Xqp1a dp cp1b on1 vddd vss sg13g2_nand2_2 ; set; drives dp
Xqp1b cp1b dp op1 vddd vss sg13g2_nand2_2 ; reset; same load as the set side
Xq0a c0 c0b on0 vddd vss sg13g2_nand2_1 ; set
Xq0b c0b c0 op0 vddd vss sg13g2_nand2_1 ; reset
Xqm1a cm1 dn onm1 vddd vss sg13g2_nand2_2 ; set; same load as the reset side
Xqm1b dn cm1 om1 vddd vss sg13g2_nand2_2 ; reset; drives dn
Xqm2a cm2 cm2b onm2 vddd vss sg13g2_nand2_1 ; set
Xqm2b cm2b cm2 om2 vddd vss sg13g2_nand2_1 ; reset
* direction: D=+1 takes +Vref/2, D=-1 takes -Vref/2, D=0 takes zero
Xdp dp2 dp cp2 vddd vss sg13g2_nand2_1 ; D=+1 and above +Vref/2
Xdz dz0 cp1b cm1 c0 vddd vss sg13g2_nand3_1 ; D=0 and above zero
Xdm dm2 dn cm2 vddd vss sg13g2_nand2_1 ; D=-1 and above -Vref/2
Xdir dir dp2 dz0 dm2 vddd vss sg13g2_nand3_1 ; any of the three; 20 fF load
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
