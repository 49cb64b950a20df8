// ctrl_tb - self-checking bench for the ALNOR phase controller (rtl/ctrl.sv).
//
// Runs on the RTL or, unchanged, on the synthesised gate netlist
// (build/ctrl/ctrl_syn.v with the kit's stdcell Verilog models).
// Prints one line `logic.failures = N` at the end (N = 0: pass).
//
// Two independent checks run side by side:
//  1. A cycle model (below) predicts every output; the outputs are compared
//     with it every 0.5 ns, between events (all stimulus moves on whole
//     nanoseconds, so no comparison falls on an edge).
//  2. Rule checks written straight from the specification of the modes:
//     reset values, TM = 01 and TM = 1x values, test = 0 in TM = 0x, and
//     fp_req falling only at a CLK rising edge (TM = 00).
// Stimulus: reset release at an asynchronous time, random windows (fixed
// seed) changing between the edges, TM = 01 in the run, TM = 1x with the
// clock stopped, reset during freewheel, reset pulse in normal mode.
//
// The carrier is 13.51 MHz here (74 ns period, edges on whole ns) instead of
// 13.56 MHz; the logic is static CMOS and has no timing of its own.

`timescale 1ns / 1ps

module ctrl_tb;

  localparam int HALF = 37;  // ns

  logic clk = 1'b0, vfb1 = 1'b0, vfb2 = 1'b0, rstn = 1'b0, tm1 = 1'b0, tm0 = 1'b0;
  logic en_p, en_n, s_ovp, fp_req, test;

  ctrl dut (
      .clk(clk), .vfb1(vfb1), .vfb2(vfb2), .rstn(rstn), .tm1(tm1), .tm0(tm0),
      .en_p(en_p), .en_n(en_n), .s_ovp(s_ovp), .fp_req(fp_req), .test(test)
  );

  int failures = 0;
  int checks = 0;
  int seed = 32'h0A1A_2024;

  // ---------------------------------------------------------------- clock
  logic clk_run = 1'b1;
  initial begin
    forever begin
      #HALF;
      if (clk_run) clk = ~clk;
    end
  end

  // ---------------------------------------------------------- cycle model
  // m_sync: rising edges seen since rstn rose (0, 1, 2 = synchroniser done)
  int m_sync = 0;
  logic m_fp = 1'b1, m_enp = 1'b1, m_enn = 1'b1, m_sovp = 1'b0;

  always @(negedge rstn) begin
    m_sync = 0;
    m_fp   = 1'b1;
    m_enp  = 1'b1;
    m_enn  = 1'b1;
    m_sovp = 1'b0;
  end

  always @(posedge clk) begin
    if (rstn) begin
      if (m_sync < 2) begin
        m_sync = m_sync + 1;  // sequencer still held in reset at this edge
      end else begin
        m_enp  = m_fp | !vfb1;
        m_sovp = !m_fp & vfb1 & vfb2;
        m_fp   = tm1 | tm0;  // normal mode only in TM = 00
      end
    end
  end

  always @(negedge clk) begin
    if (rstn && m_sync == 2) m_enn = m_fp | !vfb2;
  end

  function automatic logic [4:0] expected();
    logic e_p, e_n, e_s, e_f, e_t;
    if (!rstn) begin
      e_p = 1; e_n = 1; e_s = 0; e_f = 1;
    end else if (tm1) begin
      e_p = 0; e_n = 0; e_s = 1; e_f = 0;
    end else if (tm0) begin
      e_p = m_enp; e_n = m_enn; e_s = 0; e_f = 1;
    end else begin
      e_p = m_enp; e_n = m_enn; e_s = m_sovp; e_f = m_fp;
    end
    e_t = tm1 ? (tm0 ? vfb2 : vfb1) : 1'b0;
    return {e_p, e_n, e_s, e_f, e_t};
  endfunction

  // ------------------------------------------------------------- checkers
  task automatic fail(input string what);
    failures++;
    if (failures <= 20)
      $display("FAIL t=%0t %s: rstn=%b tm=%b%b vfb=%b%b out(en_p en_n s_ovp fp_req test)=%b%b%b%b%b exp=%b",
               $time, what, rstn, tm1, tm0, vfb1, vfb2, en_p, en_n, s_ovp, fp_req, test,
               expected());
  endtask

  // 1. every 0.5 ns against the model, plus the mode rules
  initial begin
    #0.5;
    forever begin
      checks++;
      if ({en_p, en_n, s_ovp, fp_req, test} !== expected()) fail("model");
      if (!rstn && {en_p, en_n, s_ovp, fp_req} !== 4'b1101) fail("reset values");
      if (rstn && tm1 && {en_p, en_n, s_ovp, fp_req} !== 4'b0010) fail("freewheel values");
      if (rstn && tm1 && test !== (tm0 ? vfb2 : vfb1)) fail("test path");
      if (!tm1 && test !== 1'b0) fail("test not 0 in TM=0x");
      if (rstn && !tm1 && tm0 && {s_ovp, fp_req} !== 2'b01) fail("forced passive values");
      #1;
    end
  end

  // edge and mode-change bookkeeping for the rule checks
  time t_rise = -1, t_fall = -1, t_mode = -1;
  int  rise_count = 0;
  always @(posedge clk) begin t_rise = $time; rise_count++; end
  always @(negedge clk) t_fall = $time;
  always @(tm1 or tm0 or rstn) t_mode = $time;

  // 2. fp_req may fall only at a CLK rising edge (or on entering TM = 1x)
  always @(negedge fp_req) begin
    #0;
    if ($time != t_rise && !tm1) fail("fp_req fell off a rising edge");
  end

  // 3. in TM = 00 en_p and s_ovp change only at a rising edge, en_n only at
  //    a falling edge, unless the mode pins or rstn moved at that instant
  always @(en_p or s_ovp) begin
    #0;
    if ($time > 0 && rstn && !tm1 && !tm0 && $time != t_rise && $time != t_mode)
      fail("en_p/s_ovp moved off a rising edge");
  end
  always @(en_n) begin
    #0;
    if ($time > 0 && rstn && !tm1 && !tm0 && $time != t_fall && $time != t_mode)
      fail("en_n moved off a falling edge");
  end

  // Release into P1: at the rising edge where fp_req falls, en_p = en_n = 1
  // and s_ovp = 0.
  always @(negedge fp_req) begin
    #0.5;
    if (rstn && !tm1 && {en_p, en_n, s_ovp} !== 3'b110) fail("release not into P1");
  end

  // ------------------------------------------------------------- stimulus
  // Random windows that move on whole ns, never on or next to a clock edge.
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

  // wait to a whole-ns time away from clock edges
  task automatic to_mid_phase();
    while (($time % HALF) != 11) #1;
  endtask

  int rises_to_release;

  initial begin
    // --- power-up in reset, clock running
    rstn = 0; tm1 = 0; tm0 = 0; vfb1 = 0; vfb2 = 0;
    #200;
    // --- release at an arbitrary time; count rising edges to fp_req low
    #5;
    rstn = 1;
    rises_to_release = rise_count;
    fork
      wait (fp_req === 1'b0);
      #1000;
    join_any
    disable fork;
    #0.1;
    rises_to_release = rise_count - rises_to_release;
    if (rises_to_release != 3) begin
      failures++;
      $display("FAIL release took %0d rising edges (expected 3)", rises_to_release);
    end
    $display("logic.release_edges = %0d", rises_to_release);

    // --- normal mode, random windows, both rails crossing
    random_windows(30000);
    vfb1 = 1; vfb2 = 1;  // P4 for a while
    #500;
    random_windows(10000);

    // --- forced passive in the run, then back to normal
    to_mid_phase();
    tm0 = 1;
    random_windows(2000);
    to_mid_phase();
    tm0 = 0;
    random_windows(5000);

    // --- freewheel test modes with the clock stopped (tester, coil undriven)
    to_mid_phase();
    clk_run = 0;
    tm1 = 1; tm0 = 0;
    repeat (20) begin #13; vfb1 = ~vfb1; #7; vfb2 = ~vfb2; end
    tm0 = 1;
    repeat (20) begin #13; vfb1 = ~vfb1; #7; vfb2 = ~vfb2; end
    // rail detector drops and recovers with no clock at all
    #10 rstn = 0;
    #50 rstn = 1;
    repeat (10) begin #13; vfb2 = ~vfb2; end
    tm0 = 0;
    repeat (10) begin #13; vfb1 = ~vfb1; end
    // --- back to normal without a clock: passive until the clock returns
    tm1 = 0;
    #300;
    to_mid_phase();
    clk_run = 1;
    random_windows(5000);

    // --- freewheel with the clock running, then back
    to_mid_phase();
    tm1 = 1;
    random_windows(3000);
    to_mid_phase();
    tm1 = 0;
    random_windows(3000);

    // --- reset pulse in normal mode, between edges
    to_mid_phase();
    #3 rstn = 0;
    #200;
    to_mid_phase();
    rstn = 1;
    random_windows(5000);

    $display("logic.checks = %0d", checks);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
