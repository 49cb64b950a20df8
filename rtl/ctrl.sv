// ALNOR phase controller
//
// The controller enables SP from VDC1's window at CLK's rising edge and sets
// SN's steering hold from VDC2's window, sampled at CLK's falling edge. The
// hold is an up/down integrator of that sample, stepped every second period,
// plus a kick of two steps from the latest sample; after reset or forced
// passive it first acquires in steps of four until the sample changes. The
// tank shunt is requested only when VDC1 is full, the code is at its top and
// VDC2 is still full; test modes override the outputs without a clock.

`timescale 1ns / 1ps

module ctrl (
    input  logic clk,
    input  logic vfb1,
    input  logic vfb2,
    input  logic rstn,
    input  logic tm1,
    input  logic tm0,
    output logic en_p,
    output logic hold4,
    output logic hold3,
    output logic hold2,
    output logic hold1,
    output logic hold0,
    output logic s_ovp,
    output logic fp_req,
    output logic test
);

  localparam logic [4:0] RESET_CODE = 5'd20;

  // reset synchroniser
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

  // forced passive
  logic tm_any, fp_q, run;
  assign tm_any = tm1 | tm0;
  assign run    = ~fp_q & ~tm_any;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) fp_q <= 1'b1;
    else             fp_q <= tm_any;
  end

  // hold code at the falling edge
  logic [4:0] code;
  logic       sample, valid, acquire, odd;
  logic [5:0] code_up, code_down;

  assign code_up   = {1'b0, code} + (acquire ? 6'd4 : 6'd1);
  assign code_down = {1'b0, code} - (acquire ? 6'd4 : 6'd1);

  always_ff @(negedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      code    <= RESET_CODE;
      sample  <= 1'b0;
      valid   <= 1'b0;
      acquire <= 1'b1;
      odd     <= 1'b0;
    end else if (run) begin
      sample <= vfb2;
      valid  <= 1'b1;
      odd    <= ~odd;
      if (acquire || odd) begin
        if (vfb2) code <= code_up[5] ? 5'd31 : code_up[4:0];
        else      code <= code_down[5] ? 5'd0 : code_down[4:0];
      end
      if (acquire && valid && vfb2 != sample) acquire <= 1'b0;
    end else if (fp_q) begin
      valid   <= 1'b0;
      acquire <= 1'b1;
    end
  end

  // kick
  logic [4:0] hold;
  logic [5:0] kick_up, kick_down;
  assign kick_up   = {1'b0, code} + 6'd2;
  assign kick_down = {1'b0, code} - 6'd2;

  assign hold = !valid ? code
              : sample ? (kick_up[5] ? 5'd31 : kick_up[4:0])
              : (kick_down[5] ? 5'd0 : kick_down[4:0]);

  // SP window and tank shunt at the rising edge
  logic en_p_q, s_ovp_q;

  always_ff @(posedge clk or negedge rst_sync_n) begin
    if (!rst_sync_n) begin
      en_p_q  <= 1'b1;
      s_ovp_q <= 1'b0;
    end else begin
      en_p_q  <= fp_q | ~vfb1;
      s_ovp_q <= ~fp_q & vfb1 & valid & sample & (code == 5'd31);
    end
  end

  // Outputs: the freewheel test modes act without a clock edge, so they are
  // combinational from the pins and gated only by the raw rstn.
  logic freewheel;
  assign freewheel = rstn & tm1;

  assign en_p   = ~rstn | (~tm1 & en_p_q);
  assign {hold4, hold3, hold2, hold1, hold0} = freewheel ? 5'd0 : hold;
  assign s_ovp  = rstn & (tm1 | (~tm0 & s_ovp_q));
  assign fp_req = ~rstn | (~tm1 & (tm0 | fp_q));
  assign test   = tm1 & (tm0 ? vfb2 : vfb1);

endmodule
