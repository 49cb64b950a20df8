// ctrl_tb: self-checking bench of the phase controller, RTL or gate netlist

`timescale 1ns / 1ps

module ctrl_tb;

  localparam int HALF = 37;  // ns, a 13.51 MHz carrier on whole nanoseconds
  localparam int RESET_CODE = 20;

  logic clk = 1'b0, vfb1 = 1'b0, vfb2 = 1'b0, rstn = 1'b1, tm1 = 1'b0, tm0 = 1'b0;
  logic en_p, s_ovp, fp_req, test;
  logic hold4, hold3, hold2, hold1, hold0;
  logic [4:0] hold;
  assign hold = {hold4, hold3, hold2, hold1, hold0};

  ctrl dut (
      .clk(clk), .vfb1(vfb1), .vfb2(vfb2), .rstn(rstn), .tm1(tm1), .tm0(tm0),
      .en_p(en_p), .hold4(hold4), .hold3(hold3), .hold2(hold2), .hold1(hold1), .hold0(hold0),
      .s_ovp(s_ovp), .fp_req(fp_req), .test(test)
  );

  int failures = 0;
  int checks = 0;
  int seed = 32'h0A1A_2024;

  // clock
  logic clk_run = 1'b1;
  initial forever begin
    #HALF;
    if (clk_run) clk = ~clk;
  end

  // cycle model
  int m_sync = 0, m_code = RESET_CODE;
  logic m_fp = 1'b1, m_enp = 1'b1, m_sovp = 1'b0;
  logic m_sample = 1'b0, m_valid = 1'b0, m_acq = 1'b1, m_odd = 1'b0;

  function automatic int sat(input int v);
    return v < 0 ? 0 : (v > 31 ? 31 : v);
  endfunction

  always @(negedge rstn) begin
    m_sync = 0; m_fp = 1; m_enp = 1; m_sovp = 0;
    m_code = RESET_CODE; m_sample = 0; m_valid = 0; m_acq = 1; m_odd = 0;
  end

  always @(posedge clk) begin
    if (rstn) begin
      if (m_sync < 2) begin
        m_sync++;
      end else begin
        m_enp  = m_fp | !vfb1;
        m_sovp = !m_fp && vfb1 && m_valid && m_sample && m_code == 31;
        m_fp   = tm1 | tm0;
      end
    end
  end

  always @(negedge clk) begin
    if (rstn && m_sync == 2) begin
      if (!m_fp && !tm1 && !tm0) begin
        if (m_acq) m_code = sat(m_code + (vfb2 ? 4 : -4));
        else if (m_odd) m_code = sat(m_code + (vfb2 ? 1 : -1));
        if (m_acq && m_valid && vfb2 != m_sample) m_acq = 0;
        m_sample = vfb2;
        m_valid  = 1;
        m_odd    = !m_odd;
      end else if (m_fp) begin
        m_valid = 0;
        m_acq   = 1;
      end
    end
  end

  function automatic logic [8:0] expected();
    logic e_p, e_s, e_f, e_t;
    int e_h;
    e_h = !m_valid ? m_code : sat(m_code + (m_sample ? 2 : -2));
    if (!rstn) begin
      e_p = 1; e_s = 0; e_f = 1;
    end else if (tm1) begin
      e_p = 0; e_s = 1; e_f = 0; e_h = 0;
    end else if (tm0) begin
      e_p = m_enp; e_s = 0; e_f = 1;
    end else begin
      e_p = m_enp; e_s = m_sovp; e_f = m_fp;
    end
    e_t = tm1 ? (tm0 ? vfb2 : vfb1) : 1'b0;
    return {e_p, e_h[4:0], e_s, e_f, e_t};
  endfunction

  // checkers
  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL t=%0t %s: rstn=%b tm=%b%b vfb=%b%b en_p=%b hold=%0d s_ovp=%b fp_req=%b test=%b exp=%b",
               $time, what, rstn, tm1, tm0, vfb1, vfb2, en_p, hold, s_ovp, fp_req, test, expected());
  endtask

  // the model and the mode rules, every nanosecond between events
  initial begin
    #0.5;
    forever begin
      checks++;
      if ({en_p, hold, s_ovp, fp_req, test} !== expected()) fail("model");
      if (!rstn && ({en_p, s_ovp, fp_req} !== 3'b101 || hold !== RESET_CODE)) fail("reset values");
      if (rstn && tm1 && ({en_p, s_ovp, fp_req} !== 3'b010 || hold !== 0)) fail("freewheel values");
      if (rstn && tm1 && test !== (tm0 ? vfb2 : vfb1)) fail("test path");
      if (!tm1 && test !== 1'b0) fail("test not 0 in TM=0x");
      if (rstn && !tm1 && tm0 && {s_ovp, fp_req} !== 2'b01) fail("forced passive values");
      if (fp_req && s_ovp) fail("shunt during forced passive");
      #1;
    end
  end

  // edge bookkeeping
  time t_rise = -1, t_fall = -1, t_mode = -1;
  int rise_count = 0;
  always @(posedge clk) begin t_rise = $time; rise_count++; end
  always @(negedge clk) t_fall = $time;
  always @(tm1 or tm0 or rstn) t_mode = $time;

  always @(negedge fp_req) begin
    #0;
    if ($time != t_rise && $time != t_mode && !tm1) fail("fp_req fell off a rising edge");
  end

  always @(en_p or s_ovp) begin
    #0;
    if ($time > 0 && rstn && !tm1 && !tm0 && $time != t_rise && $time != t_mode)
      fail("en_p or s_ovp moved off a rising edge");
  end

  always @(hold) begin
    #0;
    if ($time > 0 && rstn && !tm1 && $time != t_fall && $time != t_mode)
      fail("hold moved off a falling edge");
  end

  // directed steps: one carrier period from mid-low phase, vfb1 for the
  // rising edge, vfb2 for the falling edge; outputs read 5 ns after each
  logic got_en_p;
  logic [4:0] got_hold;
  logic got_s_ovp;

  task automatic to_low_phase();
    while (clk !== 1'b0 || ($time % HALF) != 11) #1;
  endtask

  task automatic period(input logic v1, input logic v2);
    to_low_phase();
    vfb1 = v1;
    @(posedge clk);
    #5;
    got_en_p  = en_p;
    got_s_ovp = s_ovp;
    vfb2 = v2;
    @(negedge clk);
    #5;
    got_hold = hold;
  endtask

  task automatic expect_hold(input string what, input int want);
    checks++;
    if (got_hold !== want) begin
      failures++;
      $display("FAIL t=%0t %s: hold %0d, expected %0d", $time, what, got_hold, want);
    end
  endtask

  task automatic expect_bit(input string what, input logic got, input logic want);
    checks++;
    if (got !== want) begin
      failures++;
      $display("FAIL t=%0t %s: %b, expected %b", $time, what, got, want);
    end
  endtask

  // random windows, moving on whole ns away from the clock edges
  task automatic random_windows(input int n_ns);
    int t = 0;
    while (t < n_ns) begin
      int step = 1 + ($urandom(seed) % 60);
      seed = $urandom(seed);
      #(step);
      t += step;
      if (($time % HALF) > 1 && ($time % HALF) < HALF - 1) begin
        case ($urandom(seed) % 4)
          0: vfb1 = ~vfb1;
          1: vfb2 = ~vfb2;
          2: begin vfb1 = ~vfb1; vfb2 = ~vfb2; end
          default: ;
        endcase
        seed = $urandom(seed);
      end
    end
  endtask

  int rises_to_release, release_edge = -1;
  int code_before;
  logic [4:0] hold_before;

  always @(negedge fp_req) if (release_edge < 0) release_edge = rise_count - rises_to_release;

  // known answers: acquisition from the reset code and the integrator after it
  localparam int NK = 12;
  logic [NK-1:0] kv2 = 12'b0011_1011_0000;  // vfb2 at each falling edge, first bit first
  int khold[NK] = '{RESET_CODE, RESET_CODE, 26, 30, 31, 25, 29, 30, 26, 25, 25, 24};

  initial begin
    // reset with the clock running
    #0.1 rstn = 0;
    #200;
    to_low_phase();
    rstn = 1;
    rises_to_release = rise_count;

    // release edges, forced passive keeps the code, acquisition, integrator
    for (int i = 0; i < NK; i++) begin
      period(i % 3 == 0, kv2[NK-1-i]);
      expect_hold($sformatf("known answer, period %0d", i + 1), khold[i]);
      expect_bit($sformatf("fp_req, period %0d", i + 1), fp_req, i < 2);
      expect_bit($sformatf("en_p, period %0d", i + 1), got_en_p, i < 3 ? 1'b1 : !(i % 3 == 0));
    end
    $display("logic.release_edges = %0d", release_edge);
    if (release_edge != 3) fail("release edge count");

    // saturation at 0, then the kick from the bottom
    repeat (60) period(0, 0);
    expect_hold("bottom", 0);
    while (m_odd) period(0, 0);
    period(0, 1);
    expect_hold("bottom, kick up", 2);
    period(0, 1);
    expect_hold("bottom, first step up", 3);

    // saturation at 31 and the shunt only at the top code
    repeat (70) period(0, 1);
    expect_hold("top", 31);
    while (m_odd) period(0, 1);
    period(1, 0);
    expect_hold("top, kick down", 29);
    period(1, 1);
    expect_bit("shunt after a not-full sample", got_s_ovp, 0);
    period(1, 1);
    expect_bit("shunt at code 31, VDC2 full", got_s_ovp, 1);
    while (!m_odd) period(1, 1);
    period(1, 0);
    expect_hold("top, step down", 28);
    period(1, 1);
    expect_bit("shunt after a not-full sample", got_s_ovp, 0);
    expect_hold("code 30, kick up", 31);
    period(1, 1);
    expect_bit("no shunt at code 30", got_s_ovp, 0);
    period(0, 1);

    // normal running, random windows
    random_windows(30000);
    vfb1 = 1; vfb2 = 1;
    #3000;
    random_windows(10000);

    // forced passive freezes the code; acquisition after it
    while (m_acq || m_code < 4 || m_code > 27) period($urandom(seed) % 2, $urandom(seed) % 2);
    period(0, 1);
    code_before = m_code;
    to_low_phase();
    tm0 = 1;
    repeat (8) begin
      period($urandom(seed) % 2, $urandom(seed) % 2);
      expect_hold("frozen in TM = 01", code_before);
    end
    to_low_phase();
    tm0 = 0;
    period(0, 1);
    expect_hold("acquisition after forced passive", sat(sat(code_before + 4) + 2));
    expect_bit("fp_req after forced passive", fp_req, 0);
    random_windows(2000);

    // freewheel test modes with the clock stopped (tester, coil undriven)
    while (m_acq) period(0, $urandom(seed) % 2);
    to_low_phase();
    code_before = m_code;
    hold_before = hold;
    clk_run = 0;
    tm1 = 1; tm0 = 0;
    repeat (20) begin #13; vfb1 = ~vfb1; #7; vfb2 = ~vfb2; end
    tm0 = 1;
    repeat (20) begin #13; vfb1 = ~vfb1; #7; vfb2 = ~vfb2; end
    tm0 = 0;
    tm1 = 0;
    #20;
    checks++;
    if (m_code != code_before || hold !== hold_before) fail("code kept over freewheel");
    to_low_phase();
    clk_run = 1;
    random_windows(3000);

    // freewheel and reset with no clock at all
    to_low_phase();
    clk_run = 0;
    tm1 = 1;
    repeat (10) begin #13; vfb1 = ~vfb1; #7; vfb2 = ~vfb2; end
    #10 rstn = 0;
    #50 rstn = 1;
    repeat (10) begin #13; vfb2 = ~vfb2; end
    tm1 = 0;
    #300;
    to_low_phase();
    clk_run = 1;
    random_windows(5000);

    // freewheel with the clock running, then back
    to_low_phase();
    tm1 = 1;
    random_windows(3000);
    to_low_phase();
    tm1 = 0;
    random_windows(3000);

    // reset pulse in normal running, between edges
    to_low_phase();
    #3 rstn = 0;
    #200;
    to_low_phase();
    rstn = 1;
    random_windows(8000);

    $display("logic.checks = %0d", checks);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
