// reset_tb: no unknown output after reset, gate netlist

// Every flop of the netlist starts unknown (the kit's UDP flops power up as
// x). dut_a is reset with its window inputs still unknown and its clock both
// stopped and running; dut_b never sees a clock edge, as on a tester with DC
// rails and the coil undriven.

`timescale 1ns / 1ps

module reset_tb;

  localparam int HALF = 37;

  logic clk = 1'b0, run = 1'b0;
  logic vfb1 = 1'bx, vfb2 = 1'bx, rstn = 1'bx, tm1 = 1'b0, tm0 = 1'b0;
  logic b_vfb1 = 1'bx, b_vfb2 = 1'bx, b_rstn = 1'bx, b_tm1 = 1'b0, b_tm0 = 1'b0;
  wire [8:0] out_a, out_b;

  ctrl dut_a (
      .clk(clk), .vfb1(vfb1), .vfb2(vfb2), .rstn(rstn), .tm1(tm1), .tm0(tm0),
      .en_p(out_a[8]), .hold4(out_a[7]), .hold3(out_a[6]), .hold2(out_a[5]), .hold1(out_a[4]),
      .hold0(out_a[3]), .s_ovp(out_a[2]), .fp_req(out_a[1]), .test(out_a[0])
  );
  ctrl dut_b (
      .clk(1'b0), .vfb1(b_vfb1), .vfb2(b_vfb2), .rstn(b_rstn), .tm1(b_tm1), .tm0(b_tm0),
      .en_p(out_b[8]), .hold4(out_b[7]), .hold3(out_b[6]), .hold2(out_b[5]), .hold1(out_b[4]),
      .hold0(out_b[3]), .s_ovp(out_b[2]), .fp_req(out_b[1]), .test(out_b[0])
  );

  always #HALF if (run) clk = ~clk;

  int unknown = 0, samples = 0;
  int seed = 32'h5EED_0001;  // fixed seed
  logic armed_a = 1'b0, armed_b = 1'b0;

  function automatic int count_x(input logic [8:0] v);
    int n = 0;
    for (int i = 0; i < 9; i++) if (v[i] !== 1'b0 && v[i] !== 1'b1) n++;
    return n;
  endfunction

  initial begin
    #0.5;
    forever begin
      if (armed_a) begin
        samples++;
        if (count_x(out_a) > 0) begin
          if (unknown < 10) $display("UNKNOWN t=%0t dut_a outputs %b", $time, out_a);
          unknown += count_x(out_a);
        end
      end
      if (armed_b) begin
        samples++;
        if (count_x(out_b) > 0) begin
          if (unknown < 10) $display("UNKNOWN t=%0t dut_b outputs %b", $time, out_b);
          unknown += count_x(out_b);
        end
      end
      #1;
    end
  end

  // dut_a: clocked
  initial begin
    #20 rstn = 1'b0;            // reset asserted, clock stopped, windows unknown
    #1 armed_a = 1'b1;
    #100 run = 1'b1;            // clock starts while in reset
    #1000;
    vfb1 = 1'b0; vfb2 = 1'b0;   // comparators settle
    #500 rstn = 1'b1;           // release at an arbitrary time
    repeat (200) begin #53 vfb1 = $urandom(seed) % 2; #29 vfb2 = $urandom(seed) % 2; end
    tm0 = 1'b1;                  // 01
    #2000 tm1 = 1'b1;            // 11
    #2000 tm0 = 1'b0;            // 10
    #2000 tm1 = 1'b0;            // 00
    repeat (100) begin #53 vfb1 = $urandom(seed) % 2; #29 vfb2 = $urandom(seed) % 2; end
  end

  // dut_b: never clocked
  initial begin
    #30 b_rstn = 1'b0;
    #1 armed_b = 1'b1;
    #200 b_vfb1 = 1'b0; b_vfb2 = 1'b1;
    #100 b_rstn = 1'b1;
    #100 b_tm1 = 1'b1;           // 10: freewheel test without a clock
    repeat (10) #37 b_vfb1 = ~b_vfb1;
    b_tm0 = 1'b1;                // 11
    repeat (10) #37 b_vfb2 = ~b_vfb2;
    b_tm1 = 1'b0;                // 01
    #500 b_tm0 = 1'b0;           // 00: held passive until a clock comes
    #500;
  end

  initial begin
    #30000;
    $display("logic.reset_samples = %0d", samples);
    $display("logic.unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
