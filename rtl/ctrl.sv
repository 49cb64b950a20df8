// ctrl - ALNOR phase controller (PPFM), sg13g2_stdcell, powered from VDC2.
//
// Inputs (0..VDC2 logic levels, see docs/interfaces.md):
//   clk   recovered carrier, high while AC > VDC2 (13.56 MHz)
//   vfb1  VDC1 regulation comparator, high = VDC1 above its threshold (full)
//   vfb2  VDC2 regulation comparator, high = VDC2 above its threshold (full)
//   rstn  low = controller in reset; from the start-up rail detector alone,
//         asynchronous to clk
//   tm1, tm0  static test-mode pins
// Outputs:
//   en_p   high = SP's active diode may conduct; low = clamp mode
//   en_n   high = SN's active diode may conduct; low = clamp mode
//   s_ovp  high = tank shunt on (P4 freewheel, or freewheel test mode)
//   fp_req high = request forced passive doubling from the start-up block
//   test   freewheel test mode: the selected regulation comparator
//
// Modes (TM = {tm1, tm0}):
//   reset (rstn low, asynchronous, wins over every mode):
//       en_p = en_n = 1 (ready for P1), s_ovp = 0, fp_req = 1, test per TM.
//   00  normal PPFM. EN_P <= !VFB1 on CLK's rising edge, EN_N <= !VFB2 on
//       CLK's falling edge (each rail sampled just before its own switch
//       conducts), S_OVP <= VFB1 & VFB2 on the rising edge (P4: both rails
//       full, the tank is shorted for that period).
//   01  forced passive: fp_req = 1, s_ovp = 0 (combinational entry).
//   1x  freewheel test: en_p = en_n = 0 (clamp mode), s_ovp = 1, fp_req = 0,
//       test = VFB1 (10) or VFB2 (11). These outputs are combinational from
//       tm1/tm0/vfb and gated only by the raw rstn: they need no CLK edge and
//       do not wait for the reset synchroniser (the tester supplies the rails
//       from DC sources and the coil is undriven). test = 0 in TM = 0x.
//
// Leaving reset, and leaving any test mode into 00: the controller sits in
// forced passive with en_p = en_n = 1 and s_ovp = 0, and fp_req is cleared at
// a CLK rising edge, so the receiver leaves passive into P1 synchronously.
// After rstn rises the clearing edge is the third rising edge (two edges in
// the reset synchroniser, one in the fp flop). fp_req is an output only: it
// never resets the controller itself.
//
// tm1/tm0 are static pins, sampled by one flop (fp_q) only; they are not
// meant to change while the receiver runs at full power.
//
// Not in this cut: a watchdog that leaves P4 after two missing CLK edges
// (design review R3). Detecting a missing edge needs a time base that the
// controller does not have (its only clock is the recovered carrier, which is
// exactly what stops); it has to come from an analog timer (e.g. a leaky
// integrator on S_OVP in the ovp block) or a local oscillator.

`timescale 1ns / 1ps

module ctrl (
    input  logic clk,
    input  logic vfb1,
    input  logic vfb2,
    input  logic rstn,
    input  logic tm1,
    input  logic tm0,
    output logic en_p,
    output logic en_n,
    output logic s_ovp,
    output logic fp_req,
    output logic test
);

  // Reset synchroniser: asynchronous assertion, release on CLK's rising edge.
  logic rst_s1, rst_sync_n;

  always_ff @(posedge clk or negedge rstn) begin
    if (!rstn) begin
      rst_s1     <= 1'b0;
      rst_sync_n <= 1'b0;
    end else begin
      rst_s1     <= 1'b1;
      rst_sync_n <= rst_s1;
    end
  end

  // Any mode other than normal (00) parks the sequencer in passive/P1.
  logic tm_any;
  assign tm_any = tm1 | tm0;

  // fp_q: forced-passive state of the sequencer, set in reset, cleared at a
  // CLK rising edge once the synchronised reset is released in TM = 00.
  logic fp_q;
  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) fp_q <= 1'b1;
    else             fp_q <= tm_any;
  end

  // Phase registers. While fp_q is set they hold P1 (en_p = en_n = 1) and
  // the shunt off, so the first period after passive is P1.
  logic en_p_q, s_ovp_q, en_n_q;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      en_p_q  <= 1'b1;
      s_ovp_q <= 1'b0;
    end else begin
      en_p_q  <= fp_q | ~vfb1;
      s_ovp_q <= ~fp_q & vfb1 & vfb2;
    end
  end

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) en_n_q <= 1'b1;
    else             en_n_q <= fp_q | ~vfb2;
  end

  // Outputs: combinational mode overrides, raw rstn wins over everything.
  assign en_p   = ~rstn | (~tm1 & en_p_q);
  assign en_n   = ~rstn | (~tm1 & en_n_q);
  assign s_ovp  = rstn & (tm1 | (~tm0 & s_ovp_q));
  assign fp_req = ~rstn | (~tm1 & (tm0 | fp_q));
  assign test   = tm1 & (tm0 ? vfb2 : vfb1);

endmodule
