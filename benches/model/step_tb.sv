// The step bench's 1 V output step at x4, on the real-number model.
`timescale 1ns / 1ps

module step_tb;

  // CONTROLS
  // The step bench's stand-in for the sequencer: bias and plates to VCM at 10 ns, release at
  // 1 us, cx out and plates off VCM 50 ns later, plates onto VIN 50 ns after that.
  logic pu = 0, rst_n = 0, cx_n = 0;
  logic pa_in = 0, pa_cm = 0, pbc_in = 0, pbc_cm = 0;

  real vdd, vcm, vin, out;
  integer fd;

  segue_drive_analog dut (
    .pu(pu), .rst_n(rst_n), .cx_n(cx_n),
    .pa_in(pa_in), .pa_cm(pa_cm), .pb_in(pbc_in), .pb_cm(pbc_cm), .pc_in(pbc_in), .pc_cm(pbc_cm),
    .vin(vin), .vcm(vcm), .out(out)
  );

  initial begin
    if (!$value$plusargs("vdd=%f", vdd))
      $fatal(1, "step_tb: no +vdd=V");
    vcm = vdd / 2.0;
    vin = vcm - 0.125;
    #10 pu = 1; pa_cm = 1; pbc_cm = 1;
    #990 rst_n = 1;
    #50 cx_n = 1; pa_cm = 0; pbc_cm = 0;
    #50 pa_in = 1; pbc_in = 1;
  end

  // INPUT
  // 10 ns edges, as the step bench's source
  always #0.1 begin
    if ($realtime >= 3000.0 && $realtime < 3010.0) vin = vcm - 0.125 + 0.25 * ($realtime - 3000.0) / 10.0;
    else if ($realtime >= 3010.0 && $realtime < 5000.0) vin = vcm + 0.125;
    else if ($realtime >= 5000.0 && $realtime < 5010.0) vin = vcm + 0.125 - 0.25 * ($realtime - 5000.0) / 10.0;
    else if ($realtime >= 5010.0) vin = vcm - 0.125;
  end

  // RECORD
  initial begin
    string path;
    if (!$value$plusargs("out=%s", path))
      $fatal(1, "step_tb: no +out=FILE");
    fd = $fopen(path, "w");
    if (fd == 0)
      $fatal(1, "step_tb: can't write %s", path);
    $fdisplay(fd, "time out");
    #0.05;
    repeat (70000) begin
      $fdisplay(fd, "%.4e %.7e", $realtime * 1e-9, out);
      #0.1;
    end
    $fclose(fd);
    $finish;
  end

endmodule
