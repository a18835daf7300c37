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
  if (TMO < 1 || TMO > 4) $error("TMO must lie in 1..4");
  if (HOLD_LS < 1 || HOLD_LS > 4) $error("HOLD_LS must lie in 1..4");

  localparam int W = 10 - TMO;  // count length: its top bit is the 6th edge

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
  logic arm_p, arm_n, zcd_n, fire_n, fire;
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

  // Hold the crossing in a latch. The detector stays enabled until this latch
  // has LS, so the fire pulse always outlasts the latch's own set time.
  logic ls_zcd;
  sg13g2_dlhrq_1 u_lsz (
      .Q(ls_zcd),
      .D(1'b1),
      .GATE(fire),
      .RESET_B(clr_n)
  );

  // edge count in thermometer code: cnt[i] is set once the count exceeds i. The count
  // is offset so that cnt[3] marks the timeout (or HOLDC) edge and its top bit the clamp.
  // It only fills up, so each decode below is one flop's output and never glitches.
  logic [W-1:0] cnt, cnt_next, jump;
  logic ls_s;  // LS seen by the clock
  logic ls_tmo;
  assign ls_tmo = cnt[3];

  // With LS seen, fill up to the code that reaches the clamp on the DCNT-th edge.
  // Two edges have passed by then, so the two lowest bits are set already.
  always_comb begin
    jump = '0;
    for (int i = 2; i < W; i++) jump[i] = (dcnt >= 3'd2) && (int'(dcnt) <= 11 - TMO - i);
  end

  always_comb begin
    cnt_next = {cnt[W-2:0], 1'b1};
    if (holdc) cnt_next[4 - HOLD_LS:0] = '1;
    else cnt_next[4 - TMO:0] = '1;
    if (ls_s) cnt_next = cnt_next | jump;
  end

  always_ff @(posedge gclk or negedge clr_n)
    if (!clr_n) begin
      cnt  <= '0;
      ls_s <= 1'b0;
    end else begin
      cnt  <= cnt_next;
      ls_s <= ls_s | ls;  // asynchronous LS sampled
    end

  // LS: fire straight through, latch or count holds
  logic hold_n;
  sg13g2_nor2_1 u_hold (
      .Y(hold_n),
      .A(ls_zcd),
      .B(ls_tmo)
  );
  sg13g2_nand2_2 u_ls (
      .Y(ls),
      .A(fire_n),
      .B(hold_n)
  );

  // D through a kit delay cell: at once for DCNT = 0, never before it otherwise
  logic ls_dly;
  (* keep *)
  sg13g2_dlygate4sd2_1 u_dly (
      .X(ls_dly),
      .A(ls)
  );

  // outputs
  logic d;
  assign d      = ls_dly & (dcnt == 3'd0 | (dcnt == 3'd1 & ls_s) | cnt[W-1]);
  assign comp   = ~rst_n | holdc | ~phi2 | d;

  // detector enables: kit buffers for the tail-switch gates they drive
  logic en_zcd_l, en1_l;
  assign en_zcd_l = rst_n & ~holdc & ~phi1e & hold_n;
  assign en1_l    = rst_n & ~holdc & ~phi1e & ~(ls & ~phi2);
  sg13g2_buf_4 u_enz (
      .X(en_zcd),
      .A(en_zcd_l)
  );
  sg13g2_buf_2 u_en1 (
      .X(en1),
      .A(en1_l)
  );

endmodule
