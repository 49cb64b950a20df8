// steer_ctrl: the study's idealised controller and active-diode timing
// The control law of rtl/ctrl.sv in behavioural form, plus the comparator and
// driver delays of the power core, for the idealised steering-hold study.
// Delays are in ps and come from plusargs so that one build serves every case.
`timescale 1ps/1ps

module steer_ctrl (
    input  clk,      // AC above VDC2
    input  vfb1,     // VDC1 - VDC2 above its threshold
    input  vfb2,     // VDC2 above its threshold
    input  sn_arm,   // AC below SN's turn-on level
    input  ac_neg,   // AC below ground
    input  sp_arm,   // AC above VDC1 plus SP's turn-on level
    input  sp_ret,   // AC above VDC1 plus SP's turn-off level
    output reg sn,
    output reg sp,
    output reg ovp,
    output reg c4, c3, c2, c1, c0
);
  integer dn_on, dn_off, dp_on, dp_off, step, code, hold, p4, acq;
  reg sample, prev, odd, en_p, sn_busy, armed;

  initial begin
    if (!$value$plusargs("dn_on=%d", dn_on))   dn_on = 3000;
    if (!$value$plusargs("dn_off=%d", dn_off)) dn_off = 1500;
    if (!$value$plusargs("dp_on=%d", dp_on))   dp_on = 2500;
    if (!$value$plusargs("dp_off=%d", dp_off)) dp_off = 2000;
    if (!$value$plusargs("step=%d", step))     step = 500;
    if (!$value$plusargs("code=%d", code))     code = 20;
    if (!$value$plusargs("p4=%d", p4))         p4 = 1;
    if (!$value$plusargs("acq=%d", acq))       acq = 0;
    hold = code; sample = 1; prev = 1; odd = 0; en_p = 1;
    sn = 0; sp = 0; ovp = 0; sn_busy = 0; armed = 0;
    {c4, c3, c2, c1, c0} = code;
  end

  function integer sat(input integer v);
    sat = v < 0 ? 0 : (v > 31 ? 31 : v);
  endfunction

  // hold code at CLK's falling edge
  always @(negedge clk) begin
    sample = vfb2;
    odd = !odd;
    if (acq) begin
      code = sat(code + (sample ? 4 : -4));
      if (sample != prev) acq = 0;
    end else if (odd)
      code = sat(code + (sample ? 1 : -1));
    prev = sample;
    hold = sat(code + (sample ? 2 : -2));
    {c4, c3, c2, c1, c0} = hold;
  end

  // VDC1 window and P4 at CLK's rising edge
  always @(posedge clk) begin
    en_p = !vfb1;
    ovp <= (p4 != 0) && vfb1 && sample && code == 31;
  end

  // SN: early turn-on, turn-off decision at current reversal, then the hold
  always @(posedge sn_arm)
    if (!sn_busy) begin
      sn_busy = 1;
      sn <= #(dn_on) 1'b1;
    end
  always @(posedge ac_neg) armed = 1;
  always @(negedge ac_neg)
    if (armed) begin
      armed = 0;
      sn <= #(dn_off + hold * step) 1'b0;
    end
  always @(negedge sn) sn_busy = 0;

  // SP: enabled active diode
  always @(posedge sp_arm) if (en_p) sp <= #(dp_on) 1'b1;
  always @(negedge sp_ret) sp <= #(dp_off) 1'b0;
endmodule
