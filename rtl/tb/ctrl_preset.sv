// ctrl_preset: bench-only start of the gate netlist at a chosen hold code
//
// With +hold=N the wrapper drives the netlist through reset, release,
// acquisition and the integrator on its own picosecond edges until the code
// is N, reads the code back from the hold outputs at both kick signs, and then
// passes the real inputs through. Without +hold it is a plain pass-through.

`timescale 1ps / 1ps

module ctrl_preset (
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

  localparam int RESET_CODE = 20;
  localparam int EDGE = 5;  // ps between preamble events

  logic preamble = 1'b0, failed = 1'b0;
  logic p_clk = 1'b0, p_vfb1 = 1'b0, p_vfb2 = 1'b0, p_rstn = 1'b0;
  logic [4:0] target = 5'd0;

  // the netlist, on the preamble's inputs or the real ones
  logic c_en_p, c_s_ovp, c_fp_req, c_test;
  logic [4:0] c_hold;

  ctrl core (
      .clk(preamble ? p_clk : clk),
      .vfb1(preamble ? p_vfb1 : vfb1),
      .vfb2(preamble ? p_vfb2 : vfb2),
      .rstn(preamble ? p_rstn : rstn),
      .tm1(preamble ? 1'b0 : tm1),
      .tm0(preamble ? 1'b0 : tm0),
      .en_p(c_en_p),
      .hold4(c_hold[4]), .hold3(c_hold[3]), .hold2(c_hold[2]), .hold1(c_hold[1]), .hold0(c_hold[0]),
      .s_ovp(c_s_ovp),
      .fp_req(c_fp_req),
      .test(c_test)
  );

  // Steady outputs during the preamble. A failed preset leaves forced
  // passive requested and test high, a state normal running never shows, so
  // that the analog run shows it after Icarus has stopped.
  assign en_p   = preamble | failed ? 1'b1 : c_en_p;
  assign {hold4, hold3, hold2, hold1, hold0} = failed ? 5'd0 : preamble ? target : c_hold;
  assign s_ovp  = preamble | failed ? 1'b0 : c_s_ovp;
  assign fp_req = failed | (~preamble & c_fp_req);
  assign test   = failed | (~preamble & c_test);

  // plan: the controller's rules, followed edge by edge
  int code = RESET_CODE;
  logic odd = 1'b0, acquire = 1'b1, sample = 1'b0, valid = 1'b0;

  function automatic int sat(input int v);
    return v < 0 ? 0 : (v > 31 ? 31 : v);
  endfunction

  function automatic int kicked(input int c, input logic s);
    return sat(c + (s ? 2 : -2));
  endfunction

  task automatic rise();
    #EDGE p_clk = 1'b1;
  endtask

  task automatic fall(input logic v);
    p_vfb2 = v;
    #EDGE p_clk = 1'b0;
    if (acquire) begin
      code = sat(code + (v ? 4 : -4));
      if (valid && v != sample) acquire = 1'b0;
    end else if (odd) begin
      code = sat(code + (v ? 1 : -1));
    end
    sample = v;
    valid = 1'b1;
    odd = ~odd;
    #EDGE;
  endtask

  task automatic give_up(input string why);
    $display("ctrl_preset: ERROR %s", why);
    failed = 1'b1;
    #EDGE $fatal(1, "ctrl_preset: the hold preset failed");
  endtask

  // the +hold argument: one or two digits, 0 to 31
  function automatic int parse_hold(input string text);
    int value = 0;
    if (text.len() < 1 || text.len() > 2) return -1;
    for (int i = 0; i < text.len(); i++) begin
      if (text[i] < "0" || text[i] > "9") return -1;
      value = value * 10 + (text[i] - "0");
    end
    return value > 31 ? -1 : value;
  endfunction

  int best, steps, direction;

  initial begin
    string text;
    int n, c;
    if ($test$plusargs("hold")) begin
      if (!$value$plusargs("hold=%s", text)) text = "";
      n = parse_hold(text);
      if (n < 0) give_up($sformatf("+hold='%s' is not a code from 0 to 31", text));
      target = n[4:0];
      preamble = 1'b1;

      // reset, release, forced passive cleared at the third rising edge
      p_rstn = 1'b0;
      #EDGE p_rstn = 1'b1;
      repeat (2) begin
        rise();
        #EDGE p_clk = 1'b0;
      end
      rise();

      // Acquisition: choose the number of steps of four (at least one, the
      // exit step included) that ends nearest the target.
      best = 99;
      for (int d = 0; d < 2; d++)
        for (int k = 1; k <= 6; k++) begin
          c = RESET_CODE;
          for (int i = 0; i < k; i++) c = sat(c + (d ? 4 : -4));
          c = sat(c + (d ? -4 : 4));
          if ((c > n ? c - n : n - c) < best) begin
            best = c > n ? c - n : n - c;
            steps = k;
            direction = d;
          end
        end
      for (int i = 0; i < steps; i++) begin
        fall(direction[0]);
        rise();
      end
      fall(~direction[0]);
      rise();

      // integrator: walk to the target, ending before a step-free edge
      while (code != n || odd) begin
        if (!odd) fall(~sample);
        else if (code != n) fall(code < n);
        else fall(code < 31);
        rise();
      end

      // read the code back at both kick signs
      #EDGE;
      if (acquire || {c_en_p, c_s_ovp, c_fp_req, c_test} !== 4'b1000)
        give_up($sformatf("not in normal running: en_p s_ovp fp_req test = %b%b%b%b",
                          c_en_p, c_s_ovp, c_fp_req, c_test));
      if (c_hold !== kicked(n, sample))
        give_up($sformatf("hold reads %0d, expected %0d for code %0d", c_hold, kicked(n, sample), n));
      fall(~sample);
      if (c_hold !== kicked(n, sample) || code != n)
        give_up($sformatf("hold reads %0d, expected %0d for code %0d", c_hold, kicked(n, sample), n));

      // Leave on the real clock's level: a rising edge here (vfb1 low) keeps
      // en_p high and the shunt off, where the switch-over would make one
      // from the real inputs.
      if (clk === 1'b1) rise();
      #EDGE;
      $display("ctrl_preset: code %0d at %0t ps, next falling edge updates", n, $time);
      preamble = 1'b0;
    end
  end

endmodule
