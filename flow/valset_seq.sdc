# valset_seq: timing constraints
# Times in ns. One conversion is 50 ns, sixteen CLK320 periods; t = 0 at PHI2 rising.
# Timed: the CLK320 clock gate's enable (PHI2), the count and sampled-LS registers on the
# gated clock, and the clocked outputs. Not timed: the detector's edge and the phase and
# pin inputs that act without a clock; each says why below.

# CLK320: 320 MHz, locked to PHI2. It rises 1.5625 ns (half a period) after PHI2 rises,
# so PHI2's edges lie between its rising edges.
set period 3.125
create_clock -name CLK320 -period $period [get_ports clk320]

# The gated clock (net gclk): CLK320 through the kit clock gate u_cg (a latch and an AND),
# with CLK320's edges while PHI2 is high. It clocks the edge count and ls_s. The timer
# carries CLK320 through the gate, corner by corner; no generated clock is declared,
# since with both corners in one session a generated clock's source latency would mix them.

# jitter of the locked clock source
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# on-chip variation: 5% early and late, on cells and nets, at both Liberty corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# every pin is driven through a kit buffer (sg13g2_buf_2); each output drives a local
# kit driver or tail-switch gates, with wire: about 15 fF
set_driving_cell -lib_cell sg13g2_buf_2 -pin X [all_inputs]
set_load 0.015 [all_outputs]

# PHI2: the clock gate's enable, from the same clock source as CLK320. It rises 1.5625 ns
# after a CLK320 rise (t = 0) and falls 2.0875 ns after one (t = 22.4 ns, 7.17 periods):
# the gate latch's setup and hold at u_cg/GATE are timed against CLK320.
set_input_delay -clock CLK320 -min 1.5625 [get_ports phi2]
set_input_delay -clock CLK320 -max 2.0875 [get_ports phi2]
# PHI2 also reaches COMP, EN1 and the arm latch's gate through gates alone (COMP high while
# PHI2 is low; the first detector stage off once PHI2 falls after LS). Those are phase
# edges, not clocked data: the analog stage, not a register, takes them, and the seq
# bench measures them.
set_false_path -from [get_ports phi2] -to [all_outputs]

# The inputs below have no input delay, so no path from them is timed; the false paths
# state it for those whose timing would be a false check.

# PHI1: clears the state asynchronously (clr_n = rst_n & ~phi1), only while PHI2 holds GCLK
# stopped: PHI1 rises 1.1 ns after PHI2 falls, 3.2 ns after GCLK's last edge, and falls
# 1.5 ns before PHI2 rises, 3.06 ns before GCLK's first edge. No clock edge lies near
# either clear edge, so there is no recovery or removal window to time.
set_false_path -from [get_ports phi1]
# PHI1E: falls 2 ns before PHI2 rises and only gates the detector enables EN_ZCD and EN1
# through gates; it reaches no register. No constraint (no input delay).

# RST_N: asynchronous reset, static in a run; released in PHI1 while GCLK is stopped.
set_false_path -from [get_ports rst_n]

# DCNT and HOLDC: pins, static in a run, never changing while the clock runs. Not timed.
set_false_path -from [get_ports {dcnt* holdc}]

# ZCD: the detector's asynchronous edge. It sets LS through the fire gates and the
# crossing latch with no clock (the technique needs LS at once); its delay and the fire
# pulse against the latch are measured at transistor level by the seq bench. DIR comes
# from the direction latches, settled before PHI2 rises and held through it; it only
# selects which ZCD edge fires. Neither has a clock: no constraint (no input delay). The
# arm and crossing latches (u_arm, u_lsz) are set by these gates, not by a clock, so the
# timer lists their gate pins as unclocked.
# Where LS is sampled into ls_s on GCLK, the capture is asynchronous by design (a late
# LS is seen on the next edge); the path from the count through LS to ls_s is timed.

# outputs: LS (timeout), COMP (D after DCNT edges) and EN_ZCD leave the count's registers
# on a GCLK edge and must settle within that CLK320 period, so D and the timeout keep
# their edge. The analog stage takes them with no clock of its own.
set_output_delay -clock CLK320 0.0 [all_outputs]
