// valset_seq: VALSET phase sequencer
module valset_seq #(
    parameter int TMO     = 4,  // timeout, clk320 edges after phi2 rises
    parameter int HOLD_LS = 3   // HOLDC: LS edge after phi2 rises
) (
    input  logic       phi1,    // sample, clears the state
    input  logic       phi1e,   // early phi1
    input  logic       phi2,    // amplify
    input  logic       clk320,  // 320 MHz, locked to phi2
    input  logic       rst_n,   // asynchronous reset
    input  logic       zcd,     // 1: vx > 0
    input  logic       dir,     // 1: residue > 0
    input  logic [2:0] dcnt,    // D delay, clk320 edges
    input  logic       holdc,   // conventional CLS stage
    output logic       ls,      // level shift
    output logic       comp,    // compensation connected
    output logic       en_zcd,  // later detector stages
    output logic       en1      // first detector stage
);

  // parameter range
  if (TMO < 1 || TMO > 6) $error("TMO must lie in 1..6");
  if (HOLD_LS < 1 || HOLD_LS > 6) $error("HOLD_LS must lie in 1..6");

  localparam logic [2:0] TMO_LAST = 3'(TMO - 1);
  localparam logic [2:0] HLS_LAST = 3'(HOLD_LS - 1);
  localparam logic [2:0] CLAMP_LAST = 3'd5;  // D by the 6th edge

  // state clear: reset or phi1
  logic clr_n;
  assign clr_n = rst_n & ~phi1;

  // clk320 gated to phi2
  logic gclk;
  sg13g2_lgcp_1 u_cg (
      .GCLK(gclk),
      .CLK (clk320),
      .GATE(phi2)
  );

  // detector on its starting side
  logic start;
  assign start = zcd ^ dir;

  // arm: starting side seen in phi2
  logic arm, arm_g;
  assign arm_g = phi2 & start & ~holdc;
  sg13g2_dlhrq_1 u_arm (  // kit latch, true asynchronous clear
      .Q(arm),
      .D(1'b1),
      .GATE(arm_g),
      .RESET_B(clr_n)
  );

  // fire: crossing after arm, no clock
  logic arm_p, arm_n, zcd_n, fire_n, fire, ls_zcd;
  assign arm_p = arm & dir;  // armed, crossing is a zcd rise
  assign arm_n = arm & ~dir;  // armed, crossing is a zcd fall
  sg13g2_inv_1 u_zn (  // kit gates: two from zcd to LS
      .Y(zcd_n),
      .A(zcd)
  );
  sg13g2_a22oi_1 u_fire (
      .Y (fire_n),
      .A1(arm_p),
      .A2(zcd),
      .B1(arm_n),
      .B2(zcd_n)
  );
  assign fire = ~fire_n;
  always_ff @(posedge fire or negedge clr_n)
    if (!clr_n) ls_zcd <= 1'b0;
    else ls_zcd <= 1'b1;

  // clocked state
  logic [2:0] cyc;  // gated edges since phi2
  logic [2:0] dcyc;  // edges since ls_s
  logic ls_clk;  // LS by timeout or HOLDC
  logic ls_s;  // LS seen by the clock
  logic d_clk;  // D by the clock

  // LS: fire straight through, flops hold
  logic hold_n;
  assign hold_n = ~(ls_zcd | ls_clk);
  sg13g2_nand2_2 u_ls (
      .Y(ls),
      .A(fire_n),
      .B(hold_n)
  );

  // timeout, HOLDC and D edges
  logic ls_at, d_at;
  assign ls_at = (cyc == (holdc ? HLS_LAST : TMO_LAST));
  assign d_at  = ((ls | ls_s) & (dcnt == 3'd1 || cyc >= CLAMP_LAST))
               | (ls_s & dcnt >= 3'd2 & dcyc == dcnt - 3'd2);

  always_ff @(posedge gclk or negedge clr_n)
    if (!clr_n) begin
      cyc    <= '0;
      dcyc   <= '0;
      ls_clk <= 1'b0;
      ls_s   <= 1'b0;
      d_clk  <= 1'b0;
    end else begin
      if (cyc != 3'd7) cyc <= cyc + 3'd1;
      if (ls_s && dcyc != 3'd7) dcyc <= dcyc + 3'd1;
      ls_clk <= ls_clk | ls_at;
      ls_s   <= ls_s | ls;  // asynchronous LS sampled
      d_clk  <= d_clk | d_at;
    end

  // DCNT = 0: D through a kit delay cell
  logic ls_dly;
  (* keep *)
  sg13g2_dlygate4sd2_1 u_dly (
      .X(ls_dly),
      .A(ls)
  );

  // outputs
  logic d;
  assign d      = (dcnt == 3'd0 & ls_dly) | d_clk;
  assign comp   = ~rst_n | holdc | ~phi2 | d;
  assign en_zcd = rst_n & ~holdc & ~phi1e & ~ls;
  assign en1    = rst_n & ~holdc & ~phi1e & ~(ls & ~phi2);

endmodule
