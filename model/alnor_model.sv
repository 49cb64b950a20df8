// alnor_model: real-number model of the receiver with its coil and full loads
//
// Every state (the coil current, C_RX, CL1 and CL2, the comparators' timers)
// moves once per step of 25 ps, and between two steps each block works out
// its currents and trips from those states. The switches are conductances
// that the comparators switch after their delays, and the phase controller
// is rtl/ctrl.sv itself. The parameters come from block simulations at the
// run's corner (model_params.svh, written by model/bench.py).

`timescale 1ns / 1ps

// The step resolves the hold's 0.47 ns unit to a twentieth and the fastest
// time constant (the tank clamp's knee against C_RX, about 0.3 ns) to a
// dozen steps, so the explicit update stays accurate: at tt, 12.5 ps moves
// the PCE by 0.06 points and 50 ps by 0.5.
package model_step;
  localparam real DT_NS = 0.025;
endpackage

module alnor_model (
    output real  v_ac,
    output real  v_dc1,
    output real  v_dc2,
    output real  i_coil,
    output real  e_in,
    output real  e_out,
    output logic [4:0] hold,
    output logic sn_on,
    output logic sp_on,
    output logic rstn,
    output logic fp_n
);

  `include "model_params.svh"

  localparam real DT_NS = model_step::DT_NS;
  localparam real DT = DT_NS * 1e-9;

  // rail targets and full loads
  localparam real RAIL1 = 3.0;
  localparam real RAIL2 = 1.2;
  localparam real R_LOAD1 = RAIL1 / 2.0e-3;
  localparam real R_LOAD2 = RAIL2 / 2.5e-3;

  // Model time counts steps. The simulator rounds the half step to whole
  // picoseconds, so its own clock runs 4 % slow and is not used.
  logic step = 1'b0;
  longint steps = 0;
  real now_ns = 0.0;
  always #(DT_NS / 2) step = ~step;
  always @(posedge step) begin
    steps  <= steps + 1;
    now_ns <= (steps + 1) * DT_NS;
  end

  // coil
  real v_rx;
  link #(.EMF(EMF_PEAK), .L(L_COIL), .R(R_COIL), .F(F_CARRIER), .DT(DT)) u_link (
      .step(step), .now_ns(now_ns), .v_tank(v_rx), .i_coil(i_coil));

  // controller and its inputs
  real v_cl1;
  logic clk, vfb1, vfb2, en_p, s_ovp, fp_req, hold4, hold3, hold2, hold1, hold0;
  assign hold = {hold4, hold3, hold2, hold1, hold0};

  clkrec #(.RISE_V(CLK_RISE_V), .FALL_V(CLK_FALL_V), .RISE_NS(CLK_RISE_DELAY_NS),
           .FALL_NS(CLK_FALL_DELAY_NS)) u_clkrec (
      .step(step), .now_ns(now_ns), .v_tank(v_rx), .clk(clk));

  window #(.RISE_V(WIN1_RISE_V), .FALL_V(WIN1_FALL_V), .RISE_NS(WIN1_RISE_DELAY_NS),
           .FALL_NS(WIN1_FALL_DELAY_NS)) u_window1 (
      .step(step), .now_ns(now_ns), .v_sense(v_cl1), .full(vfb1));

  window #(.RISE_V(WIN2_RISE_V), .FALL_V(WIN2_FALL_V), .RISE_NS(WIN2_RISE_DELAY_NS),
           .FALL_NS(WIN2_FALL_DELAY_NS)) u_window2 (
      .step(step), .now_ns(now_ns), .v_sense(v_dc2), .full(vfb2));

  startup #(.RELEASE1_V(RELEASE_VDC1_V), .RESET1_V(RESET_VDC1_V), .RELEASE2_V(RELEASE_VDC2_V),
            .RESET2_V(RESET_VDC2_V), .TAU_NS(STARTUP_TAU_NS), .DT_NS(DT_NS)) u_startup (
      .step(step), .v_dc1(v_dc1), .v_dc2(v_dc2), .fp_req(fp_req), .rstn(rstn), .fp_n(fp_n));

  ctrl u_ctrl (
      .clk(clk), .vfb1(vfb1), .vfb2(vfb2), .rstn(rstn), .tm1(1'b0), .tm0(1'b0),
      .en_p(en_p), .hold4(hold4), .hold3(hold3), .hold2(hold2), .hold1(hold1), .hold0(hold0),
      .s_ovp(s_ovp), .fp_req(fp_req), .test());

  // active-diode comparators
  logic clamp_on;

  acmp_n #(.ON_V(SN_ON_V), .ON_UP_V(SN_ON_UP_V), .REV_V(SN_REV_V), .ON_NS(SN_ON_DELAY_NS),
           .OFF_NS(SN_OFF_DELAY_NS), .ARM_NS(SN_ARM_DELAY_NS), .STEP_NS(SN_STEP_NS)) u_acmp_n (
      .step(step), .now_ns(now_ns), .v_ac(v_ac), .hold(hold), .sn_on(sn_on));

  acmp_p #(.SP_ON_V(SP_ON_V), .SP_OFF_V(SP_OFF_V), .SP_ON_NS(SP_ON_DELAY_NS),
           .SP_OFF_NS(SP_OFF_DELAY_NS), .CLAMP_ON_V(CLAMP_ON_V), .CLAMP_OFF_V(CLAMP_OFF_V),
           .CLAMP_ON_NS(CLAMP_ON_DELAY_NS), .CLAMP_OFF_NS(CLAMP_OFF_DELAY_NS)) u_acmp_p (
      .step(step), .now_ns(now_ns), .v_ac(v_ac), .v_dc1(v_dc1), .en_p(en_p), .sp_on(sp_on),
      .clamp_on(clamp_on));

  // switches, tank shunt and clamps
  real i_sp, i_sn, i_clamp, i_shunt, i_vdc2_clamp;

  power_switches #(.G_SP(G_SP), .G_SP_SLOPE(G_SP_SLOPE), .G_SN(G_SN), .G_SN_SLOPE(G_SN_SLOPE),
                   .SP_PASSIVE_K(SP_PASSIVE_K), .SP_PASSIVE_VT(SP_PASSIVE_VT),
                   .SN_PASSIVE_K(SN_PASSIVE_K), .SN_PASSIVE_VT(SN_PASSIVE_VT),
                   .SN_JUNCTION_K(SN_JUNCTION_K), .SN_JUNCTION_VT(SN_JUNCTION_VT),
                   .CLAMP_ISAT(CLAMP_ISAT), .CLAMP_VK(CLAMP_VK), .CLAMP_GOUT(CLAMP_GOUT)) u_switches (
      .step(step), .v_ac(v_ac), .v_dc1(v_dc1), .v_dc2(v_dc2), .sp_on(sp_on), .sn_on(sn_on),
      .clamp_on(clamp_on), .fp_n(fp_n), .i_sp(i_sp), .i_sn(i_sn), .i_clamp(i_clamp));

  ovp #(.AC_CLAMP_ON_V(AC_CLAMP_ON_V), .AC_CLAMP_OFF_V(AC_CLAMP_OFF_V),
        .ON_NS(SHUNT_ON_DELAY_NS), .OFF_NS(SHUNT_OFF_DELAY_NS), .SHUNT_G(SHUNT_G),
        .SHUNT_ISAT(SHUNT_ISAT), .SHUNT_VK(SHUNT_VK), .SHUNT_GOUT(SHUNT_GOUT),
        .CLAMP2_V(VDC2_CLAMP_V), .CLAMP2_G(VDC2_CLAMP_G), .CLAMP2_IMAX(VDC2_CLAMP_IMAX)) u_ovp (
      .step(step), .now_ns(now_ns), .v_tank(v_rx), .v_dc1(v_dc1), .v_dc2(v_dc2),
      .s_ovp(s_ovp), .fp_n(fp_n), .i_shunt(i_shunt), .i_vdc2_clamp(i_vdc2_clamp));

  // gate drive: each switching's energy, drawn from VDC1 at the next step
  real q_drive = 0.0;
  always @(negedge sn_on) if (fp_n) q_drive = q_drive + E_SN / v_dc1;
  always @(negedge sp_on) if (fp_n) q_drive = q_drive + E_SP / v_dc1;
  always @(negedge clamp_on) if (fp_n) q_drive = q_drive + E_CLAMP / v_dc1;

  // CL2: MIM and thick-oxide MOS, read at the carrier against its bias
  real cl2_table [0:CL2_POINTS-1] = `CL2_TABLE;

  function automatic real cl2_farad(input real v);
    real x;
    int k;
    x = (v - CL2_V0) / CL2_DV;
    if (x <= 0.0) return cl2_table[0];
    if (x >= CL2_POINTS - 1) return cl2_table[CL2_POINTS-1];
    k = $rtoi(x);
    return cl2_table[k] + (x - k) * (cl2_table[k+1] - cl2_table[k]);
  endfunction

  // discharged outputs, the tank at rest
  initial begin
    v_rx  = 0.0;
    v_cl1 = 0.0;
    v_dc2 = 0.0;
    v_ac  = 0.0;
    v_dc1 = 0.0;
    e_in  = 0.0;
    e_out = 0.0;
  end

  // C_RX (AC to VDC2), CL1 (VDC1 to VDC2) and CL2 (VDC2 to ground). All that
  // enters AC charges C_RX, all that enters VDC1 charges CL1, and what the
  // three nodes gain together charges CL2. The quiescent currents scale with
  // their rails; the comparators' rest power counts only while the logic runs.
  always @(posedge step) begin : stack
    real i_q1, i_q2, i_into_ac, i_into_dc1, i_into_dc2, rx, cl1, dc2;
    i_q1 = (I_Q1 + (fp_n ? (P_SN_REST + P_SP_REST) / RAIL1 : 0.0)) * v_dc1 / RAIL1;
    i_q2 = I_Q2 * v_dc2 / RAIL2;
    i_into_ac  = i_coil + i_sn - i_sp - i_clamp - i_shunt;
    i_into_dc1 = i_sp - v_dc1 / R_LOAD1 - i_q1;
    i_into_dc2 = -i_coil + i_clamp + i_shunt - v_dc2 / R_LOAD2 - i_q2 - i_vdc2_clamp;

    rx  = v_rx + DT * i_into_ac / C_RX;
    cl1 = v_cl1 + (DT * i_into_dc1 - q_drive) / C_L1;
    dc2 = v_dc2 + (DT * (i_into_ac + i_into_dc1 + i_into_dc2) - q_drive) / cl2_farad(v_dc2);
    q_drive = 0.0;

    v_rx  <= rx;
    v_cl1 <= cl1;
    v_dc2 <= dc2;
    v_ac  <= rx + dc2;
    v_dc1 <= cl1 + dc2;
    e_in  <= e_in + DT * v_rx * i_coil;
    e_out <= e_out + DT * (v_dc1 * v_dc1 / R_LOAD1 + v_dc2 * v_dc2 / R_LOAD2);
  end

endmodule


// coil: EMF behind L and R, into the tank
module link #(
    parameter real EMF = 0.4,
    parameter real L = 270e-9,
    parameter real R = 0.767,
    parameter real F = 13.56e6,
    parameter real DT = 25e-12
) (
    input  logic step,
    input  real  now_ns,
    input  real  v_tank,
    output real  i_coil
);
  localparam real W = 2.0 * 3.141592653589793 * F;
  initial i_coil = 0.0;
  always @(posedge step)
    i_coil <= i_coil + DT / L * (EMF * $sin(W * now_ns * 1e-9) - R * i_coil - v_tank);
endmodule


// inertial delay, separate for each edge, resolved to the step
//
// A crossing shows in the next state, half a step late on average; the
// trip is seen a step after that state, and the output acts from the step
// after it changes. The due time takes these two steps out, so the delay
// holds on average.
module delay_line #(
    parameter real RISE_NS = 1.0,
    parameter real FALL_NS = 1.0
) (
    input  logic step,
    input  real  now_ns,
    input  logic d,
    output logic q
);
  logic target = 1'b0;
  real due = 0.0;
  initial q = 1'b0;
  always @(posedge step)
    if (d !== target) begin
      target <= d;
      due <= now_ns + (d ? RISE_NS : FALL_NS) - 2.0 * model_step::DT_NS;
    end else if (q !== target && now_ns >= due) begin
      q <= target;
    end
endmodule


// clkrec: CLK high while AC is above VDC2, with hysteresis
module clkrec #(
    parameter real RISE_V = 0.0,
    parameter real FALL_V = -0.02,
    parameter real RISE_NS = 2.0,
    parameter real FALL_NS = 3.0
) (
    input  logic step,
    input  real  now_ns,
    input  real  v_tank,
    output logic clk
);
  logic above = 1'b0;
  always @(negedge step) above <= v_tank > (clk ? FALL_V : RISE_V);
  delay_line #(.RISE_NS(RISE_NS), .FALL_NS(FALL_NS)) u_delay (
      .step(step), .now_ns(now_ns), .d(above), .q(clk));
endmodule


// regcmp on its divider: high while the sensed rail is full
module window #(
    parameter real RISE_V = 1.21,
    parameter real FALL_V = 1.19,
    parameter real RISE_NS = 8.0,
    parameter real FALL_NS = 8.0
) (
    input  logic step,
    input  real  now_ns,
    input  real  v_sense,
    output logic full
);
  logic above = 1'b0;
  always @(negedge step) above <= v_sense > (full ? FALL_V : RISE_V);
  delay_line #(.RISE_NS(RISE_NS), .FALL_NS(FALL_NS)) u_delay (
      .step(step), .now_ns(now_ns), .d(above), .q(full));
endmodule


// startup: reset and passive doubling until both rails are up
//
// The detector's dividers average the rails through their filter
// capacitors, so each rail is seen through a first-order lag of TAU_NS.
module startup #(
    parameter real RELEASE1_V = 2.0,
    parameter real RESET1_V = 1.7,
    parameter real RELEASE2_V = 0.75,
    parameter real RESET2_V = 0.7,
    parameter real TAU_NS = 500.0,
    parameter real DT_NS = 0.025
) (
    input  logic step,
    input  real  v_dc1,
    input  real  v_dc2,
    input  logic fp_req,
    output logic rstn,
    output logic fp_n
);
  logic up1 = 1'b0, up2 = 1'b0;
  real seen1 = 0.0, seen2 = 0.0;
  initial rstn = 1'b0;
  always @(posedge step) begin
    seen1 <= seen1 + DT_NS / TAU_NS * (v_dc1 - seen1);
    seen2 <= seen2 + DT_NS / TAU_NS * (v_dc2 - seen2);
    up1   <= seen1 > (up1 ? RESET1_V : RELEASE1_V);
    up2   <= seen2 > (up2 ? RESET2_V : RELEASE2_V);
    rstn  <= up1 & up2;
  end
  always @* fp_n = rstn & (fp_req === 1'b0);
endmodule


// acmp_n: SN on below its turn-on trip, off a hold after its current reverses
//
// The turn-on trip asks for SN; the arm latch sets once AC has been below
// the reversal trip, or ARM_NS after the turn-on trip, and clears when AC
// is back above the turn-on trip. SN's request ends when the latch is set
// and AC is above the reversal trip; the hold ramp then turns SN off
// OFF_NS plus code x STEP_NS later, unless the request returns first. The
// gate's times lose the same two steps of latency as delay_line's.
module acmp_n #(
    parameter real ON_V = 0.2,
    parameter real ON_UP_V = 0.21,
    parameter real REV_V = -0.06,
    parameter real ON_NS = 2.0,
    parameter real OFF_NS = 6.0,
    parameter real ARM_NS = 6.0,
    parameter real STEP_NS = 0.5
) (
    input  logic       step,
    input  real        now_ns,
    input  real        v_ac,
    input  logic [4:0] hold,
    output logic       sn_on
);
  localparam real NEVER = 1.0e30;
  localparam real LATENCY_NS = 2.0 * model_step::DT_NS;

  logic below_on = 1'b0, armed = 1'b0, request = 1'b0;
  real t_trip = 0.0, t_on = NEVER, t_off = NEVER;
  initial sn_on = 1'b0;

  always @(posedge step) begin : decide
    logic below_rev, next_request;

    // comparators
    if (!below_on && v_ac < ON_V) begin
      below_on = 1'b1;
      t_trip = now_ns;
    end else if (below_on && v_ac > ON_UP_V) begin
      below_on = 1'b0;
    end
    below_rev = v_ac < REV_V;

    // arm latch and request
    if (!below_on) armed = 1'b0;
    else if (below_rev || now_ns >= t_trip + ARM_NS) armed = 1'b1;
    next_request = below_on && (!armed || below_rev);

    // hold ramp
    if (next_request && !request) begin
      t_off = NEVER;
      if (!sn_on) t_on = now_ns + ON_NS - LATENCY_NS;
    end else if (!next_request && request) begin
      t_off = now_ns + OFF_NS + (^hold === 1'bx ? 0 : hold) * STEP_NS - LATENCY_NS;
    end
    request = next_request;

    // SN's gate
    if (now_ns >= t_on) begin
      sn_on <= 1'b1;
      t_on = NEVER;
    end
    if (now_ns >= t_off) begin
      sn_on <= 1'b0;
      t_off = NEVER;
    end
  end
endmodule


// acmp_p: SP above VDC1 while EN_P is high, the tank clamp above a higher
// level while it is low
module acmp_p #(
    parameter real SP_ON_V = 0.17,
    parameter real SP_OFF_V = 0.16,
    parameter real SP_ON_NS = 2.5,
    parameter real SP_OFF_NS = 3.0,
    parameter real CLAMP_ON_V = 0.43,
    parameter real CLAMP_OFF_V = 0.42,
    parameter real CLAMP_ON_NS = 1.5,
    parameter real CLAMP_OFF_NS = 4.5
) (
    input  logic step,
    input  real  now_ns,
    input  real  v_ac,
    input  real  v_dc1,
    input  logic en_p,
    output logic sp_on,
    output logic clamp_on
);
  logic sp_trip = 1'b0, clamp_trip = 1'b0;
  always @(negedge step) begin
    sp_trip    <= (en_p === 1'b1) && (v_ac - v_dc1 > (sp_on ? SP_OFF_V : SP_ON_V));
    clamp_trip <= (en_p === 1'b0) && (v_ac - v_dc1 > (clamp_on ? CLAMP_OFF_V : CLAMP_ON_V));
  end
  delay_line #(.RISE_NS(SP_ON_NS), .FALL_NS(SP_OFF_NS)) u_sp (
      .step(step), .now_ns(now_ns), .d(sp_trip), .q(sp_on));
  delay_line #(.RISE_NS(CLAMP_ON_NS), .FALL_NS(CLAMP_OFF_NS)) u_clamp (
      .step(step), .now_ns(now_ns), .d(clamp_trip), .q(clamp_on));
endmodule


// sw_p, sw_n: conductances while on, diodes in passive doubling
module power_switches #(
    parameter real G_SP = 0.28,
    parameter real G_SP_SLOPE = 0.08,
    parameter real G_SN = 0.4,
    parameter real G_SN_SLOPE = 0.1,
    parameter real SP_PASSIVE_K = 0.05,
    parameter real SP_PASSIVE_VT = 0.6,
    parameter real SN_PASSIVE_K = 0.08,
    parameter real SN_PASSIVE_VT = 0.4,
    parameter real SN_JUNCTION_K = 0.1,
    parameter real SN_JUNCTION_VT = 1.0,
    parameter real CLAMP_ISAT = 0.045,
    parameter real CLAMP_VK = 0.35,
    parameter real CLAMP_GOUT = 0.003
) (
    input  logic step,
    input  real  v_ac,
    input  real  v_dc1,
    input  real  v_dc2,
    input  logic sp_on,
    input  logic sn_on,
    input  logic clamp_on,
    input  logic fp_n,
    output real  i_sp,
    output real  i_sn,
    output real  i_clamp
);
  function automatic real square_law(input real v, input real k, input real vt);
    return v > vt ? k * (v - vt) * (v - vt) : 0.0;
  endfunction

  // conductance against the gate drive, which is VDC1
  function automatic real on_conductance(input real g, input real slope, input real v1);
    real x;
    x = g + slope * (v1 - 3.0);
    return x > 0.0 ? x : 0.0;
  endfunction

  initial begin
    i_sp = 0.0;
    i_sn = 0.0;
    i_clamp = 0.0;
  end

  always @(negedge step) begin
    // SP, from AC into VDC1
    if (!fp_n) i_sp <= square_law(v_ac - v_dc1, SP_PASSIVE_K, SP_PASSIVE_VT);
    else if (sp_on) i_sp <= on_conductance(G_SP, G_SP_SLOPE, v_dc1) * (v_ac - v_dc1);
    else i_sp <= 0.0;

    // SN, from ground into AC
    if (!fp_n) i_sn <= square_law(-v_ac, SN_PASSIVE_K, SN_PASSIVE_VT);
    else if (sn_on) i_sn <= -on_conductance(G_SN, G_SN_SLOPE, v_dc1) * v_ac;
    else i_sn <= square_law(-v_ac, SN_JUNCTION_K, SN_JUNCTION_VT);

    // tank clamp, from AC into VDC2
    if (fp_n && clamp_on && v_ac > v_dc2)
      i_clamp <= CLAMP_ISAT * $tanh((v_ac - v_dc2) / CLAMP_VK) + CLAMP_GOUT * (v_ac - v_dc2);
    else i_clamp <= 0.0;
  end
endmodule


// ovp: the tank shunt (P4, or the AC clamp on VDC1) and the VDC2 clamp
module ovp #(
    parameter real AC_CLAMP_ON_V = 3.25,
    parameter real AC_CLAMP_OFF_V = 3.2,
    parameter real ON_NS = 1.2,
    parameter real OFF_NS = 1.3,
    parameter real SHUNT_G = 0.067,
    parameter real SHUNT_ISAT = 0.022,
    parameter real SHUNT_VK = 0.35,
    parameter real SHUNT_GOUT = 0.002,
    parameter real CLAMP2_V = 1.28,
    parameter real CLAMP2_G = 20.0,
    parameter real CLAMP2_IMAX = 0.095
) (
    input  logic step,
    input  real  now_ns,
    input  real  v_tank,
    input  real  v_dc1,
    input  real  v_dc2,
    input  logic s_ovp,
    input  logic fp_n,
    output real  i_shunt,
    output real  i_vdc2_clamp
);
  logic ac_clamp = 1'b0, request = 1'b0, shunt_on;

  initial begin
    i_shunt = 0.0;
    i_vdc2_clamp = 0.0;
  end

  always @(negedge step) begin : currents
    real i2;
    ac_clamp <= v_dc1 > (ac_clamp ? AC_CLAMP_OFF_V : AC_CLAMP_ON_V);
    request  <= ((s_ovp === 1'b1) && fp_n) || ac_clamp;

    // tank shunt, from AC into VDC2
    if (!shunt_on) i_shunt <= 0.0;
    else if (v_tank < 0.0) i_shunt <= SHUNT_G * v_tank;
    else i_shunt <= SHUNT_ISAT * $tanh(v_tank / SHUNT_VK) + SHUNT_GOUT * v_tank;

    // VDC2 clamp, from VDC2 to ground
    i2 = CLAMP2_G * (v_dc2 - CLAMP2_V);
    i_vdc2_clamp <= i2 < 0.0 ? 0.0 : (i2 > CLAMP2_IMAX ? CLAMP2_IMAX : i2);
  end

  delay_line #(.RISE_NS(ON_NS), .FALL_NS(OFF_NS)) u_delay (
      .step(step), .now_ns(now_ns), .d(request), .q(shunt_on));
endmodule
