// valset_seq_tb: self-checking bench of the phase sequencer
`timescale 1ns / 100fs

module valset_seq_tb;

  localparam int TMO = 4;
  localparam int HOLD_LS = 3;
  localparam real TCK = 3.125;  // clk320 period
  localparam real NONE = 1.0e3;  // no zcd event
  localparam int MAX_PRINT = 40;

  // stimulus
  logic phi1 = 1'b0, phi1e = 1'b0, phi2 = 1'b0, clk320 = 1'b0;
  logic rst_n = 1'bx;  // power-up, then reset
  logic zcd = 1'b0, dir = 1'b0, holdc = 1'b0;
  logic [2:0] dcnt = 3'd0;

  // clk320: rising at 1.5625 + k*3.125 after phi2 rises
  initial forever begin
    #(TCK / 2) clk320 = 1'b1;
    #(TCK / 2) clk320 = 1'b0;
  end

  // devices under test
  logic [3:0] out_rtl, out_gl;  // {ls, comp, en_zcd, en1}
  valset_seq #(
      .TMO(TMO),
      .HOLD_LS(HOLD_LS)
  ) dut_rtl (
      .phi1(phi1),
      .phi1e(phi1e),
      .phi2(phi2),
      .clk320(clk320),
      .rst_n(rst_n),
      .zcd(zcd),
      .dir(dir),
      .dcnt(dcnt),
      .holdc(holdc),
      .ls(out_rtl[3]),
      .comp(out_rtl[2]),
      .en_zcd(out_rtl[1]),
      .en1(out_rtl[0])
  );
`ifdef GATE
  valset_seq_gl dut_gl (
      .phi1(phi1),
      .phi1e(phi1e),
      .phi2(phi2),
      .clk320(clk320),
      .rst_n(rst_n),
      .zcd(zcd),
      .dir(dir),
      .dcnt(dcnt),
      .holdc(holdc),
      .ls(out_gl[3]),
      .comp(out_gl[2]),
      .en_zcd(out_gl[1]),
      .en1(out_gl[0])
  );
`else
  assign out_gl = out_rtl;
`endif

  // ---------------- reference model ----------------
  bit armed, ls_m, d_m, gap;
  int k;  // clk320 edges since phi2 rose
  int m;  // clk320 edges since LS
  int n_fire, n_tmo;

  function automatic bit cleared();
    return !rst_n || phi1;
  endfunction

  task automatic clear();
    armed = 0;
    ls_m = 0;
    d_m = 0;
    gap = 0;
    k = 0;
    m = 0;
  endtask

  task automatic set_ls();
    ls_m = 1;
    if (dcnt == 0) d_m = 1;  // DCNT = 0: D follows LS
  endtask

  // clear: reset or phi1
  always @(negedge rst_n or posedge phi1) clear();

  // ARM and FIRE: no clock
  always @(zcd or dir or phi2 or holdc or rst_n or phi1)
    if (!cleared()) begin
      if (phi2 && !holdc && zcd == !dir) armed = 1;
      if (armed && zcd == dir && !ls_m) begin
        set_ls();
        n_fire++;
      end
    end

  // clocked: only while phi2 is high
  always @(posedge clk320)
    if (!cleared() && phi2) begin
      k++;
      if (ls_m) begin
        m++;
        if (dcnt != 0 && m == dcnt) d_m = 1;  // n-th edge after LS
        if (k >= 6) d_m = 1;  // clamp: D by the 6th edge
      end else if (k == (holdc ? HOLD_LS : TMO)) begin
        set_ls();  // timeout, or HOLDC's fixed edge
        if (!holdc) n_tmo++;
      end
    end

  // gap: phi2 fell, phi1 not yet risen
  always @(negedge phi2) if (!cleared()) gap = 1;

  logic [3:0] out_m;
  always_comb begin
    out_m[3] = ls_m;
    out_m[2] = !rst_n || holdc || !phi2 || d_m;
    out_m[1] = rst_n && !holdc && !phi1e && !ls_m;
    out_m[0] = rst_n && !holdc && !phi1e && !gap;
  end

  // ---------------- checker ----------------
  int failures = 0, reset_unknowns = 0, checks = 0, printed = 0;
  bit reset_seen = 0;
  string names[4] = '{"en1", "en_zcd", "comp", "ls"};

  task automatic compare(string dut, logic [3:0] got);
    for (int i = 0; i < 4; i++) begin
      checks++;
      if (reset_seen && $isunknown(got[i])) reset_unknowns++;
      if (got[i] !== out_m[i]) begin
        failures++;
        if (printed < MAX_PRINT) begin
          printed++;
          $display("FAIL t=%0.3f ns %s %s = %b, expected %b (dir=%b dcnt=%0d holdc=%b)",
                   $realtime, dut, names[i], got[i], out_m[i], dir, dcnt, holdc);
        end
      end
    end
  endtask

  // strobe every 0.1 ns, off every stimulus edge
  initial begin
    #0.037;
    forever begin
      if (!rst_n) reset_seen = 1;
      compare("rtl", out_rtl);
`ifdef GATE
      compare("netlist", out_gl);
`endif
      #0.1;
    end
  end

  // ---------------- stimulus ----------------
  // One conversion, from phi1 rising; zcd toggles at e1..e4 ns after phi2 rises.
  task automatic conv(input bit d, input int n, input bit h, input bit z0, input real e1 = NONE,
                      input real e2 = NONE, input real e3 = NONE, input real e4 = NONE,
                      input real rst_at = NONE);
    real e[4];
    e = '{e1, e2, e3, e4};
    phi1  = 1'b1;
    phi1e = 1'b1;
    fork
      begin
        #5.0;
        dir = d;
        dcnt = 3'(n);
        holdc = h;
        zcd = z0;
      end
      #24.5 phi1e = 1'b0;
      #25.0 phi1 = 1'b0;
      begin
        #26.5 phi2 = 1'b1;
        #22.4 phi2 = 1'b0;
      end
      begin
        real t;
        t = -26.5;
        for (int i = 0; i < 4; i++)
          if (e[i] < NONE) begin
            #(e[i] - t) zcd = ~zcd;
            t = e[i];
          end
      end
      if (rst_at < NONE) begin
        #(26.5 + rst_at) rst_n = 1'b0;
      end
    join
    #(50.0 - 48.9);  // up to the next phi1
  endtask

  // random conversion: arm, fire or none, wrong wake-up edges
  task automatic conv_random();
    bit d, h, z0;
    int n;
    real ta, tf, tw;
    d = 1'($urandom_range(1));
    n = $urandom_range(7);
    h = ($urandom_range(9) == 0);
    tw = -1.8 + $urandom_range(1500) * 0.001 + 0.0003;  // wake-up edge
    ta = $urandom_range(8000) * 0.001 + 0.0003;  // arm
    tf = ta + 0.2 + $urandom_range(12000) * 0.001;  // fire
    case ($urandom_range(3))
      0: conv(d, n, h, !d, tw, ta, tf);  // wrong wake-up, arm, fire
      1: conv(d, n, h, !d, tf);  // armed at phi2, fire
      2: conv(d, n, h, !d);  // armed, timeout
      default: conv(d, n, h, !d, tw, ta, tf, tf + 0.3);  // chatter after LS
    endcase
  endtask

  // ---------------- edges against model/sequencer.py ----------------
  // tests/cases/seq_edges.txt (generated by model/seq_cases.py) gives each case's LS and D
  // times from PHI2 rising. The kit's Verilog cells carry no delay, so the file's times are
  // the model's with the gates' delays at 0; EDGE_TOL covers only its rounding and is far
  // below the 0.05 ns by which a case's crossing stands off an edge.
  localparam real EDGE_TOL = 0.02;
  localparam int MIN_CASES = 20;
  real t_p2 = 0.0, t_ck1 = NONE;
  real t_ls[2], t_d[2];  // {rtl, netlist}: first LS and COMP rise in PHI2
  int edge_checks = 0, edge_misses = 0;

  always @(posedge phi2) begin
    t_p2  = $realtime;
    t_ck1 = NONE;
    for (int i = 0; i < 2; i++) begin
      t_ls[i] = NONE;
      t_d[i]  = NONE;
    end
    #0.01;  // COMP already high: HOLDC
    if (out_rtl[2] === 1'b1) t_d[0] = 0.0;
    if (out_gl[2] === 1'b1) t_d[1] = 0.0;
  end
  always @(posedge clk320) if (phi2 && t_ck1 == NONE) t_ck1 = $realtime - t_p2;
  always @(posedge out_rtl[3]) if (phi2 && t_ls[0] == NONE) t_ls[0] = $realtime - t_p2;
  always @(posedge out_gl[3]) if (phi2 && t_ls[1] == NONE) t_ls[1] = $realtime - t_p2;
  always @(posedge out_rtl[2]) if (phi2 && t_d[0] == NONE) t_d[0] = $realtime - t_p2;
  always @(posedge out_gl[2]) if (phi2 && t_d[1] == NONE) t_d[1] = $realtime - t_p2;

  task automatic check_edge(string what, int ln, real got, real want);
    edge_checks++;
    if (got < want - EDGE_TOL || got > want + EDGE_TOL) begin
      failures++;
      edge_misses++;
      if (edge_misses <= MAX_PRINT)
        $display("FAIL case line %0d: %s at %0.4f ns, expected %0.4f ns", ln, what, got, want);
    end
  endtask

  // One conversion a case line: starting side at PHI2, crossing at its time (< 0: none).
  task automatic run_cases(string path);
    int fd, n, ln, cases, tmo0;
    integer d, dc, h, tmo_f, hold_f, clamp_f;  // four-state: a garbled field reads as x
    real tc, ls_w, d_w, e0_f, tck_f;
    string text;
    bit have_params = 0;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      failures++;
      $display("FAIL cannot read %s", path);
      return;
    end
    ln = 0;
    cases = 0;
    while ($fgets(text, fd) != 0) begin
      ln++;
      if (text.len() > 0 && text[text.len() - 1] == "\n") text = text.substr(0, text.len() - 2);
      if (text.len() == 0 || text[0] == "#") continue;
      if (text.substr(0, 5) == "params") begin
        n = $sscanf(text, "params %d %d %f %f %d", tmo_f, hold_f, e0_f, tck_f, clamp_f);
        have_params = 1;
        // the bench's clocking, parameters and clamp (its model's 6th edge)
        if (n != 5 || $isunknown({tmo_f, hold_f, clamp_f}) || tmo_f != TMO || hold_f != HOLD_LS
            || e0_f != TCK / 2 || tck_f != TCK || clamp_f != 6) begin
          failures++;
          $display("FAIL %s line %0d: parameters are not the bench's: %s", path, ln, text);
        end
        continue;
      end
      n = $sscanf(text, "%d %f %d %d %f %f %d", d, tc, dc, h, ls_w, d_w, tmo_f);
      if (n != 7 || !have_params || $isunknown({d, dc, h, tmo_f}) || d < 0 || d > 1 || dc < 0
          || dc > 7 || h < 0 || h > 1 || tmo_f < 0 || tmo_f > 1) begin
        failures++;
        $display("FAIL %s line %0d: unreadable case: %s", path, ln, text);
        continue;
      end
      cases++;
      tmo0 = n_tmo;
      conv(d, dc, h, !d, tc < 0.0 ? NONE : tc);
      check_edge("first CLK320 edge", ln, t_ck1, TCK / 2);
      check_edge("rtl LS", ln, t_ls[0], ls_w);
      check_edge("rtl D", ln, t_d[0], d_w);
`ifdef GATE
      check_edge("netlist LS", ln, t_ls[1], ls_w);
      check_edge("netlist D", ln, t_d[1], d_w);
`endif
      if (n_tmo - tmo0 != tmo_f) begin
        failures++;
        edge_misses++;
        $display("FAIL case line %0d: timeout %0d, the bench's model %0d", ln, tmo_f,
                 n_tmo - tmo0);
      end
    end
    $fclose(fd);
    if (cases < MIN_CASES) begin
      failures++;
      $display("FAIL %s: %0d cases, fewer than %0d", path, cases, MIN_CASES);
    end
    $display("edge cases: %0d from %s, %0d edges checked, %0d missed", cases, path, edge_checks,
             edge_misses);
  endtask

  initial begin
    int seed, tmp;
    string cases_path;
    seed = 20;
    tmp  = $urandom(seed);
    // reset from power-up, released in phi1
    #0.01 rst_n = 1'b0;
    #23.49;
    fork
      conv(1, 0, 0, 0, -1.2, 1.0, 5.3);
      #6.5 rst_n = 1'b1;
    join
    // LS and D edges against the model, while CLK320 stays locked to PHI2
    if (!$value$plusargs("cases=%s", cases_path)) cases_path = "tests/cases/seq_edges.txt";
    run_cases(cases_path);
    // DCNT 0, both directions, wrong wake-up edges
    conv(1, 0, 0, 0, -1.2, 1.0, 5.3);
    conv(0, 0, 0, 1, -1.0, 0.8, 6.2);
    conv(0, 0, 0, 0, 2.5, 7.0);  // wrong side at phi2, arm later
    conv(1, 0, 0, 1, -0.5, 3.3);  // start side before phi2
    // DCNT 1 to 7, clamp
    conv(1, 1, 0, 0, 3.9);
    conv(0, 1, 0, 1, 4.9);
    conv(1, 1, 0, 0, 1.6);  // just after an edge
    conv(1, 2, 0, 0, 2.0);
    conv(0, 3, 0, 1, 1.0);
    conv(1, 4, 0, 0, 0.5);
    conv(1, 5, 0, 0, 3.0);
    conv(0, 6, 0, 1, 0.4);
    conv(1, 6, 0, 0, 9.0);  // clamped
    conv(1, 7, 0, 0, 0.4);  // clamped
    conv(0, 7, 0, 1, 6.0);  // clamped
    conv(1, 2, 0, 0, 4.0, 4.5, 5.0);  // chatter after LS
    // timeout
    conv(1, 0, 0, 0);  // armed, no crossing
    conv(0, 1, 0, 1);
    conv(1, 2, 0, 1);  // never armed
    conv(0, 3, 0, 1);
    conv(1, 7, 0, 0);
    conv(1, 0, 0, 0, 10.9);  // crossing just before the timeout
    conv(0, 0, 0, 0, 4.0);  // armed late, no crossing
    // HOLDC
    conv(1, 0, 1, 0, 1.0, 3.0);
    conv(0, 5, 1, 1, -1.0, 2.0, 9.0);
    conv(1, 0, 0, 0, -1.2, 1.0, 5.3);
    // reset inside a conversion, released in phi1
    fork
      conv(1, 2, 0, 0, 1.0, 3.0, NONE, NONE, 12.0);
      #(50.0 + 5.0) rst_n = 1'b1;
    join
    conv(0, 1, 0, 1, 2.2);
    fork
      conv(1, 0, 0, 0, 1.0, NONE, NONE, NONE, 0.9);  // reset before the crossing
      #(50.0 + 6.0) rst_n = 1'b1;
    join
    // random
    for (int i = 0; i < 60; i++) conv_random();
    conv(1, 0, 0, 0, -1.2, 1.0, 5.3);

    if (n_fire < 40 || n_tmo < 8) begin
      failures++;
      $display("FAIL coverage: %0d crossings, %0d timeouts", n_fire, n_tmo);
    end
    $display("checked %0d samples: %0d crossings, %0d timeouts", checks, n_fire, n_tmo);
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    // The figures carry the verdict: a run that ends here exits 0, so that a failing
    // figure is read as one; only a run that cannot start or finish exits otherwise.
    if (failures != 0 || reset_unknowns != 0) $display("logic bench failed");
    $finish;
  end

endmodule
