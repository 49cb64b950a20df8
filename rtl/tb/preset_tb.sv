// preset_tb: known answers of the bench-only hold preset (ctrl_preset)

`timescale 1ps / 1ps

module preset_tb;

  localparam int HALF = 36_873;  // ps, 13.56 MHz

  logic clk, vfb1 = 1'b0, vfb2 = 1'b0, rstn = 1'b1, tm1 = 1'b0, tm0 = 1'b0;
  logic [8:0] out, ref_out;
  logic [4:0] hold;
  assign hold = out[7:3];

  ctrl_preset dut (
      .clk(clk), .vfb1(vfb1), .vfb2(vfb2), .rstn(rstn), .tm1(tm1), .tm0(tm0),
      .en_p(out[8]), .hold4(out[7]), .hold3(out[6]), .hold2(out[5]), .hold1(out[4]),
      .hold0(out[3]), .s_ovp(out[2]), .fp_req(out[1]), .test(out[0])
  );

  // the same netlist without the wrapper, for the pass-through case
  ctrl reference (
      .clk(clk), .vfb1(vfb1), .vfb2(vfb2), .rstn(rstn), .tm1(tm1), .tm0(tm0),
      .en_p(ref_out[8]), .hold4(ref_out[7]), .hold3(ref_out[6]), .hold2(ref_out[5]),
      .hold1(ref_out[4]), .hold0(ref_out[3]), .s_ovp(ref_out[2]), .fp_req(ref_out[1]),
      .test(ref_out[0])
  );

  int failures = 0, n = -1;
  logic preset;

  task automatic check(input string what, input logic [8:0] got, input logic [8:0] want);
    if (got !== want) begin
      failures++;
      if (failures <= 20) $display("FAIL t=%0t ps %s: outputs %b, expected %b", $time, what, got, want);
    end
  endtask

  function automatic int sat(input int v);
    return v < 0 ? 0 : (v > 31 ? 31 : v);
  endfunction

  function automatic logic [8:0] running(input logic e, input int h);
    return {e, h[4:0], 3'b000};
  endfunction

  // real carrier, starting high or low
  initial begin
    clk = $test$plusargs("clk_high");
    forever #HALF clk = ~clk;
  end

  // SP's window after every rising edge of the run
  always @(posedge clk) begin
    #1000;
    if (preset && out[8] !== !vfb1) check("en_p at the rising edge", out, {!vfb1, out[7:0]});
  end

  // windows move a quarter period after each edge
  always @(posedge clk) #(HALF / 2) vfb2 = ~vfb2;
  always @(negedge clk) #(HALF / 2) vfb1 = $time % 3 == 0;

  initial begin
    int code, t;
    preset = $value$plusargs("hold=%d", n);
    if (!preset) begin
      // plain pass-through: real power-up from reset
      rstn = 1'b0;
      #(3 * HALF) rstn = 1'b1;
      for (t = 0; t < 400; t++) begin
        #(HALF / 4);
        check("pass-through", out, ref_out);
      end
    end else begin
      // steady outputs during the preamble, and its end within 1 ns
      for (t = 1; t < 1000; t += 10) begin
        #10;
        if (dut.preamble) check("preamble", out, running(1'b1, n));
      end
      if (dut.preamble) begin
        failures++;
        $display("FAIL the preamble runs past 1 ns");
      end

      // the integrator continues from the code, the next falling edge an update
      code = n;
      for (int i = 0; i < 12; i++) begin
        @(negedge clk);
        if (i % 2 == 0) code = sat(code + (vfb2 ? 1 : -1));
        #1000;
        check(i % 2 == 0 ? "update edge" : "kick-only edge", out,
              running(!vfb1, sat(code + (vfb2 ? 2 : -2))));
      end
    end
    $display("logic.preset = %0d", n);
    $display("logic.failures = %0d", failures);
    $finish;
  end

endmodule
