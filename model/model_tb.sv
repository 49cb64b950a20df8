// model_tb: runs alnor_model and writes its waveform for model/modelmeas.py

`timescale 1ns / 1ps

module model_tb;

  real v_ac, v_dc1, v_dc2, i_coil, e_in, e_out;
  logic [4:0] hold;
  logic sn_on, sp_on, rstn, fp_n;

  alnor_model dut (
      .v_ac(v_ac), .v_dc1(v_dc1), .v_dc2(v_dc2), .i_coil(i_coil), .e_in(e_in), .e_out(e_out),
      .hold(hold), .sn_on(sn_on), .sp_on(sp_on), .rstn(rstn), .fp_n(fp_n));

  real stop_us = 10.0;
  longint every = 20;
  string out = "model.dat";
  int fd, rows = 0;

  // run length, rows and file
  initial begin
    void'($value$plusargs("stop_us=%f", stop_us));
    void'($value$plusargs("every=%d", every));
    void'($value$plusargs("out=%s", out));
    fd = $fopen(out, "w");
    if (fd == 0) begin
      $display("model_tb: cannot write %s", out);
      $fatal(1);
    end
    $fwrite(fd, "time vdc1 vdc2 ac icoil isn isp e_in e_out code sn sp rstn fpn\n");
    wait (dut.now_ns >= stop_us * 1000.0);
    $fclose(fd);
    $display("model_tb: %0d rows to %s", rows, out);
    $finish;
  end

  // one row every few steps, at a step's start
  always @(posedge dut.step) begin
    if (dut.steps % every == 0) begin
      $fwrite(fd, "%.9e %.6e %.6e %.6e %.6e %.6e %.6e %.9e %.9e %0d %0d %0d %0d %0d\n",
              dut.now_ns * 1e-9, v_dc1, v_dc2, v_ac, i_coil, dut.i_sn, dut.i_sp, e_in, e_out,
              ^hold === 1'bx ? -1 : hold, sn_on, sp_on, rstn, fp_n);
      rows++;
    end
  end

endmodule
